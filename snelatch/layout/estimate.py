"""Each net's route length and wiring capacitance, taken from the drawn boxes without Magic's extraction."""
import argparse
import math
import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy

from ..spice import netlist
from ..spice.netlist import NetlistError
from . import LayoutError, floorplan, placement
from .rules import STEP
from .shapes import modelled

LAYERS = ("metal1", "metal2", "metal3", "metal4")
VIAS = ("via1", "via2", "via3")
TECH = Path("sky130A", "libs.tech", "magic", "sky130A.tech")
# Magic's extractor shields an edge's fringe by a neighbour s away down to (2/pi) atan(s / h) of it. h is
# read off Magic's own extraction of two parallel wires at two spacings, and test_layout_estimate repeats that
FRINGE_HEIGHT = {"metal1": 1.94, "metal2": 2.87, "metal3": 4.07, "metal4": 5.93}
FARADS = 1e-18


class Coefficients:
    """Area, perimeter and sidewall capacitance of each metal, in aF per um2 and per um, from Magic's tech file."""

    def __init__(self, area, perimeter, sidewall, offset, halo, overlap, side_overlap):
        self.area, self.perimeter, self.sidewall, self.offset, self.halo = area, perimeter, sidewall, offset, halo
        self.overlap, self.side_overlap = overlap, side_overlap

    def per_um(self, layer, width, spacing=None):
        """Capacitance in fF per um of a long wire, alone or between two neighbours `spacing` away."""
        if spacing is None:
            edges = 2 * self.perimeter[layer]
        else:
            shielded = 2 / math.pi * math.atan(spacing / FRINGE_HEIGHT[layer])
            edges = 2 * (self.perimeter[layer] * shielded + self.sidewall[layer] / (spacing + self.offset[layer]))
        return (self.area[layer] * width + edges) * FARADS * 1e15


def coefficients(tech=None):
    """Read the ngspice extraction style's default capacitances of metal1 to metal4."""
    if tech is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LayoutError("PDK_ROOT is not set, so the kit's capacitances cannot be read")
        tech = Path(root) / TECH
    tech = Path(tech)
    if not tech.exists():
        raise LayoutError(f"no Magic technology file at {tech}")
    area, perimeter, sidewall, offset, overlap, side_overlap = {}, {}, {}, {}, {}, {}
    halo = None
    section = False
    # The extract section holds the values of several variants of its style, and Magic extracts with the default
    # one, written (). A line counts only where the variants above it include that one or are all, written *
    default = True
    for line in tech.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "extract":
            section = True
        elif section and words[0] == "end":
            break
        elif section and words[0] == "style" and len(words) > 1:
            if halo is not None or area:
                break
        elif section and words[0] == "variants":
            chosen = "".join(words[1:]).split(",")
            default = "*" in chosen or "()" in chosen
        elif not default:
            continue
        elif section and words[0] == "sidehalo":
            halo = float(words[1])
        elif section and len(words) >= 4 and words[0] in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            layer = words[2]
            if layer not in LAYERS or words[1] != "all" + "m" + layer[-1]:
                continue
            try:
                values = [float(word) for word in words[3:5]]
            except ValueError:
                raise LayoutError(f"{tech}: {line.strip()!r} has no number where one belongs") from None
            if words[0] == "defaultareacap" and len(words) == 4:
                area[layer] = values[0]
            elif words[0] == "defaultperimeter" and len(words) == 4:
                perimeter[layer] = values[0]
            elif words[0] == "defaultsidewall" and len(words) == 5:
                sidewall[layer], offset[layer] = values
        elif section and len(words) == 6 and words[0] in ("defaultoverlap", "defaultsideoverlap"):
            upper, lower = words[2], words[4]
            if upper not in LAYERS or lower not in LAYERS:
                continue
            try:
                value = float(words[5])
            except ValueError:
                raise LayoutError(f"{tech}: {line.strip()!r} has no number where one belongs") from None
            (overlap if words[0] == "defaultoverlap" else side_overlap)[upper, lower] = value
    for name, found in (("defaultareacap", area), ("defaultperimeter", perimeter), ("defaultsidewall", sidewall)):
        missing = [layer for layer in LAYERS if layer not in found]
        if missing:
            raise LayoutError(f"{tech}: no {name} for {', '.join(missing)} in the extract section")
    pairs = [(upper, lower) for number, upper in enumerate(LAYERS) for lower in LAYERS[:number]]
    missing = [f"{upper} over {lower}" for upper, lower in pairs if (upper, lower) not in overlap]
    if missing:
        raise LayoutError(f"{tech}: no defaultoverlap for {', '.join(missing)} in the extract section")
    if halo is None:
        raise LayoutError(f"{tech}: no sidehalo in the extract section")
    return Coefficients(area, perimeter, sidewall, offset, halo, overlap, side_overlap)


def wires(layout):
    """(net, layer, box) of the routing, the gate bars and each transistor's own metal1 over its terminals."""
    found = [(net, layer, box) for net, layer, box in layout.routing if layer in LAYERS]
    for cell in layout.cells:
        shape = cell.shape
        if cell.butted:
            continue
        for net, strip in zip(cell.strips, shape.strips):
            found.append((net, "metal1", strip.moved(cell.x, cell.y)))
        for net, pad in zip(cell.gates, shape.pads):
            found.append((net, "metal1", pad.moved(cell.x, cell.y)))
    return found


def lengths(layout):
    """{net: {layer: um}}, the long side of each wire, and the number of each via."""
    found = defaultdict(lambda: defaultdict(float))
    for net, layer, box in layout.routing:
        if layer in LAYERS:
            found[net][layer] += max(box.x1 - box.x0, box.y1 - box.y0) * STEP
        elif layer in VIAS:
            found[net][layer] += 1
    return {net: dict(layers) for net, layers in found.items()}


def capacitance(layout, kit=None):
    """{net: fF} of wiring, counting each coupling capacitor on both of its nets.

    Each edge of a wire couples to the nearest facing wire of the same layer over each part of its length, up
    to the kit's halo, and keeps the part of its fringe to the substrate that that wire does not shield. Wires
    that touch do not couple, and the overlap of two wires of one net counts its area twice. A wire that crosses
    a wire of another net on a lower metal adds their overlap and its edges over the lower one."""
    kit = kit or coefficients()
    halo = kit.halo / STEP
    total = defaultdict(float)
    by_layer = defaultdict(list)
    for net, layer, box in wires(layout):
        by_layer[layer].append((net, box))
    for layer, items in by_layer.items():
        nets = [net for net, _ in items]
        x0, y0, x1, y1 = (numpy.array([getattr(box, name) for _, box in items], dtype=float)
                          for name in ("x0", "y0", "x1", "y1"))
        total_area = kit.area[layer] * (x1 - x0) * (y1 - y0) * STEP * STEP * FARADS
        for index, net in enumerate(nets):
            total[net] += total_area[index]
            across_x = numpy.minimum(x1, x1[index]) - numpy.maximum(x0, x0[index])
            across_y = numpy.minimum(y1, y1[index]) - numpy.maximum(y0, y0[index])
            sides = (("bottom", across_x, y0[index] - y1, x0[index], x1[index]),
                     ("top", across_x, y0 - y1[index], x0[index], x1[index]),
                     ("left", across_y, x0[index] - x1, y0[index], y1[index]),
                     ("right", across_y, x0 - x1[index], y0[index], y1[index]))
            for side, across, gap, low, high in sides:
                along = (x0, x1) if side in ("bottom", "top") else (y0, y1)
                chosen = numpy.nonzero((across > 0) & (gap > 0) & (gap <= halo))[0]
                free = [(low, high)]
                for other in chosen[numpy.argsort(gap[chosen], kind="stable")]:
                    start, end = max(low, along[0][other]), min(high, along[1][other])
                    covered, rest = 0.0, []
                    for a, b in free:
                        overlap = min(b, end) - max(a, start)
                        if overlap <= 0:
                            rest.append((a, b))
                            continue
                        covered += overlap
                        if a < start:
                            rest.append((a, start))
                        if end < b:
                            rest.append((end, b))
                    free = rest
                    if not covered:
                        continue
                    separation, length = gap[other] * STEP, covered * STEP
                    shielded = 2 / math.pi * math.atan(separation / FRINGE_HEIGHT[layer])
                    total[net] += kit.perimeter[layer] * length * shielded * FARADS
                    if nets[other] != net:
                        total[net] += kit.sidewall[layer] * length / (separation + kit.offset[layer]) * FARADS
                    if not free:
                        break
                total[net] += kit.perimeter[layer] * sum(b - a for a, b in free) * STEP * FARADS

    # Crossings of one metal over another, by their overlap and by the upper wire's edges over the lower one
    for number, upper in enumerate(LAYERS):
        for lower in LAYERS[:number]:
            if not by_layer[upper] or not by_layer[lower]:
                continue
            nets = [net for net, _ in by_layer[lower]]
            x0, y0, x1, y1 = (numpy.array([getattr(box, name) for _, box in by_layer[lower]], dtype=float)
                              for name in ("x0", "y0", "x1", "y1"))
            for net, box in by_layer[upper]:
                across_x = numpy.minimum(x1, box.x1) - numpy.maximum(x0, box.x0)
                across_y = numpy.minimum(y1, box.y1) - numpy.maximum(y0, box.y0)
                for other in numpy.nonzero((across_x > 0) & (across_y > 0))[0]:
                    if nets[other] == net:
                        continue
                    area = across_x[other] * across_y[other] * STEP * STEP
                    edge = 0.0
                    for y in (box.y0, box.y1):
                        edge += across_x[other] if y0[other] < y < y1[other] else 0
                    for x in (box.x0, box.x1):
                        edge += across_y[other] if x0[other] < x < x1[other] else 0
                    value = (kit.overlap[upper, lower] * area
                             + kit.side_overlap.get((upper, lower), 0.0) * edge * STEP) * FARADS
                    total[net] += value
                    total[nets[other]] += value
    return {net: value * 1e15 for net, value in total.items()}


def drawn(circuit, table=None):
    """The layout that the floorplan draws for a flattened netlist, with each transistor's shape taken from the
    shape table in place of Magic."""
    wanted = placement.variants(circuit)
    shapes = modelled(wanted) if table is None else modelled(wanted, table)
    return floorplan.build(circuit, shapes)


def report(layout, kit):
    """A table of each net's route length on each layer, its vias and its estimated wiring capacitance."""
    lengths_by_net = lengths(layout)
    capacitances = capacitance(layout, kit)
    nets = sorted(set(lengths_by_net) | set(capacitances))
    lines = ["| net | " + " | ".join(f"{layer} (um)" for layer in LAYERS) + " | vias | wiring (fF) |",
             "|---|" + "---|" * (len(LAYERS) + 2)]
    for net in nets:
        found = lengths_by_net.get(net, {})
        vias = sum(int(found.get(via, 0)) for via in VIAS)
        lines.append(f"| {net} | " + " | ".join(f"{found.get(layer, 0.0):.2f}" for layer in LAYERS)
                     + f" | {vias} | {capacitances.get(net, 0.0):.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snelatch.layout.estimate",
                                     description="Route lengths and wiring capacitance of each net, without Magic.")
    parser.add_argument("netlist", help="hierarchical schematic netlist")
    parser.add_argument("--table", help="shape table, default the one beside this module")
    args = parser.parse_args(argv)
    try:
        circuit = netlist.read(args.netlist)
        layout = drawn(circuit, args.table)
        print(report(layout, coefficients()))
    except (LayoutError, NetlistError) as error:
        sys.exit(f"snelatch estimate: {error}")


if __name__ == "__main__":
    main()
