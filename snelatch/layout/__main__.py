"""Write the Magic script that lays out a comparator netlist."""
import argparse
import os
import sys
from pathlib import Path

from ..spice import netlist
from ..spice.netlist import NetlistError
from . import LayoutError, devices, floorplan, magic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snelatch.layout", description=__doc__)
    parser.add_argument("netlist", help="hierarchical schematic netlist")
    parser.add_argument("folder", help="where the Magic script and the probed transistors go")
    parser.add_argument("--gds", help="GDS to write, default ../gds/CELL.gds beside the folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        circuit = netlist.read(args.netlist)
        shapes = devices.probe(floorplan.variants(circuit), folder / "devices")
        layout = floorplan.build(circuit, shapes)
    except (LayoutError, NetlistError) as error:
        sys.exit(f"snelatch layout: {error}")
    gds = Path(args.gds).resolve() if args.gds else folder.resolve().parent / "gds" / f"{circuit.name}.gds"
    tcl = folder / f"{circuit.name}.tcl"
    tcl.write_text(magic.script(layout, os.path.relpath(gds, folder.resolve())))
    print(f"{tcl}: {len(layout.cells)} transistor cells, "
          f"{layout.width * 0.005:.2f} x {layout.height * 0.005:.2f} um")


if __name__ == "__main__":
    main()
