"""Write the Magic script that draws the layout and streams it out."""
from .rules import text

# Contacts go down last, so that no later paint of a plain layer replaces them
ORDER = ["nwell", "psubdiff", "nsubdiff", "mvpsubdiff", "ndiff", "mvndiff", "locali", "metal1", "metal2", "metal3",
         "metal4", "psubdiffcont", "nsubdiffcont", "mvpsubdiffcont", "viali", "via1", "via2", "via3"]


def box(b):
    return f"box {text(b.x0)} {text(b.y0)} {text(b.x1)} {text(b.y1)}"


def script(layout, gds):
    lines = [
        f"# {layout.name}, drawn by snelatch.layout",
        "if {[catch {",
        "drc off",
        "snap internal",
        f"load {layout.name} -silent",
        "",
        "# Transistors",
    ]
    for cell in layout.cells:
        origin = f"box {text(cell.x)} {text(cell.y)} {text(cell.x)} {text(cell.y)}"
        lines += [origin, cell.shape.variant.gencell().format(name=cell.name)]
        if cell.upside:
            lines += [f"select cell {cell.name}", "upsidedown"]
    # Dummies butted against the ring go flat, so that Magic derives the junction's implants in one cell
    flat = [cell.name for cell in layout.cells if cell.butted]
    if flat:
        lines += ["", "# Dummies"] + [f"flatten -doinplace {name}" for name in flat]
    unknown = {layer for layer, _ in layout.paint} - set(ORDER)
    if unknown:
        raise ValueError(f"no paint order for {sorted(unknown)}")
    for layer in ORDER:
        boxes = [b for name, b in layout.paint if name == layer]
        if boxes:
            lines += ["", f"# {layer}"]
            for b in boxes:
                lines += [box(b), f"paint {layer}"]
    lines += ["", "# Ports in netlist order"]
    for number, (net, b) in enumerate(layout.labels, 1):
        lines += [box(b), f"label {net} c metal4", f"port make {number}"]
    lines += ["", "# Probe labels"]
    for net, b in layout.probes:
        lines += [box(b), f"label {net} c metal4"]
    lines += [
        "",
        "select top cell",
        f"set gds [file join [file dirname [file normalize [info script]]] {{{gds}}}]",
        "file mkdir [file dirname $gds]",
        "gds write $gds",
        "} message]} {",
        f"puts stderr \"{layout.name}: $message\"",
        "exit 1",
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def abstract(name, gds, lef):
    """Read the GDS back and write its LEF, with every wire that is not a pin under an obstruction."""
    here = "[file dirname [file normalize [info script]]]"
    return "\n".join([
        f"# {name} abstract, from its GDS",
        "if {[catch {",
        "drc off",
        f"gds read [file join {here} {{{gds}}}]",
        f"load {name}",
        f"lef write [file join {here} {{{lef}}}] -hide",
        "} message]} {",
        f"puts stderr \"{name}: $message\"",
        "exit 1",
        "}",
        "quit -noprompt",
        "",
    ])
