"""Write the schematic netlist of the SAR comparator from a sizes file."""
import argparse
import io
import sys
from pathlib import Path

from . import sizes as sizes_file


def write(sizes, plain=False):
    """Return the netlist text, from Hdl21 unless it is absent or plain is asked for."""
    handle = io.StringIO()
    if not plain:
        try:
            from .generators import comparator
        except ImportError:
            plain = True
    if plain:
        from .generators import plain as writer
    else:
        writer = comparator
    writer.write(sizes, handle)
    return handle.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizes")
    parser.add_argument("output")
    parser.add_argument("--plain", action="store_true", help="use the plain templates even where Hdl21 is installed")
    parser.add_argument("--phases", help="also write the clock phase parameters that the benches include")
    args = parser.parse_args(argv)
    try:
        text = write(sizes_file.load(args.sizes), args.plain)
        phase = sizes_file.evaluate_phase(args.sizes)
    except sizes_file.SizesError as error:
        sys.exit(f"snelatch netlist: {error}")
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    if args.phases:
        Path(args.phases).write_text(phases(phase))


def phases(phase):
    return ("* sar_comparator clock phases, written by snelatch.netlist from the sizes file\n"
            f".param evaluate_high={int(phase == 'high')}\n")


if __name__ == "__main__":
    main()
