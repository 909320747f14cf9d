"""Trip point of the offset staircase, from the file that studies/speed/staircase.sp leaves in its run folder."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from decision import BenchError, cycles, decided, input_at, read_waves  # noqa: E402

# A level may differ from the one before by this fraction of the step and still count as one step
STEP_TOLERANCE = 0.01


def decisions(waves, vdd):
    """(input at the evaluate edge, decision at the end of the phase) of every complete evaluate phase."""
    found = []
    for start, end, _ in cycles(waves, vdd):
        if end >= waves["time"][-1]:
            raise BenchError(f"the evaluate phase from {start * 1e9:.3f} ns does not end within the run")
        found.append((input_at(waves, start), decided(waves, end, vdd)))
    if len(found) < 2:
        raise BenchError(f"{len(found)} complete evaluate phases, a staircase needs at least two")
    return found


def check_levels(levels):
    """The levels must rise by one equal step per phase."""
    steps = [later - earlier for earlier, later in zip(levels, levels[1:])]
    size = steps[0]
    if size <= 0 or any(abs(step - size) > STEP_TOLERANCE * size for step in steps):
        raise BenchError("the input does not rise by one equal step per evaluate phase")


def trip(found):
    """Midpoint between the last negative and the first positive decision. Returns (trip, note)."""
    levels = [level for level, _ in found]
    signs = [sign for _, sign in found]
    check_levels(levels)
    undecided = [level for level, sign in found if sign == 0]
    if undecided:
        return None, f"the outputs hold no decision at the end of the phase at {undecided[0] * 1e3:+.4g} mV"
    if all(sign < 0 for sign in signs) or all(sign > 0 for sign in signs):
        word = "negative" if signs[0] < 0 else "positive"
        return None, (f"every decision from {levels[0] * 1e3:+.4g} mV to {levels[-1] * 1e3:+.4g} mV is {word}, "
                      "so the trip point lies outside the staircase")
    switches = sum(1 for earlier, later in zip(signs, signs[1:]) if earlier != later)
    if signs[0] > 0 or switches != 1:
        pattern = "".join("+" if sign > 0 else "-" for sign in signs)
        return None, f"the decisions do not switch once from negative to positive ({pattern})"
    first = signs.index(1)
    return (levels[first - 1] + levels[first]) / 2, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        sys.exit("staircase: give the run folder and the supply, or run under signoff")
    try:
        waves = read_waves(Path(args.folder) / "staircase", "history")
        value, note = trip(decisions(waves, float(args.vdd)))
    except BenchError as problem:
        sys.exit(f"staircase: {problem}")
    if note:
        print(f"note: {note}")
    print(f"trip_mv = {'nan' if value is None else f'{value * 1e3:.6g}'}")


if __name__ == "__main__":
    main()
