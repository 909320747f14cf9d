"""Read the hierarchical SPICE netlists that our generators write, and flatten them."""
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    fingers: int


PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


def records(text):
    """Join continuation lines and drop comments and blanks."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def parse(text):
    subcircuits, current = {}, None
    for number, record in records(text):
        words = record.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .SUBCKT {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .SUBCKT without a name")
            current = Subcircuit(words[1], words[2:])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ENDS without .SUBCKT")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("x"):
            if current is None:
                raise NetlistError(f"line {number}: instance {words[0]} outside a subcircuit")
            positional = [word for word in PARAMETER.sub(" ", record).split()]
            params = {key.lower(): value.strip("'") for key, value in PARAMETER.findall(record)}
            if len(positional) < 3:
                raise NetlistError(f"line {number}: instance {words[0]} has no cell")
            current.instances.append(Instance(positional[0], positional[1:-1], positional[-1], params))
        elif keyword.startswith("."):
            continue
        else:
            raise NetlistError(f"line {number}: unexpected record {words[0]}")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ENDS")
    if not subcircuits:
        raise NetlistError("no subcircuit in the netlist")
    return subcircuits


def number(params, key, path):
    try:
        return float(params[key])
    except (KeyError, ValueError):
        raise NetlistError(f"{path}: parameter {key} missing or not a number") from None


def flatten(subcircuits, top):
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(cell, prefix, mapping):
        for instance in subcircuits[cell].instances:
            path = f"{prefix}{instance.name}"
            nets = [mapping.get(net, f"{prefix}{net}") for net in instance.nets]
            if instance.cell in subcircuits:
                child = subcircuits[instance.cell]
                if len(child.ports) != len(nets):
                    raise NetlistError(f"{path}: {len(nets)} nets for the {len(child.ports)} ports of {child.name}")
                walk(instance.cell, f"{path}/", dict(zip(child.ports, nets)))
            elif instance.cell.startswith("sky130_fd_pr__"):
                if len(nets) != 4:
                    raise NetlistError(f"{path}: a transistor needs four nets, not {len(nets)}")
                multiplier = number(instance.params, "m", path) if "m" in instance.params else 1.0
                fingers = number(instance.params, "nf", path) if "nf" in instance.params else 1.0
                if fingers != 1 or multiplier != int(multiplier):
                    raise NetlistError(f"{path}: fingers must be written as a whole multiplier with nf = 1")
                devices.append(Device(path, instance.cell.removeprefix("sky130_fd_pr__"), *nets,
                                      number(instance.params, "w", path), number(instance.params, "l", path),
                                      int(multiplier)))
            else:
                raise NetlistError(f"{path}: unknown cell {instance.cell}")

    walk(top, "", {port: port for port in subcircuits[top].ports})
    return devices


def read(path, top):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from error
    return flatten(parse(text), top)
