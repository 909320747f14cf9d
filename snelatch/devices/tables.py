"""Lookups in the device tables that `make tables` writes to build/tables."""
import itertools
import zipfile
import zlib
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

AXES = {"temperature": "C", "length": "um", "vsb": "V", "vds": "V", "vgs": "V"}
NOISE_AXES = {"temperature": "temperature", "length": "length",
              "vsb": "noise_vsb", "vds": "noise_vds", "vgs": "noise_vgs"}

QUANTITIES = {
    "id_w": "A/um", "gm_w": "S/um", "gds_w": "S/um", "gm_id": "1/V", "gm_cgg": "rad/s", "gm_gds": "",
    "cgg_w": "F/um", "cdd_w": "F/um", "qg_w": "C/um", "qd_w": "C/um", "qs_w": "C/um",
}
NOISE_QUANTITIES = {"sid_w": "A^2/Hz/um", "gamma": ""}

MISMATCH_FIGURES = ("a_vt", "a_vt_error", "a_beta", "a_beta_error")
MISMATCH_POINTS = ("width", "length", "sigma_vt", "sigma_beta")

# A value asked for as a sum, such as 0.1 + 0.2, can land a rounding step past a bound, so a value within a
# part in 1e9 of the axis span from a bound counts as on it. Nothing further out is extrapolated.
BOUND_SLACK = 1e-9


class TableError(ValueError):
    pass


class BoundError(TableError):
    def __init__(self, message, table, axis, value, low, high):
        super().__init__(message)
        self.table = table
        self.axis = axis
        self.value = value
        self.low = low
        self.high = high


def with_unit(value, unit):
    return f"{value:g} {unit}" if unit else f"{value:g}"


def read_archive(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    try:
        archive = np.load(path, allow_pickle=False)
        if not isinstance(archive, np.lib.npyio.NpzFile):
            raise TableError(f"{path}: not a NumPy archive")
        with archive:
            return {key: archive[key] for key in archive.files}
    except TableError:
        raise
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: unreadable archive ({error})") from error

class Archive:
    """Checked access to the arrays of one archive, every failure naming the file."""

    def __init__(self, path):
        self.path = Path(path)
        self.arrays = read_archive(self.path)

    def require(self, keys):
        missing = [key for key in keys if key not in self.arrays]
        if missing:
            raise TableError(f"{self.path}: missing {', '.join(missing)}")

    def text(self, key):
        self.require([key])
        array = self.arrays[key]
        if array.ndim != 0 or array.dtype.kind not in "US":
            raise TableError(f"{self.path}: {key} must be a single string")
        return str(array[()])

    def number(self, key):
        array = self.numbers(key)
        if array.ndim != 0:
            raise TableError(f"{self.path}: {key} must be a single number")
        return float(array)

    def numbers(self, key, shape=None):
        self.require([key])
        array = self.arrays[key]
        if array.dtype.kind not in "fiu":
            raise TableError(f"{self.path}: {key} must be numeric, not {array.dtype}")
        if shape is not None and array.shape != shape:
            raise TableError(f"{self.path}: {key} has shape {array.shape}, expected {shape}")
        array = array.astype(float)
        if not np.all(np.isfinite(array)):
            raise TableError(f"{self.path}: {key} holds NaN or infinite values")
        return array

    def axis(self, key):
        array = self.numbers(key)
        if array.ndim != 1 or array.size == 0:
            raise TableError(f"{self.path}: axis {key} must be a non-empty list of values")
        if np.any(np.diff(array) <= 0):
            raise TableError(f"{self.path}: axis {key} is not ascending")
        return array


# Multilinear interpolation

def locate(axis, values):
    if axis.size == 1:
        return np.zeros(values.shape, dtype=int), np.zeros(values.shape)
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, axis.size - 2)
    fraction = (values - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


def interpolate(array, axes, point):
    """Interpolate array over axes at the given values, which are inside the axes and broadcast together."""
    shape = np.broadcast(*point).shape
    located = [locate(axis, np.broadcast_to(value, shape).ravel()) for axis, value in zip(axes, point)]
    result = np.zeros(int(np.prod(shape)))
    for corner in itertools.product((0, 1), repeat=len(axes)):
        weight = 1.0
        index = []
        for (start, fraction), step, axis in zip(located, corner, axes):
            weight = weight * (fraction if step else 1.0 - fraction)
            index.append(np.minimum(start + step, axis.size - 1))
        result += weight * array[tuple(index)]
    if shape == ():
        return float(result[0])
    return result.reshape(shape)


class Table:
    """One sweep archive, a device at one corner."""

    def __init__(self, path, device, corner, width, deck, axes, quantities, noise_frequency, noise_axes, noise):
        self.path = Path(path)
        self.device = device
        self.corner = corner
        self.width = width
        self.deck = deck
        self.axes = axes
        self.quantities = quantities
        self.noise_frequency = noise_frequency
        self.noise_axes = noise_axes
        self.noise_quantities = noise
        if self.path.stem == f"{device}_{corner}":
            self.name = self.path.name
        else:
            self.name = f"{self.path.name} ({device} {corner})"

    @classmethod
    def load(cls, path):
        archive = Archive(path)
        archive.require(["device", "corner", "width", "deck", *AXES, *QUANTITIES,
                         "noise_frequency", *NOISE_AXES.values(), *NOISE_QUANTITIES])
        width = archive.number("width")
        if width <= 0:
            raise TableError(f"{archive.path}: width must be positive, not {width:g} um")

        axes = {name: archive.axis(name) for name in AXES}
        shape = tuple(axis.size for axis in axes.values())
        quantities = {name: archive.numbers(name, shape) for name in QUANTITIES}

        noise_axes = {name: archive.axis(key) for name, key in NOISE_AXES.items()}
        noise_shape = tuple(axis.size for axis in noise_axes.values())
        noise = {name: archive.numbers(name, noise_shape) for name in NOISE_QUANTITIES}

        return cls(archive.path, archive.text("device"), archive.text("corner"), width, archive.text("deck"),
                   axes, quantities, archive.number("noise_frequency"), noise_axes, noise)

    def bounds(self, axis):
        values = self.axes[axis]
        return float(values[0]), float(values[-1])

    def inside(self, axes, point, grid=""):
        checked = []
        for (name, axis), value in zip(axes.items(), point):
            value = np.asarray(value, dtype=float)
            low, high = float(axis[0]), float(axis[-1])
            slack = BOUND_SLACK * max(high - low, 1.0)
            outside = ~((value >= low - slack) & (value <= high + slack))
            if np.any(outside):
                asked = float(value[outside].flat[0]) if value.ndim else float(value)
                unit = AXES[name]
                raise BoundError(f"{self.name}: {name} {with_unit(asked, unit)} is outside {grid}"
                                 f"{low:g} to {with_unit(high, unit)}", self.name, name, asked, low, high)
            checked.append(np.clip(value, low, high))
        return checked

    def lookup(self, quantity, length, vgs, vds, vsb=0.0, temperature=27.0):
        """Quantity at one point or at arrays of points that broadcast together, per um of width."""
        if quantity not in QUANTITIES:
            hint = ", which is on the noise grid (use noise)" if quantity in NOISE_QUANTITIES else ""
            raise TableError(f"{self.name}: no quantity {quantity}{hint}")
        point = self.inside(self.axes, (temperature, length, vsb, vds, vgs))
        return interpolate(self.quantities[quantity], list(self.axes.values()), point)

    def noise(self, length, vgs, vds, vsb=0.0, temperature=27.0):
        """Drain noise current density in A^2/Hz per um of width."""
        # The density runs exponentially with vgs in weak inversion and does not interpolate well, so we
        # interpolate the smooth gamma on the noise grid and take gm from the finer main grid.
        point = self.inside(self.noise_axes, (temperature, length, vsb, vds, vgs), "the noise grid's ")
        gamma = interpolate(self.noise_quantities["gamma"], list(self.noise_axes.values()), point)
        gm = self.lookup("gm_w", length, vgs, vds, vsb, temperature)
        density = gamma * 4.0 * BOLTZMANN * (np.asarray(temperature, dtype=float) + ZERO_CELSIUS) * gm
        return float(density) if np.ndim(density) == 0 else density

    def vgs_at(self, quantity, value, length, vds, vsb=0.0, temperature=27.0):
        """The vgs at which a quantity reaches value, on the widest monotonic branch of the curve that holds it."""
        vgs = self.axes["vgs"]
        curve = self.lookup(quantity, length, vgs, vds, vsb, temperature)
        holding = [(start, end) for start, end in branches(curve)
                   if min(curve[start], curve[end]) <= value <= max(curve[start], curve[end])]
        if not holding:
            unit = QUANTITIES[quantity]
            raise BoundError(
                f"{self.name}: {quantity} {with_unit(value, unit)} is not reached at length {length:g} um, "
                f"vds {vds:g} V, vsb {vsb:g} V and {temperature:g} C, where the table gives "
                f"{curve.min():g} to {with_unit(curve.max(), unit)}",
                self.name, quantity, value, float(curve.min()), float(curve.max()))

        start, end = max(holding, key=lambda branch: (vgs[branch[1]] - vgs[branch[0]], branch[0]))
        values = curve[start:end + 1]
        steps = vgs[start:end + 1]
        if values[-1] < values[0]:
            values, steps = values[::-1], steps[::-1]
        index = int(np.searchsorted(values, value, side="left"))
        if values[index] == value:
            return float(steps[index])
        fraction = (value - values[index - 1]) / (values[index] - values[index - 1])
        return float(steps[index - 1] + fraction * (steps[index] - steps[index - 1]))


def branches(curve):
    """Index ranges, ends included, over which the curve does not turn. A flat step stays in its branch."""
    found = []
    start = 0
    direction = 0
    for index, step in enumerate(np.sign(np.diff(curve))):
        if step == 0 or step == direction:
            continue
        if direction == 0:
            direction = step
            continue
        found.append((start, index))
        start = index
        direction = step
    found.append((start, curve.size - 1))
    return found


def load(folder, device, corner):
    table = Table.load(Path(folder) / f"{device}_{corner}.npz")
    if (table.device, table.corner) != (device, corner):
        raise TableError(f"{table.path}: holds {table.device} at {table.corner}, not {device} at {corner}")
    return table


class Mismatch:
    """Pelgrom figures of every device at one corner."""

    def __init__(self, path, corner, figures, points):
        self.path = Path(path)
        self.corner = corner
        self.figures = figures
        self.points = points
        self.devices = tuple(figures)

    @classmethod
    def load(cls, path):
        archive = Archive(path)
        corner = archive.text("corner")
        archive.require(["devices"])
        devices = archive.arrays["devices"]
        if devices.ndim != 1 or devices.dtype.kind not in "US":
            raise TableError(f"{archive.path}: devices must be a list of names")

        figures = {}
        points = {}
        for device in map(str, devices):
            figures[device] = {name: archive.number(f"{device}/{name}") for name in MISMATCH_FIGURES}
            shape = archive.numbers(f"{device}/width").shape
            if len(shape) != 1:
                raise TableError(f"{archive.path}: {device}/width must be a list of widths")
            points[device] = {name: archive.numbers(f"{device}/{name}", shape) for name in MISMATCH_POINTS}
        return cls(archive.path, corner, figures, points)

    def figure(self, device, name):
        if device not in self.figures:
            raise TableError(f"{self.path.name}: no mismatch figures for {device} (the table has "
                             f"{', '.join(self.devices) or 'no devices'})")
        return self.figures[device][name]

    def a_vt(self, device):
        """A_VT of a pair in V um."""
        return self.figure(device, "a_vt")

    def a_vt_error(self, device):
        return self.figure(device, "a_vt_error")

    def a_beta(self, device):
        """A_beta of a pair as a fraction times um."""
        return self.figure(device, "a_beta")

    def a_beta_error(self, device):
        return self.figure(device, "a_beta_error")


def load_mismatch(folder, corner):
    mismatch = Mismatch.load(Path(folder) / f"mismatch_{corner}.npz")
    if mismatch.corner != corner:
        raise TableError(f"{mismatch.path}: holds corner {mismatch.corner}, not {corner}")
    return mismatch
