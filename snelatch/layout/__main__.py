"""Write the Magic scripts that lay out a comparator netlist and read its LEF abstract back from the GDS."""
import argparse
import os
import sys
from pathlib import Path

from ..spice import netlist
from ..spice.netlist import NetlistError
from . import LayoutError, devices, floorplan, magic, placement
from .rules import text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snelatch.layout", description=__doc__)
    parser.add_argument("netlist", help="hierarchical schematic netlist")
    parser.add_argument("folder", help="where the Magic scripts, the raw LEF and the probed transistors go")
    parser.add_argument("--gds", help="GDS to write, default ../gds/CELL.gds beside the folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        circuit = netlist.read(args.netlist)
        shapes = devices.probe(placement.variants(circuit), folder / "devices")
        layout = floorplan.build(circuit, shapes)
    except (LayoutError, NetlistError) as error:
        sys.exit(f"snelatch layout: {error}")
    gds = Path(args.gds).resolve() if args.gds else folder.resolve().parent / "gds" / f"{circuit.name}.gds"
    gds = os.path.relpath(gds, folder.resolve())
    tcl = folder / f"{circuit.name}.tcl"
    tcl.write_text(magic.script(layout, gds))
    (folder / f"{circuit.name}.lef.tcl").write_text(magic.abstract(circuit.name, gds, f"{circuit.name}.lef"))
    print(f"{tcl}: {len(layout.cells)} transistor cells, {text(layout.width)} x {text(layout.height)}, "
          "guard ring to the input fingers " + ", ".join(f"{side} {text(gap)}" for side, gap in layout.reach.items()))


if __name__ == "__main__":
    main()
