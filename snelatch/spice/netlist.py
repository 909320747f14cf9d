"""Read the hierarchical schematic netlists that our generators write, and flatten them to transistors."""
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
PARAMETER = re.compile(r"""(\w+)\s*=\s*('[^']*'|"[^"]*"|[^\s'"=]+)""")


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict
    line: int


@dataclass(frozen=True)
class Transistor:
    """One netlist entry: `count` parallel fingers of `w` each."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    count: int

    @property
    def leaf(self):
        return self.name.rsplit(".", 1)[-1]

    @property
    def total_width(self):
        return self.w * self.count

    @property
    def channel(self):
        return "p" if self.model.startswith("pfet") else "n"

    @property
    def thick(self):
        return "_03v3" in self.model or "_05v0" in self.model or "_g5v0" in self.model


@dataclass
class Circuit:
    name: str
    ports: list
    transistors: list


def records(text):
    """Yield (line number, record) with continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation line with nothing before it")
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number, stripped])
    return joined


def parse(text):
    subcircuits, current = {}, None
    for number, record in records(text):
        keyword = record.split()[0].lower()
        if keyword == ".subckt":
            words = record.split()
            if current is not None:
                raise NetlistError(f"line {number}: .SUBCKT inside subcircuit {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .SUBCKT without a name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ENDS without .SUBCKT")
            subcircuits[current.name] = current
            current = None
        elif keyword[0] == "x":
            if current is None:
                raise NetlistError(f"line {number}: instance {record.split()[0]} outside a subcircuit")
            params = {key.lower(): value.strip("'\"") for key, value in PARAMETER.findall(record)}
            words = PARAMETER.sub(" ", record).split()
            if len(words) < 3 or any(mark in word for word in words for mark in "='\""):
                raise NetlistError(f"line {number}: cannot read instance {record[:60]!r}")
            current.instances.append(Instance(words[0], words[1:-1], words[-1], params, number))
        elif keyword in (".end", ".global", ".option", ".options", ".param"):
            continue
        else:
            raise NetlistError(f"line {number}: cannot read {record[:60]!r}")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ENDS")
    if not subcircuits:
        raise NetlistError("no subcircuit found")
    return subcircuits


def top_cell(subcircuits):
    used = {instance.cell for subcircuit in subcircuits.values() for instance in subcircuit.instances}
    tops = [name for name in subcircuits if name not in used]
    if len(tops) != 1:
        raise NetlistError(f"cannot tell the top cell among {sorted(tops)}")
    return tops[0]


def number(instance, key, default=None):
    text = instance.params.get(key)
    if text is None:
        if default is None:
            raise NetlistError(f"line {instance.line}: {instance.name} has no {key}")
        return default
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"line {instance.line}: {instance.name} has {key} = {text!r}, not a number") from None


def transistor(instance, name, nets):
    if len(nets) != 4:
        raise NetlistError(f"line {instance.line}: {instance.name} has {len(nets)} terminals, not 4")
    w, l = number(instance, "w"), number(instance, "l")
    fingers = number(instance, "nf", 1.0)
    multiplier = number(instance, "m", number(instance, "mult", 1.0))
    if "m" in instance.params and "mult" in instance.params and number(instance, "mult") != multiplier:
        raise NetlistError(f"line {instance.line}: {instance.name} has m and mult that differ")
    count = fingers * multiplier
    if w <= 0 or l <= 0 or count < 1 or count != int(count) or fingers != int(fingers):
        raise NetlistError(f"line {instance.line}: {instance.name} has a size that cannot be drawn")
    # The kit's w is the width of all nf fingers together
    return Transistor(name, instance.cell[len(KIT_PREFIX):], *nets, w=round(w / fingers, 6), l=l,
                      count=int(count))


def flatten(subcircuits, top=None):
    top = top or top_cell(subcircuits)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(cell, prefix, mapping, stack):
        for instance in subcircuits[cell].instances:
            base = instance.name[1:] if instance.name[0] in "xX" else instance.name
            name = f"{prefix}{base}"
            nets = [mapping.get(net, f"{prefix}{net}") for net in instance.nets]
            if instance.cell.startswith(KIT_PREFIX):
                found.append(transistor(instance, name, nets))
            elif instance.cell in subcircuits:
                child = subcircuits[instance.cell]
                if instance.cell in stack:
                    raise NetlistError(f"subcircuit {instance.cell} instantiates itself")
                if len(child.ports) != len(nets):
                    raise NetlistError(f"line {instance.line}: {instance.name} has {len(nets)} nets for "
                                      f"{len(child.ports)} ports of {child.name}")
                walk(child.name, f"{name}.", dict(zip(child.ports, nets)), stack | {child.name})
            else:
                raise NetlistError(f"line {instance.line}: {instance.name} uses unknown cell {instance.cell}")

    walk(top, "", {port: port for port in subcircuits[top].ports}, {top})
    if not found:
        raise NetlistError(f"{top} holds no transistor")
    return Circuit(top, list(subcircuits[top].ports), found)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}") from None
    try:
        return flatten(parse(text))
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
