"""Draw each distinct transistor once in Magic and read back where its terminals are."""
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import LayoutError

CHANNELS = {"nmos", "pmos", "nmoslvt", "pmoslvt", "pmoshvt", "nnmos", "mvnmos", "mvpmos", "mvnnmos"}
CONTACTS = {"ndiffc", "pdiffc", "mvndiffc", "mvpdiffc"}
DIFFUSIONS = {"ndiff", "pdiff", "mvndiff", "mvpdiff"} | CONTACTS
# Magic keeps contacts on layers of their own, so local interconnect is the union of these
LOCAL = {"locali", "viali", "polycont", "mvpolycont"} | CONTACTS
SKIPPED = {"checkpaint", "properties", "labels", "end"}


@dataclass(frozen=True)
class Variant:
    model: str
    w: float
    l: float
    nf: int

    def gencell(self):
        return (f"magic::gencell sky130::sky130_fd_pr__{self.model} {{name}} w {self.w:g} l {self.l:g} "
                f"nf {self.nf} m 1 guard 0 topc 1 botc 0")


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1


@dataclass(frozen=True)
class Shape:
    """A drawn transistor, in 5 nm steps about the cell's lower left corner."""
    variant: Variant
    width: int
    height: int
    strips: tuple
    pads: tuple
    metal: tuple
    channels: tuple
    diffusion: Box
    local: tuple

    @property
    def top_metal(self):
        return max(box.y1 for box in self.metal)


def upside_down(shape):
    """The same transistor turned over about its horizontal centre line, as Magic's upsidedown leaves it."""
    def turn(box):
        return Box(box.x0, shape.height - box.y1, box.x1, shape.height - box.y0)

    return Shape(shape.variant, shape.width, shape.height, tuple(map(turn, shape.strips)),
                 tuple(map(turn, shape.pads)), tuple(map(turn, shape.metal)), tuple(map(turn, shape.channels)),
                 turn(shape.diffusion), tuple(map(turn, shape.local)))


def rectangles(text, path):
    """Layer name to rectangles in 5 nm steps, from a .mag file."""
    scale = 2
    layers, layer = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            numerator, denominator = int(words[1]), int(words[2])
            if (2 * numerator) % denominator:
                raise LayoutError(f"{path}: magscale {numerator} {denominator} is off the 5 nm grid")
            scale = 2 * numerator // denominator
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer not in SKIPPED:
            x0, y0, x1, y1 = (int(word) * scale for word in words[1:5])
            layers.setdefault(layer, []).append(Box(x0, y0, x1, y1))
    return layers


def groups(boxes):
    """Bounding boxes of touching rectangles."""
    merged = []
    for box in boxes:
        joined = [group for group in merged if any(box.touches(other) for other in group)]
        for group in joined:
            merged.remove(group)
        merged.append(sum(joined, []) + [box])
    return [Box(min(b.x0 for b in group), min(b.y0 for b in group), max(b.x1 for b in group),
                max(b.y1 for b in group)) for group in merged]


def shape(variant, text, path):
    layers = rectangles(text, path)
    everything = [box for boxes in layers.values() for box in boxes]
    channels = [box for name, boxes in layers.items() if name in CHANNELS for box in boxes]
    if not everything or not channels or "metal1" not in layers:
        raise LayoutError(f"{path}: no transistor drawn for {variant}")
    x0 = min(box.x0 for box in everything)
    y0 = min(box.y0 for box in everything)
    x1 = max(box.x1 for box in everything)
    y1 = max(box.y1 for box in everything)
    bottom = min(box.y0 for box in channels)
    top = max(box.y1 for box in channels)
    metal = [box.moved(-x0, -y0) for box in groups(layers["metal1"])]
    local = [box.moved(-x0, -y0) for box in groups([b for name in LOCAL for b in layers.get(name, [])])]
    diffusions = [box for name, boxes in layers.items() if name in DIFFUSIONS | CHANNELS for box in boxes]
    diffusion = Box(min(b.x0 for b in diffusions) - x0, min(b.y0 for b in diffusions) - y0,
                    max(b.x1 for b in diffusions) - x0, max(b.y1 for b in diffusions) - y0)
    gates = sorted((box.moved(-x0, -y0) for box in groups(channels)), key=lambda b: b.x0)
    strips = sorted((box for box in metal if box.y0 < top + 1 - y0 and box.y1 > bottom - y0), key=lambda b: b.x0)
    pads = sorted((box for box in metal if box.y0 >= top - y0), key=lambda b: b.x0)
    if len(strips) != variant.nf + 1 or len(pads) != variant.nf:
        raise LayoutError(f"{path}: found {len(strips)} source and drain strips and {len(pads)} gate pads "
                          f"for {variant.nf} fingers of {variant.model}")
    if len({(pad.y0, pad.y1) for pad in pads}) != 1:
        raise LayoutError(f"{path}: the gate pads of {variant} are not in one row")
    if len(gates) != variant.nf:
        raise LayoutError(f"{path}: found {len(gates)} channels for {variant.nf} fingers of {variant.model}")
    return Shape(variant, x1 - x0, y1 - y0, tuple(strips), tuple(pads), tuple(metal), tuple(gates), diffusion,
                 tuple(local))


def magic_command(script):
    magic = shutil.which("magic")
    pdk = os.environ.get("PDK_ROOT")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    if not pdk:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.exists():
        raise LayoutError(f"no Magic start-up file at {rcfile}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def probe(variants, folder):
    """Run Magic once over every variant and return each one's Shape."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    variants = sorted(set(variants), key=lambda v: (v.model, v.w, v.l, v.nf))
    lines = ["if {[catch {"]
    for index, variant in enumerate(variants):
        lines += [
            f"load probe{index} -silent",
            "box 0um 0um 0um 0um",
            variant.gencell().format(name=f"device{index}"),
            f"puts \"VARIANT {index} [cellname list children probe{index}]\"",
        ]
    lines += ["writeall force", "} message]} {", "puts stderr \"probe failed: $message\"", "exit 1", "}",
              "quit -noprompt", ""]
    script = folder / "probe.tcl"
    script.write_text("\n".join(lines))
    try:
        result = subprocess.run(magic_command(script.name), cwd=folder, capture_output=True, text=True,
                                timeout=300, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LayoutError("Magic did not finish drawing the transistors within 300 s") from None
    (folder / "probe.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"Magic failed to draw the transistors, see {folder / 'probe.log'}")
    names = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "VARIANT":
            names[int(words[1])] = words[2]
    shapes = {}
    for index, variant in enumerate(variants):
        if index not in names:
            raise LayoutError(f"Magic drew no cell for {variant}, see {folder / 'probe.log'}")
        path = folder / f"{names[index]}.mag"
        if not path.exists():
            raise LayoutError(f"Magic wrote no {path.name} for {variant}")
        shapes[variant] = shape(variant, path.read_text(), path)
    return shapes
