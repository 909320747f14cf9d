"""Simulate the comparator at 640 MHz at each corner and supply of the specification and measure every decision."""
import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TEMPLATE = HERE / "deck.sp"
LIMITS = ROOT / "signoff" / "sar_comparator.limits.toml"
SIZES = ROOT / "studies" / "first_cut" / "first_cut.json"
OUTPUT = ROOT / "build" / "first_cut"
sys.path.insert(0, str(ROOT / "benches"))

from decision import BenchError, crossings, integral, read_columns, value_at  # noqa: E402

PERIOD = 1562.5e-12
EDGE = 20e-12
STEP = 2e-12
COMMON_MODE = 0.6
SUPPLIES = (1.14, 1.20)

# Each 1 mV decision follows a full-scale one of the opposite sign
SEQUENCE = (-0.1, 0.001, 0.1, -0.001, -0.1, 0.001, 0.1, -0.001)

RESIDUE_LIMIT = 0.1e-3
RUN_TIMEOUT = 600
FAILURES_SHOWN = 4

COLUMNS = {
    "time": "time",
    "clk": "v(clk)",
    "outp": "v(outp)",
    "outn": "v(outn)",
    "valid": "v(valid)",
    "x": "v(xdut.x)",
    "y": "v(xdut.y)",
    "p": "v(xdut.xlatch.p)",
    "q": "v(xdut.xlatch.q)",
    "supply": "i(vsupply)",
    "clki": "v(xdut.clki)",
    "claimp": "v(xdut.claimp)",
    "claimn": "v(xdut.claimn)",
}
RESET_NODES = ("x", "y", "p", "q")
STAGES = ("clki", "split", "claim", "other", "output", "valid")
RESET_STAGES = ("clki", "claim", "valid", "settled")


class MeasurementError(RuntimeError):
    pass


def spec_limit(name, unit, path=LIMITS):
    """The max of one row of the locked specification, checked for its unit."""
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0] or rows[0].get("unit") != unit:
        raise MeasurementError(f"{path}: no single row {name} with a max in {unit}")
    return float(rows[0]["max"])


DELAY_LIMIT_PS = spec_limit("delay_1mv", "ps")
ENERGY_LIMIT_FJ = spec_limit("energy", "fJ")


# Waveforms

def load_waves(path):
    """The run's waveforms, by the keys of COLUMNS."""
    columns = read_columns(path, COLUMNS.values())
    return {key: columns[name] for key, name in COLUMNS.items()}


def first_crossing(time, values, level, rising, start, stop):
    found = [moment for moment in crossings(time, values, level, rising) if start <= moment < stop]
    return found[0] if found else None


def overlap_time(time, valid, outp, outn, half):
    """Time with valid high while both outputs sit on the same side of half supply."""
    bad = (valid > half) & ((outp > half) == (outn > half))
    steps = np.diff(time)
    return float(np.sum(steps[bad[:-1] & bad[1:]]))


def worst(values, pick=max):
    """Worst of a run's figures, None where any is missing, because a missing figure is a failure."""
    values = list(values)
    if not values or any(value is None for value in values):
        return None
    return pick(values)


# One cycle

def settle_time(waves, start, stop):
    """Time from start until x and y last came within RESIDUE_LIMIT of each other, None if they are apart at stop."""
    time = waves["time"]
    apart = np.abs(waves["x"] - waves["y"])
    if value_at(time, apart, stop) > RESIDUE_LIMIT:
        return None
    closings = [moment for moment in crossings(time, apart, RESIDUE_LIMIT, False) if start <= moment < stop]
    return (closings[-1] if closings else start) - start


def stage_times(waves, vdd, decision, rise, next_rise):
    """When each stage of the decision path passed half supply, in ps after the clk pin's edge.

    These are recorded to show where the delay goes and are not judged.
    """
    time, half = waves["time"], vdd / 2
    own, other, claim = ("outp", "outn", "claimp") if decision > 0 else ("outn", "outp", "claimn")
    split = np.abs(waves["x"] - waves["y"])
    moments = {
        "clki": first_crossing(time, waves["clki"], half, True, rise, next_rise),
        "split": first_crossing(time, split, half, True, rise, next_rise),
        "claim": first_crossing(time, waves[claim], half, True, rise, next_rise),
        "other": first_crossing(time, waves[other], half, False, rise, next_rise),
        "output": first_crossing(time, waves[own], half, True, rise, next_rise),
        "valid": first_crossing(time, waves["valid"], half, True, rise, next_rise),
    }
    return {stage: None if moment is None else round((moment - rise) * 1e12, 1) for stage, moment in moments.items()}


def reset_times(waves, vdd, decision, fall, next_rise, settle):
    """When clki, the decided claim and valid fell, and when x and y settled, in ps after the falling edge."""
    time, half = waves["time"], vdd / 2
    claim = "claimp" if decision > 0 else "claimn"
    moments = {
        "clki": first_crossing(time, waves["clki"], half, False, fall, next_rise),
        "claim": first_crossing(time, waves[claim], half, False, fall, next_rise),
        "valid": first_crossing(time, waves["valid"], half, False, fall, next_rise),
    }
    times = {stage: None if moment is None else round((moment - fall) * 1e12, 1) for stage, moment in moments.items()}
    times["settled"] = None if settle is None else round(settle * 1e12, 1)
    return times


def measure_cycle(waves, vdd, decision, rise, fall, next_rise):
    """Figures of one evaluate phase and the reset phase after it, with a list of what failed."""
    time = waves["time"]
    half = vdd / 2
    own, other = ("outp", "outn") if decision > 0 else ("outn", "outp")
    failures = []

    if value_at(time, waves[own], rise) >= half:
        output_time = rise
    else:
        output_time = first_crossing(time, waves[own], half, True, rise, next_rise)
    valid_time = first_crossing(time, waves["valid"], half, True, rise, next_rise)
    if output_time is None:
        failures.append(f"{own} never rose")
    if valid_time is None:
        failures.append("valid never rose")
    delay = None if output_time is None or valid_time is None else max(output_time, valid_time) - rise

    for moment, phase in ((fall, "end of evaluation"), (next_rise, "end of reset")):
        if not (value_at(time, waves[own], moment) > half > value_at(time, waves[other], moment)):
            failures.append(f"wrong outputs at the {phase}")
    if valid_time is not None:
        if not (value_at(time, waves[own], valid_time) > half > value_at(time, waves[other], valid_time)):
            failures.append("valid rose before the outputs agreed")

    if value_at(time, waves["valid"], fall) < half:
        valid_low = fall
    else:
        valid_low = first_crossing(time, waves["valid"], half, False, fall, next_rise)
    if valid_low is None:
        failures.append("valid stayed high in reset")
    elif first_crossing(time, waves["valid"], half, True, valid_low, next_rise) is not None:
        failures.append("valid rose again in reset")

    # What is left of this decision on the latch when the next one starts
    settle = settle_time(waves, fall, next_rise)
    residue_xy = abs(value_at(time, waves["x"], next_rise) - value_at(time, waves["y"], next_rise))
    residue_pq = abs(value_at(time, waves["p"], next_rise) - value_at(time, waves["q"], next_rise))
    if residue_xy > RESIDUE_LIMIT:
        failures.append(f"x and y {residue_xy * 1e3:.3f} mV apart at the clock edge")
    supply_gap = max(vdd - value_at(time, waves[node], next_rise) for node in RESET_NODES)

    energy = -vdd * integral(time, waves["supply"], rise, next_rise)
    return {
        "decision_mv": decision * 1e3,
        "delay_ps": None if delay is None else delay * 1e12,
        "energy_fj": energy * 1e15,
        "reset_ps": None if settle is None else settle * 1e12,
        "residue_xy_mv": residue_xy * 1e3,
        "residue_pq_mv": residue_pq * 1e3,
        "supply_gap_mv": supply_gap * 1e3,
        "valid_low_ps": None if valid_low is None else (valid_low - fall) * 1e12,
        "stages_ps": stage_times(waves, vdd, decision, rise, next_rise),
        "reset_stages_ps": reset_times(waves, vdd, decision, fall, next_rise, settle),
        "failures": failures,
    }


def measure(waves, vdd, sequence=SEQUENCE):
    """Every cycle of one run, then the worst of each figure over the 1 mV decisions.

    failures says that the comparator did not work, over_limits that a working one missed
    the delay or energy row of the specification.
    """
    time, half = waves["time"], vdd / 2
    rises = crossings(time, waves["clk"], half, True)
    falls = crossings(time, waves["clk"], half, False)
    if len(rises) < len(sequence) + 1:
        raise MeasurementError(f"{len(rises)} rising clock edges where {len(sequence) + 1} are needed")
    cycles = []
    for index, decision in enumerate(sequence):
        rise, next_rise = rises[index], rises[index + 1]
        fall = [moment for moment in falls if rise < moment < next_rise]
        if len(fall) != 1:
            raise MeasurementError(f"cycle {index}: {len(fall)} falling clock edges")
        cycles.append(measure_cycle(waves, vdd, decision, rise, fall[0], next_rise))

    # The bench's own inverters drive clk, so the phases at the pin are not the source's
    highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    lows = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]

    small = [cycle for cycle in cycles if abs(cycle["decision_mv"]) < 10]
    positive = [cycle["delay_ps"] for cycle in small if cycle["decision_mv"] > 0]
    negative = [cycle["delay_ps"] for cycle in small if cycle["decision_mv"] < 0]
    overlap = overlap_time(time, waves["valid"], waves["outp"], waves["outn"], half)
    failures = [f"cycle {index} ({cycle['decision_mv']:+g} mV): {failure}"
                for index, cycle in enumerate(cycles) for failure in cycle["failures"]]
    if overlap > 0:
        failures.append(f"valid high for {overlap * 1e12:.1f} ps with equal outputs")
    summary = {
        "delay_positive_ps": worst(positive),
        "delay_negative_ps": worst(negative),
        "energy_fj": worst(cycle["energy_fj"] for cycle in small),
        "energy_full_scale_fj": worst(cycle["energy_fj"] for cycle in cycles if abs(cycle["decision_mv"]) >= 10),
        "reset_ps": worst(cycle["reset_ps"] for cycle in cycles),
        "residue_xy_mv": worst(cycle["residue_xy_mv"] for cycle in cycles),
        "residue_pq_mv": worst(cycle["residue_pq_mv"] for cycle in cycles),
        "supply_gap_mv": worst(cycle["supply_gap_mv"] for cycle in cycles),
        "valid_overlap_ps": overlap * 1e12,
        "clock_high_ps": min(highs) * 1e12,
        "clock_low_ps": min(lows) * 1e12,
    }
    over_limits = []
    for name, limit, unit in (("delay_positive_ps", DELAY_LIMIT_PS, "ps"), ("delay_negative_ps", DELAY_LIMIT_PS, "ps"),
                              ("energy_fj", ENERGY_LIMIT_FJ, "fJ")):
        if summary[name] is not None and summary[name] > limit:
            over_limits.append(f"{name} {summary[name]:.1f} {unit} over {limit:g} {unit}")
    return {"summary": summary, "cycles": cycles, "failures": failures, "over_limits": over_limits}


# Decks and runs

def input_points(sign, period=PERIOD):
    """Piecewise-linear input of one pin, stepping where the middle of the SAR's reset phase falls.

    The step keeps its place after the falling edge when the period is stretched, so a reset is
    timed against the same input step as at the SAR's clock.
    """
    points = [(0.0, COMMON_MODE + sign * SEQUENCE[0] / 2)]
    for index in range(1, len(SEQUENCE)):
        moment = index * period + PERIOD / 4
        points.append((moment, COMMON_MODE + sign * SEQUENCE[index - 1] / 2))
        points.append((moment + EDGE, COMMON_MODE + sign * SEQUENCE[index] / 2))
    return " ".join(f"{moment:.6e} {value:.6f}" for moment, value in points)


def deck(process, temp, vdd, netlist, period=PERIOD):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return TEMPLATE.read_text().format(
        process=process, temp=temp, vdd=f"{vdd:.3f}", library=library, netlist=netlist,
        clock_delay=f"{period / 2:.6e}", edge=f"{EDGE:.6e}", clock_width=f"{period / 2 - EDGE:.6e}",
        period=f"{period:.6e}", positive=input_points(1, period), negative=input_points(-1, period),
        step=f"{STEP:.6e}", stop=f"{(len(SEQUENCE) + 1) * period + period / 4:.6e}")


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return [(corner["name"], corner["process"], corner["temp"]) for corner in table["corner"]]


def write_netlist(sizes, folder):
    venv = ROOT / ".venv" / "bin" / "python"
    python = str(venv) if venv.exists() else sys.executable
    netlist = folder / "sar_comparator.spice"
    result = subprocess.run([python, "-m", "snelatch.netlist", str(sizes), str(netlist)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"first cut: no netlist from {sizes}\n{result.stderr.strip()}")
    return netlist


def simulate(folder, process, temp, vdd, netlist, period=PERIOD):
    """One ngspice run in its own folder, measured; any failure to run or read is recorded as such."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck(process, temp, vdd, netlist, period))
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"], cwd=folder,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
        if result.returncode != 0:
            raise MeasurementError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
        figures = measure(load_waves(folder / "waves.txt"), vdd)
    except (BenchError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        figures = {"summary": None, "cycles": [], "failures": [f"run failed: {error}"], "over_limits": []}
    figures["seconds"] = time.monotonic() - started
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


# Report

def cell(value, digits=0):
    return "failed" if value is None else f"{value:.{digits}f}"


def layout(header, rows):
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def table(results):
    header = ("Corner", "Supply (V)", "Delay + (ps)", "Delay - (ps)", "Energy (fJ)", "Reset (ps)",
              "Residue (mV)", "clk high (ps)", "clk low (ps)", "Works", "Over limit")
    rows = []
    for (name, vdd), figures in results:
        summary = figures["summary"] or {}
        over = [text.split("_")[0] for text in figures["over_limits"]]
        rows.append((name, f"{vdd:.2f}", cell(summary.get("delay_positive_ps")),
                     cell(summary.get("delay_negative_ps")), cell(summary.get("energy_fj"), 1),
                     cell(summary.get("reset_ps")), cell(summary.get("residue_xy_mv"), 3),
                     cell(summary.get("clock_high_ps")), cell(summary.get("clock_low_ps")),
                     "no" if figures["failures"] else "yes", ", ".join(sorted(set(over))) or "none"))
    return layout(header, rows)


def stage_table(results):
    """Stage times of the slowest 1 mV decision of each point, and of the reset phase after it."""
    header = (("Corner", "Supply (V)", "Input (mV)") + tuple(f"{stage} (ps)" for stage in STAGES)
              + tuple(f"{stage} down (ps)" if stage != "settled" else "settled (ps)" for stage in RESET_STAGES))
    rows = []
    for (name, vdd), figures in results:
        small = [cycle for cycle in figures["cycles"] if abs(cycle["decision_mv"]) < 10]
        if not small:
            continue
        slowest = max(small, key=lambda cycle: float("inf") if cycle["delay_ps"] is None else cycle["delay_ps"])
        rows.append((name, f"{vdd:.2f}", f"{slowest['decision_mv']:+g}")
                    + tuple(cell(slowest["stages_ps"][stage]) for stage in STAGES)
                    + tuple(cell(slowest["reset_stages_ps"][stage]) for stage in RESET_STAGES))
    return layout(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--corner", action="append", help="corner name from the limits file; all when absent")
    parser.add_argument("--vdd", action="append", type=float, help="supply in V; 1.14 and 1.20 when absent")
    parser.add_argument("--jobs", type=int, default=4, choices=range(1, 5), help="ngspice runs at once")
    parser.add_argument("--period-ps", type=float, default=PERIOD * 1e12,
                        help="clock period; longer than the SAR's to time a decision without the phase limit")
    args = parser.parse_args(argv)
    if args.period_ps < PERIOD * 1e12:
        sys.exit(f"first cut: the period must be at least {PERIOD * 1e12:g} ps")
    if "PDK_ROOT" not in os.environ:
        sys.exit("first cut: PDK_ROOT is not set")

    output = Path(args.output).resolve()
    output.mkdir(parents=True, exist_ok=True)
    netlist = write_netlist(Path(args.sizes).resolve(), output)
    chosen = [corner for corner in corners() if not args.corner or corner[0] in args.corner]
    if args.corner and len(chosen) != len(set(args.corner)):
        sys.exit(f"first cut: unknown corner among {', '.join(args.corner)}")
    points = [(corner, vdd) for corner in chosen for vdd in (args.vdd or SUPPLIES)]

    started = time.monotonic()
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(simulate, output / f"{name}_{vdd:.2f}".replace(".", "v"), process, temp, vdd, netlist,
                            args.period_ps * 1e-12)
                for (name, process, temp), vdd in points]
        results = [((corner[0], vdd), job.result()) for (corner, vdd), job in zip(points, jobs)]
    elapsed = time.monotonic() - started

    print(table(results))
    print(stage_table(results))
    for (name, vdd), figures in results:
        for failure in figures["failures"][:FAILURES_SHOWN]:
            print(f"{name} {vdd:.2f} V: {failure}")
        hidden = len(figures["failures"]) - FAILURES_SHOWN
        if hidden > 0:
            print(f"{name} {vdd:.2f} V: {hidden} more in its figures.json")
    worst_energy = worst((figures["summary"] or {}).get("energy_fj") for _, figures in results)
    print(f"worst energy {cell(worst_energy, 1)} fJ; {len(results)} runs in {elapsed:.0f} s, "
          f"{sum(figures['seconds'] for _, figures in results):.0f} s of run time added up")
    (output / "results.json").write_text(json.dumps(
        [{"corner": name, "vdd": vdd, **figures} for (name, vdd), figures in results], indent=1) + "\n")
    sys.exit(1 if any(figures["failures"] or figures["over_limits"] for _, figures in results) else 0)


if __name__ == "__main__":
    main()
