"""Sweep and mismatch decks of the device tables, with their device blocks from Hdl21 or plain templates."""
import io
import re
from dataclasses import dataclass

from . import grid
from ..generators.plain import number, PARAMETERS

SWEEP_BLOCK = "tables_sweep"
MISMATCH_BLOCK = "tables_mismatch"

# A sweep point's operating-point values, read for every device
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cdd", "cgso", "cgdo", "cgbo", "capbd", "qg", "qd", "qs")


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    index: int
    model: str
    w: float
    l: float
    group: str

    @property
    def name(self):
        return f"m{self.index}"

    @property
    def polarity(self):
        return "p" if grid.is_p(self.model) else "n"

    def vector(self, quantity):
        return f"@m.xdevices.x{self.name}.msky130_fd_pr__{self.model}[{quantity}]"


def sweep_devices():
    devices = []
    for model, (group, lengths) in grid.DEVICES.items():
        for length in lengths:
            devices.append(Device(len(devices) + 1, model, grid.WIDTH, length, group))
    return devices


def mismatch_devices(instances=grid.MISMATCH_INSTANCES):
    devices = []
    for model, points in grid.MISMATCH_POINTS.items():
        for w, l in points:
            for _ in range(instances):
                devices.append(Device(len(devices) + 1, model, w, l, model))
    return devices


def cell_name(model, w, l):
    return f"cell_{model}_w{number(w)}_l{number(l)}".replace(".", "p")


# Device blocks

def sweep_nets(device):
    return (f"d{device.index}", f"{device.group}_gate_{device.polarity}", "vss",
            f"{device.group}_body_{device.polarity}")


def sweep_ports(devices):
    ports = [f"d{device.index}" for device in devices]
    for group in grid.GROUPS:
        ports += [f"{group}_{terminal}_{polarity}" for terminal in ("gate", "body") for polarity in "np"]
    return ports + ["vss"]


def mismatch_ports(devices):
    return [f"d{device.index}" for device in devices] + [f"gate_{model}" for model in grid.MISMATCH_POINTS] + ["vss"]


def plain_transistor(name, model, w, l, nets):
    return (f"x{name}\n+ {' '.join(nets)} \n+ sky130_fd_pr__{model}\n"
            f"+ w='{number(w)}' l='{number(l)}' nf='1' {PARAMETERS} mult='1' m='1' \n")


def plain_subcircuit(name, ports, lines):
    return f".SUBCKT {name}\n+ {' '.join(ports)} \n* No parameters\n\n" + "\n".join(lines) + "\n.ENDS\n\n"


def plain_sweep_block(devices):
    lines = [plain_transistor(device.name, device.model, device.w, device.l, sweep_nets(device))
             for device in devices]
    return plain_subcircuit(SWEEP_BLOCK, sweep_ports(devices), lines)


def cells(devices):
    return sorted({(device.model, device.w, device.l) for device in devices}, key=lambda cell: (
        list(grid.MISMATCH_POINTS).index(cell[0]), cell[1], cell[2]))


def plain_mismatch_block(devices):
    text = "".join(plain_subcircuit(cell_name(*cell), ["d", "g", "s", "b"],
                                    [plain_transistor("m", *cell, ["d", "g", "s", "b"])])
                   for cell in cells(devices))
    lines = [f"x{device.name}\n+ d{device.index} gate_{device.model} vss vss \n+ {cell_name(device.model, device.w, device.l)}"
             f"\n* No parameters\n\n" for device in devices]
    return text + plain_subcircuit(MISMATCH_BLOCK, mismatch_ports(devices), lines)


def hdl21_netlist(module):
    import hdl21 as h
    handle = io.StringIO()
    h.netlist(module, handle, fmt="spice")
    return handle.getvalue()


def hdl21_sweep_block(devices):
    import hdl21 as h
    import sky130_hdl21 as sky130
    from ..generators.comparator import DEVICES
    module = h.Module(name=SWEEP_BLOCK)
    for port in sweep_ports(devices):
        module.add(h.Input(name=port))
    for device in devices:
        params = sky130.MosParams(w=device.w, l=device.l, nf=1, mult=1, m=1)
        nets = dict(zip("dgsb", (getattr(module, net) for net in sweep_nets(device))))
        module.add(DEVICES[device.model](params)(**nets), name=device.name)
    return hdl21_netlist(module)


def hdl21_mismatch_block(devices):
    import hdl21 as h
    import sky130_hdl21 as sky130
    from ..generators.comparator import DEVICES
    modules = {}
    for model, w, l in cells(devices):
        cell = h.Module(name=cell_name(model, w, l))
        for port in "dgsb":
            cell.add(h.Input(name=port))
        params = sky130.MosParams(w=w, l=l, nf=1, mult=1, m=1)
        cell.add(DEVICES[model](params)(d=cell.d, g=cell.g, s=cell.s, b=cell.b), name="m")
        modules[model, w, l] = cell
    module = h.Module(name=MISMATCH_BLOCK)
    for port in mismatch_ports(devices):
        module.add(h.Input(name=port))
    for device in devices:
        cell = modules[device.model, device.w, device.l]
        gate = getattr(module, f"gate_{device.model}")
        module.add(cell(d=getattr(module, f"d{device.index}"), g=gate, s=module.vss, b=module.vss), name=device.name)
    return hdl21_netlist(module)


def block_text(kind, devices, plain=False):
    """The device block, from Hdl21 unless it is absent or plain is asked for. Hdl21's header comment
    is dropped, so both paths give the same text."""
    if not plain:
        try:
            import hdl21  # noqa: F401
        except ImportError:
            plain = True
    if plain:
        text = plain_sweep_block(devices) if kind == "sweep" else plain_mismatch_block(devices)
    else:
        text = hdl21_sweep_block(devices) if kind == "sweep" else hdl21_mismatch_block(devices)
    start = text.find(".SUBCKT")
    if start < 0:
        raise DeckError(f"{kind} block has no subcircuit")
    text = unquote(text[start:])
    return text if kind == "sweep" else flatten(text)


def unquote(text):
    """Write plain numbers bare. ngspice 45 reads an instance with a quoted w or l about three times
    slower, which matters for the 5600 mismatch instances."""
    return re.sub(r"(\w+)='(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)'", r"\1=\2", text)


def flatten(text):
    """Put the mismatch block's instances at the top level, with vss as ground. Inside a subcircuit,
    or with every source on one shared node, the 5600-instance deck takes many minutes to run."""
    start = text.find(f".SUBCKT {MISMATCH_BLOCK}")
    cells, block = text[:start], text[start:]
    body = block.split("* No parameters\n\n", 1)[1].rsplit(".ENDS", 1)[0]
    return cells + re.sub(r"\bvss\b", "0", body)


# Decks

def header(title, library, section, block_file):
    return [f"* {title}, written by snelatch.devices", f".lib {library} {section}", f".include {block_file}"]


def sweep_deck(corner, library, block_file, devices):
    lines = header(f"device sweep, {corner}", library, corner, block_file)
    lines += [
        "",
        "* Devices whose terminals have not moved are bypassed. Against a run without bypass the",
        "* tables moved by less than 0.02 percent, and the sweep runs about twice as fast.",
        ".option bypass=1",
        "",
        f"xdevices {' '.join(sweep_ports(devices)[:-1])} 0 {SWEEP_BLOCK}",
        "",
        "* Sources by group",
    ]
    for group in grid.GROUPS:
        for terminal in ("gate", "drain", "body"):
            ac = " ac 1" if (group, terminal) == ("thin", "gate") else ""
            lines.append(f"v{group}_{terminal} {group}_{terminal}_n 0 0{ac}")
            lines.append(f"e{group}_{terminal}_p {group}_{terminal}_p 0 {group}_{terminal}_n 0 -1")

    # Every drain reaches its group's drain source through a sense source, and their currents add up
    # on one node for the noise runs
    for device in devices:
        lines.append(f"vsense{device.index} {group_drain(device)} d{device.index} 0")
    lines.append("bnoise noise_sum 0 v=" + "+".join(f"i(vsense{device.index})" for device in devices))

    lines += ["", ".control", "set num_threads=1", "set sqrnoise"]
    for temperature in grid.TEMPERATURES:
        lines += ["", f"option temp={number(temperature)}"]
        for group, axes in grid.GROUPS.items():
            vsb = axes["vsb"]

            # Each group's file holds its own devices only
            saves = [device.vector(quantity) for device in devices if device.group == group for quantity in QUANTITIES]
            saves += [f"v({group}_{terminal}_n)" for terminal in ("gate", "body")]
            lines += ["delete all"] + ["save " + " ".join(saves[start:start + 40]) for start in range(0, len(saves), 40)]
            for index, vds in enumerate(axes["vds"]):
                lines += [
                    f"alter v{group}_drain dc={number(vds)}",
                    f"dc v{group}_gate 0 {number(axes['vgs'][-1])} {number(axes['vgs'][1] - axes['vgs'][0])}"
                    f" v{group}_body 0 {number(-vsb[-1])} {number(-(vsb[1] - vsb[0]))}",
                    f"write {sweep_file(temperature, group, index)}",
                    "destroy all",
                ]
        lines += ["delete all"] + noise_runs(devices, temperature)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def group_drain(device):
    return f"{device.group}_drain_{device.polarity}"


def sweep_file(temperature, group, index):
    return f"sweep_t{number(temperature)}_{group}_d{index}.raw"


def noise_runs(devices, temperature):
    """One noise run a bias point, with the thin and thick groups' grids walked side by side."""
    lines = []
    vectors = " ".join(f"onoise.m.xdevices.x{device.name}.msky130_fd_pr__{device.model}" for device in devices)
    for point in noise_points():
        for group, (vgs, vds, vsb) in point.items():
            lines.append(f"alter v{group}_gate dc={number(vgs)}")
            if point.first_vds:
                lines.append(f"alter v{group}_drain dc={number(vds)}")
            if point.first_vsb:
                lines.append(f"alter v{group}_body dc={number(-vsb)}")
        lines += [
            f"noise v(noise_sum) vthin_gate lin 1 {grid.NOISE_FREQUENCY:g} {grid.NOISE_FREQUENCY:g} 1",
            f"echo noise point t{number(temperature)} {point.label}",
            f"print {vectors}",
            "destroy all",
        ]
    return lines


class NoisePoint(dict):
    """Bias of each group at one noise run, by indices into the group's noise axes."""

    def __init__(self, indices, first_vds, first_vsb):
        self.indices = indices
        self.first_vds = first_vds
        self.first_vsb = first_vsb
        super().__init__()
        for group, axes in grid.GROUPS.items():
            self[group] = tuple(axes[f"noise_{axis}"][self.index(group, axis)] for axis in ("vgs", "vds", "vsb"))

    def index(self, group, axis):
        axes = grid.GROUPS[group][f"noise_{axis}"]
        return min(self.indices[axis], len(axes) - 1)

    @property
    def label(self):
        return " ".join(f"{axis}{self.indices[axis]}" for axis in ("vsb", "vds", "vgs"))


def noise_points():
    """Noise runs in order. A group with the shorter axis repeats its last value."""
    sizes = {axis: max(len(axes[f"noise_{axis}"]) for axes in grid.GROUPS.values()) for axis in ("vgs", "vds", "vsb")}
    for b in range(sizes["vsb"]):
        for d in range(sizes["vds"]):
            for g in range(sizes["vgs"]):
                yield NoisePoint({"vsb": b, "vds": d, "vgs": g}, g == 0, g == 0 and d == 0)


def mismatch_deck(corner, library, block_file, devices):
    lines = header(f"device mismatch, {corner}", library, f"{corner}_mm", block_file)
    lines += [
        "",
        "* The kit draws each instance's mismatch while the netlist is read, and only this seed fixes it",
        f".option seed={grid.MISMATCH_SEED}",
        "",
        "* Gates by device, each a fixed offset from one ramp",
        "vramp ramp 0 0",
        f"vdrain_n drain_n 0 {number(grid.MISMATCH_DRAIN)}",
        f"vdrain_p drain_p 0 {number(-grid.MISMATCH_DRAIN)}",
    ]
    for model, gate in grid.MISMATCH_GATE.items():
        sign = "-" if grid.is_p(model) else ""
        lines.append(f"bgate_{model} gate_{model} 0 v='{sign}(v(ramp)+{number(gate)})'")

    # Drain currents are read from one sense source each, because saving 5600 device vectors
    # costs more than the runs themselves
    for device in devices:
        lines.append(f"vsense{device.index} drain_{device.polarity} d{device.index} 0")
    low, high = grid.MISMATCH_STEP, grid.MISMATCH_OVERDRIVE
    lines += [
        "", ".control", "set num_threads=1",
        f"dc vramp 0 {number(low)} {number(low)}",
        "write mismatch_low.raw",
        "destroy all",
        f"dc vramp {number(high)} {number(high + low)} {number(low)}",
        "write mismatch_high.raw",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)
