"""Turn one corner's sweep run into a table archive per device."""
import re
from pathlib import Path

import numpy as np

from . import decks, grid, raw
from .decks import DeckError

BOLTZMANN = 1.380649e-23
NOISE_LINE = re.compile(r"^onoise\.m\.xdevices\.x(m\d+)\.msky130_fd_pr__\w+ = (\S+)$")
POINT_LINE = re.compile(r"^noise point t(\S+) vsb(\d+) vds(\d+) vgs(\d+)$")

# Floors that keep the ratios finite where a device is off
SMALL_CURRENT = 1e-30
SMALL_CAPACITANCE = 1e-30


def outputs():
    return [decks.sweep_file(temperature, group, index) for temperature in grid.TEMPERATURES
            for group, axes in grid.GROUPS.items() for index in range(len(axes["vds"]))]


def vector(data, device, quantity, source):
    name = device.vector(quantity)
    for key in (name, f"i({name})"):
        if key in data:
            return data[key]
    raise DeckError(f"{source}: no {name}")


def read_group(folder, temperature, group, index, devices):
    """{device index: {quantity: (vsb, vgs) array}} from one vds file, after checking its grid."""
    axes = grid.GROUPS[group]
    path = Path(folder) / decks.sweep_file(temperature, group, index)
    data = raw.read(path)
    shape = (len(axes["vsb"]), len(axes["vgs"]))
    for terminal, expected in (("gate", np.tile(axes["vgs"], shape[0])),
                               ("body", -np.repeat(axes["vsb"], shape[1]))):
        values = data.get(f"v({group}_{terminal}_n)")
        if values is None or values.shape != expected.shape or not np.allclose(values, expected, atol=1e-9):
            raise DeckError(f"{path}: {terminal} voltages do not follow the table's grid")
    return {device.index: {quantity: vector(data, device, quantity, path).reshape(shape)
                           for quantity in decks.QUANTITIES}
            for device in devices if device.group == group}


def read_noise(log, devices):
    """{(temperature, vsb index, vds index, vgs index): {device name: A^2/Hz}} from the run's log."""
    points = {}
    current = None
    for line in Path(log).read_text().splitlines():
        match = POINT_LINE.match(line.strip())
        if match:
            temperature, b, d, g = match.groups()
            current = points.setdefault((float(temperature), int(b), int(d), int(g)), {})
            continue
        match = NOISE_LINE.match(line.strip())
        if match:
            if current is None:
                raise DeckError(f"{log}: noise value before any noise point")
            try:
                current[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"{log}: unreadable noise value {match.group(2)!r}") from None
    expected = {device.name for device in devices}
    for point, values in points.items():
        if set(values) != expected:
            raise DeckError(f"{log}: noise point {point} has {len(values)} of {len(expected)} devices")
    return points


def on_grid(values, axis, name):
    indices = [int(np.argmin(np.abs(axis - value))) for value in values]
    if not np.allclose(axis[indices], values, atol=1e-9):
        raise DeckError(f"noise {name} values are not on the main grid")
    return indices


def tables(folder, corner, deck, devices):
    """{model: archive arrays} for one corner."""
    folder = Path(folder)
    temperatures = np.array(grid.TEMPERATURES)
    noise = read_noise(folder / (Path(deck).stem + ".log"), devices)
    result = {}
    for model, (group, lengths) in grid.DEVICES.items():
        axes = grid.GROUPS[group]
        members = [device for device in devices if device.model == model]
        shape = (len(temperatures), len(members), len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"]))
        values = {quantity: np.empty(shape) for quantity in decks.QUANTITIES}
        for t, temperature in enumerate(temperatures):
            for d in range(len(axes["vds"])):
                group_values = read_group(folder, temperature, group, d, members)
                for l, device in enumerate(members):
                    for quantity in decks.QUANTITIES:
                        values[quantity][t, l, :, d, :] = group_values[device.index][quantity]
        result[model] = arrays(model, corner, deck, members, axes, values, noise)
    return result


def arrays(model, corner, deck, members, axes, values, noise):
    width = grid.WIDTH
    current = np.abs(values["id"])
    gm = np.abs(values["gm"])
    gds = np.abs(values["gds"])

    # ngspice gives the intrinsic cgg and cdd, so the overlaps and the drain junction are added
    cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    cdd = values["cdd"] + values["cgdo"] + values["capbd"]
    table = {
        "device": np.array(model), "corner": np.array(corner), "width": np.array(width), "deck": np.array(str(deck)),
        "temperature": np.array(grid.TEMPERATURES), "length": np.array([device.l for device in members]),
        "vsb": axes["vsb"], "vds": axes["vds"], "vgs": axes["vgs"],
        "id_w": current / width, "gm_w": gm / width, "gds_w": gds / width,
        "gm_id": gm / np.maximum(current, SMALL_CURRENT),
        "gm_cgg": gm / np.maximum(cgg, SMALL_CAPACITANCE),
        "gm_gds": gm / np.maximum(gds, SMALL_CURRENT),
        "cgg_w": cgg / width, "cdd_w": cdd / width,
        "qg_w": values["qg"] / width, "qd_w": values["qd"] / width, "qs_w": values["qs"] / width,
        "noise_frequency": np.array(grid.NOISE_FREQUENCY),
        "noise_vsb": axes["noise_vsb"], "noise_vds": axes["noise_vds"], "noise_vgs": axes["noise_vgs"],
    }

    # Noise, on its own grid
    group = members[0].group
    b_index = on_grid(axes["noise_vsb"], axes["vsb"], "vsb")
    d_index = on_grid(axes["noise_vds"], axes["vds"], "vds")
    g_index = on_grid(axes["noise_vgs"], axes["vgs"], "vgs")
    shape = (len(grid.TEMPERATURES), len(members), len(b_index), len(d_index), len(g_index))
    sid = np.empty(shape)
    gamma = np.empty(shape)
    for t, temperature in enumerate(grid.TEMPERATURES):
        kt4 = 4 * BOLTZMANN * (temperature + 273.15)
        for b in range(len(b_index)):
            for d in range(len(d_index)):
                for g in range(len(g_index)):
                    point = noise.get((temperature, b, d, g))
                    if point is None:
                        raise DeckError(f"{group} noise point t{temperature:g} vsb{b} vds{d} vgs{g} is missing")
                    for l, device in enumerate(members):
                        density = point[device.name]
                        sid[t, l, b, d, g] = density / width
                        transconductance = max(gm[t, l, b_index[b], d_index[d], g_index[g]], SMALL_CURRENT)
                        gamma[t, l, b, d, g] = density / (kt4 * transconductance)
    table["sid_w"] = sid
    table["gamma"] = gamma
    for name, value in table.items():
        if value.dtype.kind == "f" and not np.all(np.isfinite(value)):
            raise DeckError(f"{model} {corner}: {name} is not finite everywhere")
    return table


def write(folder, table):
    path = Path(folder) / f"{table['device']}_{table['corner']}.npz"
    np.savez(path, **table)
    return path
