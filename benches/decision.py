"""Figures of the decision bench, from the files that benches/decision.sp leaves in its run folder."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

RESOLUTION = 1e-6
TAU_STEPS = 4
SMALL_INPUT = 10e-6
MICROVOLT_CYCLES = 2
SAME_SIGN_RUNS = (1, -1, 1, -1)
ONE_MILLIVOLT = 1e-3
KICKBACK_SETTLING = 300e-12

SEARCH = re.compile(r"search (\S+) (\S+) (\S+)")
TRIP = re.compile(r"trip (\S+)")

COLUMNS = {
    "time": "time",
    "v(source)": "source",
    "v(difference)": "difference",
    "v(outp)": "outp",
    "v(outn)": "outn",
    "v(valid)": "valid",
    "v(xdut.x)": "x",
    "v(xdut.y)": "y",
    "i(vclock)": "clock_current",
    "i(vsupply)": "supply_current",
    "v(sourcep)": "sourcep",
    "v(sourcen)": "sourcen",
    "v(inp)": "inp",
    "v(inn)": "inn",
}
DECISION_COLUMNS = ("source", "difference", "outp", "outn", "valid", "x", "y")
NEEDED = {
    "tau": DECISION_COLUMNS,
    "history": DECISION_COLUMNS,
    "same": DECISION_COLUMNS,
    "sequence": DECISION_COLUMNS + ("clock_current", "supply_current"),
    "kickback": ("source", "difference", "sourcep", "sourcen", "inp", "inn"),
}


class BenchError(RuntimeError):
    pass


# Reading

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not finite")
    return value


def read_columns(path, needed=()):
    """Every column that wrdata wrote, by its vector name in lower case, with a check that each needed one is there."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path.name}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"{path.name}: no waveform rows")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in ("time", *needed) if name not in names]
    if missing:
        raise BenchError(f"{path.name}: no column {', '.join(missing)}")
    rows = []
    for count, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path.name}:{count}: {len(fields)} fields where the header has {len(names)}")
        rows.append([number(field, f"{path.name}:{count}") for field in fields])
    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns["time"]) <= 0):
        raise BenchError(f"{path.name}: time does not increase")
    return columns


def read_waves(path, kind):
    """The columns of one of the bench's own files, by their short names."""
    short = {COLUMNS.get(name, name): values for name, values in read_columns(path).items()}
    missing = [name for name in NEEDED[kind] if name not in short]
    if missing:
        raise BenchError(f"{Path(path).name}: no column {', '.join(missing)}")
    return short


def read_search(log):
    """The search runs (input, side, stop time) and the trip point that the deck printed."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{Path(log).name}: {error.strerror}") from None
    steps, trips = [], []
    for line in lines:
        if match := SEARCH.fullmatch(line.strip()):
            steps.append(tuple(number(field, f"search line {line.strip()!r}") for field in match.groups()))
        elif match := TRIP.fullmatch(line.strip()):
            trips.append(number(match[1], "trip line"))
    if not steps or len(trips) != 1:
        raise BenchError(f"{Path(log).name}: {len(steps)} search lines and {len(trips)} trip lines")
    return steps, trips[0]


def read_figures(path, names):
    """Figures ({name: value, None for nan}) and notes of a log of what main printed, which must hold every name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    figures, notes = {}, []
    for count, line in enumerate(lines, 1):
        line = line.strip()
        if line.startswith("note:"):
            notes.append(line[len("note:"):].strip())
        elif match := re.fullmatch(r"(\w+) = (\S+)", line):
            figures[match[1]] = None if match[2] == "nan" else number(match[2], f"{path}:{count}")
        elif line:
            raise BenchError(f"{path}:{count}: not a figure or a note: {line!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{path}: no figure {', '.join(missing)}")
    return figures, notes


# Waveform arithmetic

def crossings(time, values, level, rising):
    above = values >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def duration(time, signals, thresholds, condition, start, stop):
    """Time between start and stop where condition(samples) holds, with every signal linear between points.

    The grid is refined at each crossing of the thresholds, so the answer is exact for the
    piecewise-linear waveforms and does not depend on where the simulator put its points.
    """
    if stop <= start:
        return 0.0
    grid = [time[(time > start) & (time < stop)], [start, stop]]
    for name, level in thresholds:
        for rising in (True, False):
            found = crossings(time, signals[name], level, rising)
            grid.append(found[(found > start) & (found < stop)])
    grid = np.unique(np.concatenate(grid))
    middle = (grid[:-1] + grid[1:]) / 2
    samples = {name: np.interp(middle, time, values) for name, values in signals.items()}
    return float(np.sum(np.diff(grid)[condition(samples)]))


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(moments, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(moments)))


def edges(waves, vdd):
    """Evaluate and reset crossings of the source, which starts at its resting level."""
    time, source, half = waves["time"], waves["source"], vdd / 2
    evaluate_high = source[0] < half
    evaluates = crossings(time, source, half, evaluate_high)
    resets = crossings(time, source, half, not evaluate_high)
    if len(evaluates) == 0:
        raise BenchError("the clock source never starts an evaluate phase")
    return evaluates, resets


def cycles(waves, vdd):
    """(evaluate edge, end of evaluation, end of cycle) of each evaluate phase in the run."""
    evaluates, resets = edges(waves, vdd)
    end = waves["time"][-1]
    found = []
    for index, start in enumerate(evaluates):
        after = [moment for moment in resets if moment > start]
        follows = evaluates[index + 1] if index + 1 < len(evaluates) else end
        found.append((start, after[0] if after and after[0] < follows else end, follows))
    return found


def decided(waves, moment, vdd):
    """+1 or -1 where the outputs sit on opposite sides of half supply, else 0."""
    half = vdd / 2
    outp, outn = (value_at(waves["time"], waves[name], moment) for name in ("outp", "outn"))
    if outp > half > outn:
        return 1
    if outn > half > outp:
        return -1
    return 0


def decision_time(waves, vdd, sign, start, stop):
    """When the decided output and valid were both last up before stop, the end of the evaluate phase, or None with the reason."""
    time, half = waves["time"], vdd / 2
    own = waves["outp" if sign > 0 else "outn"]
    if decided(waves, stop, vdd) != sign:
        return None, "the outputs do not hold the right decision at the end of the phase"
    if value_at(time, waves["valid"], stop) < half:
        return None, "valid is low at the end of the phase"
    rises = [moment for moment in crossings(time, own, half, True) if start < moment <= stop]
    output = rises[-1] if rises else start
    valid = [moment for moment in crossings(time, waves["valid"], half, True) if start < moment <= stop]
    if not valid:
        return None, "valid never rose in the phase"
    return max(output, valid[-1]) - start, None


def input_at(waves, moment):
    return value_at(waves["time"], waves["difference"], moment)


# Figures

def trip_point(steps, printed, vdd):
    """The bracket that the search closed, checked step by step. Returns (trip, note)."""
    for level, side, moment in steps:
        if abs(side) < vdd / 2:
            return None, f"the search run at {level * 1e6:.4g} uV did not resolve ({side * 1e3:.1f} mV apart at {moment * 1e12:.0f} ps)"
    negative = [level for level, side, _ in steps if side < 0]
    positive = [level for level, side, _ in steps if side > 0]
    if not negative or not positive:
        return None, "the search found no input of one sign or the other"
    low, high = max(negative), min(positive)
    if low >= high:
        return None, f"the decisions are not monotonic in the input ({low * 1e6:.4g} uV negative, {high * 1e6:.4g} uV positive)"
    if high - low > RESOLUTION * (1 + 1e-6):
        return None, f"the search stopped with a bracket of {(high - low) * 1e6:.4g} uV"
    trip = (low + high) / 2
    # ngspice echoes six significant digits, so the printed levels and trip agree only to that
    if abs(trip - printed) > max(RESOLUTION / 100, abs(printed) * 1e-5):
        return None, f"the deck printed trip {printed:.6g} V where its own steps give {trip:.6g} V"
    return trip, None


def slope_tau(points):
    """Tau from (step, delay) pairs, as the negative slope of delay against ln(step)."""
    steps, delays = zip(*points)
    if len(set(steps)) < 2:
        raise BenchError("tau needs at least two different steps")
    slope = np.polyfit(np.log(steps), delays, 1)[0]
    return -float(slope)


def tau_side(runs, trip, vdd, sign):
    """Tau of one side from its step runs, or None with the reason."""
    points = []
    for name, waves in runs:
        start, end, _ = cycles(waves, vdd)[0]
        step = input_at(waves, start) - trip
        if step * sign <= 0:
            return None, f"{name} steps the wrong way from the trip point"
        delay, reason = decision_time(waves, vdd, sign, start, end)
        if reason:
            return None, f"{name} ({step * 1e6:+.4g} uV): {reason}"
        points.append((abs(step), delay))
    return slope_tau(points), None


def history_delay(waves, vdd, sign):
    """Delay and residue of the stretched 1 mV phase after a full-scale decision. Returns (delay, residue, note)."""
    found = cycles(waves, vdd)
    if len(found) < 2:
        return None, None, "the run ends before the 1 mV phase"
    (first, first_end, _), (start, end, _) = found[0], found[1]
    residue = abs(value_at(waves["time"], waves["x"], start) - value_at(waves["time"], waves["y"], start))
    if decided(waves, first_end, vdd) != -sign:
        return None, residue, "the full-scale decision before it was not made within its phase"
    if input_at(waves, start) * sign <= 0:
        return None, residue, "its input has the wrong sign"
    delay, reason = decision_time(waves, vdd, sign, start, end)
    return delay, residue, reason


def same_sign_decision(waves, vdd, sign):
    """Whether the 1 mV phase after a decision of its own sign ends with latch and outputs on its side.

    Returns (reason or None, note or None). The note says when the decision before it did not reach
    the outputs within its phase, which leaves a different residue but still judges the 1 mV phase.
    """
    found = cycles(waves, vdd)
    if len(found) < 2:
        raise BenchError("a same-sign run ends before its 1 mV phase")
    (first, first_end, _), (start, end, _) = found[0], found[1]
    if input_at(waves, first) * sign <= 0 or input_at(waves, start) * sign <= 0:
        raise BenchError("a same-sign run's inputs are not both of its sign")
    note = None
    if decided(waves, first_end, vdd) != sign:
        note = "the decision before it did not reach the outputs within its phase"

    split = value_at(waves["time"], waves["y"], end) - value_at(waves["time"], waves["x"], end)
    if split * sign < vdd / 2:
        return f"the latch nodes end {split * 1e3:+.0f} mV apart (y - x)", note
    if decided(waves, end, vdd) != sign:
        return "the outputs do not hold the decision at the end of the phase", note
    return None, note


def cycle_energy(waves, vdd, start, stop):
    """Supply and clock source energy over one cycle, each as delivered to the circuit."""
    time = waves["time"]
    supply = -vdd * integral(time, waves["supply_current"], start, stop)
    clock = -integral(time, waves["source"] * waves["clock_current"], start, stop)
    return supply + clock, clock


def overlap(waves, vdd):
    """Valid high while both outputs are on one side of half supply."""
    half = vdd / 2
    thresholds = [("valid", half), ("outp", half), ("outn", half)]

    def bad(s):
        return (s["valid"] > half) & ((s["outp"] > half) == (s["outn"] > half))

    return duration(waves["time"], waves, thresholds, bad, waves["time"][0], waves["time"][-1])


def stale(waves, vdd):
    """Valid high while the outputs differ from the decision they hold at the end of that evaluate phase."""
    half = vdd / 2
    thresholds = [("valid", half), ("outp", half), ("outn", half)]
    total = 0.0
    for start, end, stop in cycles(waves, vdd):
        final = decided(waves, end, vdd)

        def bad(s, final=final):
            now = np.where(s["outp"] > half, 1, 0) - np.where(s["outn"] > half, 1, 0)
            now = np.where((s["outp"] > half) == (s["outn"] > half), 0, now)
            return (s["valid"] > half) & ((now != final) | (final == 0))

        total += duration(waves["time"], waves, thresholds, bad, start, stop)
    return total


def metastable(waves, vdd):
    """Valid high in the microvolt cycles while the latch nodes are less than half a supply apart."""
    half = vdd / 2
    signals = dict(waves, split=waves["x"] - waves["y"])
    thresholds = [("valid", half), ("split", half), ("split", -half)]

    def bad(s):
        return (s["valid"] > half) & (np.abs(s["split"]) < half)

    # The last edge only ends the cycle before it, so it starts no cycle of its own
    small = [(start, stop) for start, _, stop in cycles(waves, vdd)[:-1] if abs(input_at(waves, start)) < SMALL_INPUT]
    if len(small) != MICROVOLT_CYCLES:
        raise BenchError(f"sequence: {len(small)} cycles under {SMALL_INPUT * 1e6:g} uV where {MICROVOLT_CYCLES} are needed")
    return sum(duration(waves["time"], signals, thresholds, bad, start, stop) for start, stop in small)


def kickback(waves):
    """Peak deviation of either input pin from its source, away from the settling after each input step."""
    time = waves["time"]
    steps = time[1:][np.abs(np.diff(waves["difference"])) > 1e-9]
    settling = np.zeros(len(time), dtype=bool)
    for moment in steps:
        settling |= (time >= moment - 25e-12) & (time <= moment + KICKBACK_SETTLING)
    deviation = np.maximum(np.abs(waves["inp"] - waves["sourcep"]), np.abs(waves["inn"] - waves["sourcen"]))
    if np.all(settling):
        raise BenchError("kickback: every point lies in a settling window")
    return float(np.max(deviation[~settling]))


def worst(values):
    """The largest of values, or None if any is missing."""
    values = list(values)
    if not values or any(value is None for value in values):
        return None
    return max(values)


# Report

def measure(folder, vdd):
    """Every figure of one run as {name: value or None}, and notes on what failed."""
    folder = Path(folder)
    figures, notes = {}, []
    steps, printed = read_search(folder / "run.log")
    trip, note = trip_point(steps, printed, vdd)
    figures["trip_mv"] = None if trip is None else trip * 1e3
    notes += [f"trip point: {note}"] * bool(note)

    runs = {}
    for sign, side in ((1, "plus"), (-1, "minus")):
        runs[side] = [(f"tau_{side}_{index}", read_waves(folder / f"tau_{side}_{index}", "tau"))
                      for index in range(1, TAU_STEPS + 1)]
    for sign, side in ((1, "plus"), (-1, "minus")):
        tau, note = (None, "no trip point") if trip is None else tau_side(runs[side], trip, vdd, sign)
        figures[f"tau_{side}_ps"] = None if tau is None else tau * 1e12
        notes += [f"tau {side}: {note}"] * bool(note)
    figures["tau_ps"] = worst(figures[f"tau_{side}_ps"] for side in ("plus", "minus"))

    valid_runs = [waves for side in ("plus", "minus") for _, waves in runs[side]]
    residues = []
    for sign, side in ((1, "plus"), (-1, "minus")):
        waves = read_waves(folder / f"history_{side}", "history")
        valid_runs.append(waves)
        delay, residue, note = history_delay(waves, vdd, sign)
        figures[f"delay_{side}_ps"] = None if delay is None else delay * 1e12
        residues.append(None if residue is None else residue * 1e3)
        notes += [f"delay {side}: {note}"] * bool(note)
    figures["delay_ps"] = worst(figures[f"delay_{side}_ps"] for side in ("plus", "minus"))
    figures["residue_mv"] = worst(residues)

    wrong = 0
    for index, sign in enumerate(SAME_SIGN_RUNS, 1):
        waves = read_waves(folder / f"same_{index}", "same")
        valid_runs.append(waves)
        first = input_at(waves, cycles(waves, vdd)[0][0])
        reason, note = same_sign_decision(waves, vdd, sign)
        label = f"same sign: {sign:+d} mV after {first * 1e3:+.4g} mV"
        notes += [f"{label}: {note}"] * bool(note)
        if reason:
            wrong += 1
            notes.append(f"{label}: {reason}")
    figures["same_sign_wrong"] = wrong

    sequence = read_waves(folder / "sequence", "sequence")
    valid_runs.append(sequence)
    found = cycles(sequence, vdd)
    if len(found) < 9:
        raise BenchError(f"sequence: {len(found)} evaluate edges where 9 are needed")
    energies = []
    wrong = 0
    for start, end, stop in found[:8]:
        level = input_at(sequence, start)
        if abs(level) >= SMALL_INPUT and decided(sequence, stop, vdd) != np.sign(level):
            wrong += 1
        if 0.5 * ONE_MILLIVOLT < abs(level) < 2 * ONE_MILLIVOLT:
            # A cycle that decides nothing is cheap, so it gives no energy figure
            _, reason = decision_time(sequence, vdd, int(np.sign(level)), start, end)
            if reason:
                notes.append(f"energy: the 1 mV cycle at {start * 1e12:.0f} ps did not decide within its phase, {reason}")
                energies.append((None, None))
            else:
                energies.append(cycle_energy(sequence, vdd, start, stop))
    if len(energies) != 2:
        raise BenchError(f"sequence: {len(energies)} cycles of 1 mV where 2 are needed")
    total, clock = (None, None) if (None, None) in energies else max(energies)
    figures["energy_fj"] = None if total is None else total * 1e15
    figures["clock_energy_fj"] = None if clock is None else clock * 1e15
    figures["wrong_decisions"] = wrong
    notes += [f"sequence: {wrong} of the 640 MHz decisions of 10 uV or more were wrong at the next edge"] * bool(wrong)

    figures["valid_overlap_ps"] = sum(overlap(waves, vdd) for waves in valid_runs) * 1e12
    figures["valid_stale_ps"] = sum(stale(waves, vdd) for waves in valid_runs) * 1e12
    figures["valid_metastable_ps"] = metastable(sequence, vdd) * 1e12
    figures["kickback_mv"] = kickback(read_waves(folder / "kickback", "kickback")) * 1e3
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        sys.exit("decision: give the run folder and the supply, or run under signoff")
    try:
        figures, notes = measure(args.folder, float(args.vdd))
    except BenchError as problem:
        sys.exit(f"decision: {problem}")
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {'nan' if value is None else f'{value:.6g}'}")


if __name__ == "__main__":
    main()
