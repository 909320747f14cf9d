"""Build the device tables: python -m snelatch.devices tables OUT, or plots TABLES PLOTS."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, grid, mismatch, run, sweep
from .decks import DeckError

LIBRARY = "libs.tech/combined/sky130.lib.spice"

# The kit's own ngspice setting, needed here for its speed: with it the 5600 mismatch
# instances are read about four times faster. Every device is one finger, so its nf rule changes nothing.
SPICEINIT = "set ngbehavior=hsa\n"


def library(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(root) / kit / LIBRARY
    if not path.is_file():
        raise DeckError(f"no kit {kit} under PDK_ROOT ({root}): {path} does not exist")
    return path


def write_decks(out, corners, kit, plain=False, instances=grid.MISMATCH_INSTANCES, with_mismatch=True):
    """Write the device blocks once and each corner's decks into its run folder. Returns the jobs."""
    lib = library(kit)
    folder = Path(out) / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    devices = decks.sweep_devices()
    block = folder / "sweep_block.spice"
    block.write_text(decks.block_text("sweep", devices, plain))
    for corner in corners:
        run_folder = Path(out) / "runs" / f"sweep_{corner}"
        run_folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"sweep_{corner}.sp"
        deck.write_text(decks.sweep_deck(corner, lib, block.resolve(), devices))
        jobs.append(("sweep", corner, deck, run_folder, devices))
    if with_mismatch:
        devices = decks.mismatch_devices(instances)
        block = folder / "mismatch_block.spice"
        block.write_text(decks.block_text("mismatch", devices, plain))
        for corner in corners:
            run_folder = Path(out) / "runs" / f"mismatch_{corner}"
            run_folder.mkdir(parents=True, exist_ok=True)
            (run_folder / ".spiceinit").write_text(SPICEINIT)
            deck = folder / f"mismatch_{corner}.sp"
            deck.write_text(decks.mismatch_deck(corner, lib, block.resolve(), devices))
            jobs.append(("mismatch", corner, deck, run_folder, devices))
    return jobs


def execute(job, out):
    kind, corner, deck, run_folder, devices = job
    if kind == "sweep":
        run.ngspice(deck, run_folder, sweep.outputs())
        paths = [sweep.write(out, table) for table in sweep.tables(run_folder, corner, deck, devices).values()]
    else:
        run.ngspice(deck, run_folder, mismatch.FILES)
        paths = [mismatch.write(out, mismatch.table(run_folder, corner, deck, devices))]

    # The archives hold everything the raw files had, at a tenth of the size
    for path in run_folder.glob("*.raw"):
        path.unlink()
    return kind, corner, paths


def build(out, corners=grid.CORNERS, jobs=1, kit=grid.KIT, plain=False, instances=grid.MISMATCH_INSTANCES,
          with_mismatch=True):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    work = write_decks(out, corners, kit, plain, instances, with_mismatch)

    # Mismatch runs are the longest, so they start first
    work.sort(key=lambda job: job[0] != "mismatch")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: execute(job, out), work))
    return [path for _, _, paths in results for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snelatch.devices", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="sweep and mismatch runs, written as NumPy archives")
    tables.add_argument("out")
    tables.add_argument("--corner", action="append", choices=grid.CORNERS, help="default: all five")
    tables.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    tables.add_argument("--kit", default=grid.KIT)
    tables.add_argument("--plain", action="store_true", help="write the device blocks from the plain templates")
    plots = commands.add_parser("plots", help="gm/ID and gm/Cgg plots of every sweep archive")
    plots.add_argument("tables")
    plots.add_argument("out")
    args = parser.parse_args(argv)
    try:
        if args.command == "tables":
            paths = build(args.out, tuple(args.corner or grid.CORNERS), args.jobs, args.kit, args.plain)
            print(f"snelatch devices: {len(paths)} archives in {args.out}")
        else:
            from . import plots as plotter
            paths = plotter.write(args.tables, args.out)
            print(f"snelatch devices: {len(paths)} plots in {args.out}")
    except (DeckError, ValueError, OSError) as error:
        sys.exit(f"snelatch devices: {error}")


if __name__ == "__main__":
    main()
