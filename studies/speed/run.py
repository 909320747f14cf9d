"""Run one attempt of the speed study through the decision bench and the offset staircase, and record it."""
import argparse
import csv
import hashlib
import json
import math
import re
import shlex
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from decision import BenchError, crossings, cycles, read_figures, read_waves, value_at, worst  # noqa: E402

CONFIG = "studies/speed/speed.toml"
ATTEMPTS = STUDY / "attempts"
RESULTS = STUDY / "results"
PHASES = ROOT / "build/netlist/sar_comparator.phases.spice"
PYTHON = ROOT / ".venv/bin/python"
MOST_JOBS = 3

# Delay, tau and energy count at the six speed points, the valid figures at all eight
SPEED_POINTS = (("ss_m40", 1.14), ("sf_m40", 1.14), ("fs_m40", 1.14), ("ss_125", 1.14),
                ("tt_27", 1.2), ("ff_m40", 1.2))
HOT_POINTS = (("ff_125", 1.14), ("sf_125", 1.14))
DELAY_POINTS = (("ss_m40", 1.14), ("tt_27", 1.2))

FIGURES = ("trip_mv", "tau_plus_ps", "tau_minus_ps", "tau_ps", "delay_plus_ps", "delay_minus_ps", "delay_ps",
           "residue_mv", "energy_fj", "clock_energy_fj", "wrong_decisions", "valid_overlap_ps", "valid_stale_ps",
           "valid_metastable_ps", "kickback_mv")
VALID_FIGURES = ("valid_overlap_ps", "valid_stale_ps", "valid_metastable_ps")
TABLE = ("delay_ps", "tau_ps", "energy_fj", "residue_mv", "valid_overlap_ps", "valid_stale_ps",
         "valid_metastable_ps", "wrong_decisions")
STAGES = ("clock", "latch", "chain")
SIDES = (("plus", 1), ("minus", -1))

# stage boundaries, fractions of the supply
CLOCK_FALL = 0.05
LATCH_SPLIT = 0.5

OFFSET_CORNER = "tt_27"
OFFSET_SAMPLES = 40
SEED_LINE = re.compile(r"\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE)


class StudyError(RuntimeError):
    pass


# Stage times

def stage_times(waves, vdd, sign):
    """Clock and latch stage of the stretched 1 mV phase of a history run, in seconds, and notes.

    The clock stage runs from the source's evaluate edge until the first of x and y has fallen
    CLOCK_FALL of the supply below its own level at the edge, and the latch stage from there until
    x and y are LATCH_SPLIT of the supply apart.
    """
    found = cycles(waves, vdd)
    if len(found) < 2:
        return None, None, ["the run ends before the 1 mV phase"]
    start, _, stop = found[1]
    time = waves["time"]

    falls = []
    for name in ("x", "y"):
        level = value_at(time, waves[name], start) - CLOCK_FALL * vdd
        falls += [moment for moment in crossings(time, waves[name], level, False) if start < moment <= stop][:1]
    if not falls:
        return None, None, [f"neither latch node fell {CLOCK_FALL * 100:g} percent of the supply"]
    clock_end = min(falls)

    notes = []
    split = np.abs(waves["x"] - waves["y"])
    apart = [moment for moment in crossings(time, split, LATCH_SPLIT * vdd, True) if clock_end < moment <= stop]
    # A reset that did not finish can leave x and y apart before the latch stage starts
    if value_at(time, split, clock_end) >= LATCH_SPLIT * vdd:
        apart = [clock_end]
        notes.append("x and y were already half a supply apart when the clock stage ended")
    if not apart:
        return clock_end - start, None, ["x and y never came half a supply apart"]
    taken = value_at(time, waves["y"], apart[0]) - value_at(time, waves["x"], apart[0])
    if taken * sign < 0:
        notes.append("the latch split the wrong way")
    return clock_end - start, apart[0] - clock_end, notes


def slower_side(delays, stages):
    """The side that sets delay_ps. Where neither side has a delay, the side whose latch split later."""
    present = {side: delay for side, delay in delays.items() if delay is not None}
    if len(present) == 2:
        return max(present, key=present.get)
    if len(present) == 1:
        return next(side for side in delays if side not in present)

    def split(side):
        clock, latch = stages[side]["clock"], stages[side]["latch"]
        return math.inf if clock is None or latch is None else clock + latch

    return max(delays, key=split)


def point_stages(folder, vdd, figures):
    """Stage times in ps of both sides and of the slower one, and the study's notes."""
    stages, notes = {}, []
    for side, sign in SIDES:
        try:
            waves = read_waves(folder / f"history_{side}", "history")
            clock, latch, found = stage_times(waves, vdd, sign)
        except BenchError as problem:
            raise StudyError(f"{folder}: {problem}") from None
        delay = figures[f"delay_{side}_ps"]
        clock = None if clock is None else float(clock) * 1e12
        latch = None if latch is None else float(latch) * 1e12
        chain = None if None in (delay, clock, latch) else delay - clock - latch
        stages[side] = {"clock": clock, "latch": latch, "chain": chain}
        notes += [f"{side}: {note}" for note in found]
    slower = slower_side({side: figures[f"delay_{side}_ps"] for side, _ in SIDES}, stages)
    return {"side": slower, **stages[slower], "by_side": stages}, notes


# signoff

def run_signoff(command, log):
    """One signoff call. Exit 1 is normal, because the study's points miss rows."""
    with open(log, "w") as handle:
        code = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    if code not in (0, 1):
        tail = "\n".join(Path(log).read_text().splitlines()[-5:])
        raise StudyError(f"{shlex.join(command)} exited with {code}, see {log}:\n{tail}")


def decision_command(attempt, corners, vdd, jobs, out):
    return ["signoff", "sim", CONFIG, "decision", "--schematic", "-D", f"attempt={attempt}",
            "--corner", ",".join(corners), "--at", f"vdd={vdd:g}", "-j", str(jobs), "--out", out]


def staircase_command(attempt, jobs, out):
    return ["signoff", "sim", CONFIG, "staircase", "--schematic", "-D", f"attempt={attempt}",
            "--corner", OFFSET_CORNER, "--samples", str(OFFSET_SAMPLES), "-j", str(jobs), "--out", out]


def point_folder(out, corner, vdd):
    return ROOT / out / "spec" / "decision" / f"{corner}_vdd_{vdd:g}"


def measure_point(out, corner, vdd, role):
    folder = point_folder(out, corner, vdd)
    if not folder.is_dir():
        raise StudyError(f"signoff left no run folder {folder.relative_to(ROOT)}")
    figures, notes = read_figures(folder / "post.log", FIGURES)
    stages, study_notes = point_stages(folder, vdd, figures)
    return {"corner": corner, "vdd": vdd, "role": role, "folder": str(folder.relative_to(ROOT)),
            "figures": figures, "notes": notes, "stages": stages, "study_notes": study_notes}


def measure_offset(out):
    """The staircase's trip point over the samples, with the seeds that signoff used."""
    folders = sorted((ROOT / out / "spec" / "staircase").glob(f"{OFFSET_CORNER}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if len(folders) != OFFSET_SAMPLES:
        raise StudyError(f"{out}: {len(folders)} staircase samples where {OFFSET_SAMPLES} were asked for")
    samples, notes, digests = [], [], set()
    for folder in folders:
        figures, found = read_figures(folder / "post.log", ("trip_mv",))
        try:
            seeds = SEED_LINE.findall((folder / "run.sp").read_text())
            digests.add(hashlib.sha256((folder / "staircase").read_bytes()).hexdigest())
        except OSError as error:
            raise StudyError(f"{folder}: {error}") from None
        if len(set(seeds)) != 1:
            raise StudyError(f"{folder / 'run.sp'}: {len(set(seeds))} different seed lines where one is expected")
        samples.append({"sample": int(folder.name.rsplit("_", 1)[1]), "seed": int(seeds[0]),
                        "trip_mv": figures["trip_mv"]})
        notes += [f"sample {samples[-1]['sample']}: {note}" for note in found]

    seeds = [sample["seed"] for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise StudyError(f"{out}: the staircase samples share seeds ({seeds})")
    # Equal waveforms would mean that the seed never reached the mismatch draw
    if len(digests) != len(samples):
        raise StudyError(f"{out}: only {len(digests)} different staircase waveforms in {len(samples)} samples")

    trips = [sample["trip_mv"] for sample in samples]
    offset = {"samples": len(samples), "seeds": seeds, "by_sample": samples, "notes": notes}
    if None in trips:
        offset.update(sigma_mv=None, mean_mv=None, min_mv=None, max_mv=None)
    else:
        offset.update(sigma_mv=statistics.stdev(trips), mean_mv=statistics.fmean(trips),
                      min_mv=min(trips), max_mv=max(trips))
    offset["signoff_sigma_mv"] = signoff_sigma(ROOT / out / "spec" / "values.csv")
    return offset


def signoff_sigma(path):
    """The sigma that signoff gave the staircase row, or None where it gave none."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == "staircase_sigma"]
    except OSError:
        return None
    try:
        return float(rows[0]["value"]) if rows else None
    except (KeyError, TypeError, ValueError):
        return None


# Report

def number(value):
    if value is None:
        return ""
    if isinstance(value, int) or abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def point_name(point):
    return f"{point['corner']} {point['vdd']:.2f} V"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


STAGE_TEXT = (
    "The clock, latch and chain columns are the study's own stage times in ps, not figures of the decision bench. "
    "They are taken from the bench's history files in the stretched 1 mV phase, on the side that sets delay_ps. "
    "The clock stage runs from the source's evaluate edge until the first latch node has fallen "
    f"{CLOCK_FALL * 100:g} percent of the supply below its level at the edge. The latch stage runs from there "
    "until x and y are half a supply apart, and the chain is the rest of that side's delay. "
    "Where neither side has a delay, the side whose latch split later is shown.")


def report(result):
    attempt = result["attempt"]
    lines = [f"Generated by studies/speed/run.py with `{result['command']}`. Edit the attempt, not this file.", "",
             f"# Speed study, attempt {attempt}", "",
             f"Structure: {result['topology']}, {result['source']}", "",
             f"The sizes file is `{result['sizes']}`. The figures come from the schematic netlist "
             f"`{result['netlist']}`.", "",
             "## Decision bench", ""]
    rows = []
    for point in result["points"]:
        figures, stages = point["figures"], point["stages"]
        rows.append([point_name(point)] + [number(figures[name]) for name in TABLE]
                    + [stages["side"]] + [number(stages[name]) for name in STAGES])
    lines += markdown_table(("point",) + TABLE + ("side",) + STAGES, rows)
    lines += ["", "An empty cell is a bench figure printed as nan or a stage that did not happen. Delay, tau and "
              "energy count at the first six points, and at ff_125 and sf_125 only the valid figures count.", "",
              STAGE_TEXT]

    lines += ["", "## Notes", ""]
    for point in result["points"]:
        for note in point["notes"]:
            lines.append(f"- {point_name(point)}, bench: {note}")
        for note in point["study_notes"]:
            lines.append(f"- {point_name(point)}, stage times: {note}")
    if lines[-1] == "":
        lines.append("The bench and the stage times left no notes.")

    offset = result["offset"]
    lines += ["", "## Offset staircase", "",
              f"The staircase ran {offset['samples']} mismatch samples at {OFFSET_CORNER}, 1.20 V, with seeds "
              f"{seed_ranges(offset['seeds'])}. The figures are taken over each sample's trip_mv from its "
              "post.log, and sigma is the sample standard deviation, with n - 1, as signoff takes it.", ""]
    lines += markdown_table(("sigma_mv", "mean_mv", "min_mv", "max_mv", "samples", "signoff's sigma_mv"),
                            [[number(offset[name]) for name in ("sigma_mv", "mean_mv", "min_mv", "max_mv")]
                             + [str(offset["samples"]), number(offset["signoff_sigma_mv"])]])
    if offset["notes"]:
        lines += [""] + [f"- {note}" for note in offset["notes"]]

    lines += ["", "## Commands", "", "Each command ran from the project's root.", "", "```"]
    lines += result["commands"] + ["```"]
    return "\n".join(lines) + "\n"


def seed_ranges(seeds):
    """1, 2, 3, 5 as "1 to 3 and 5"."""
    ranges, first = [], None
    for index, seed in enumerate(seeds):
        if first is None:
            first = seed
        if index + 1 == len(seeds) or seeds[index + 1] != seed + 1:
            ranges.append(str(seed) if seed == first else f"{first} to {seed}")
            first = None
    return ", ".join(ranges[:-1]) + " and " + ranges[-1] if len(ranges) > 1 else ranges[0]


# Summary

SUMMARY = ("delay_ps", "tau_ps", "energy_fj", "delay_ss_m40_ps", "delay_tt_27_ps") + VALID_FIGURES + ("sigma_mv",)


def summary_row(result):
    """Worst figures of one attempt. A figure missing at any point makes its worst missing too."""
    points = result["points"]
    speed = [point for point in points if point["role"] == "speed"]
    row = {name: worst(point["figures"][name] for point in speed) for name in ("delay_ps", "tau_ps", "energy_fj")}
    for corner, vdd in DELAY_POINTS:
        found = [point["figures"]["delay_ps"] for point in points if (point["corner"], point["vdd"]) == (corner, vdd)]
        row[f"delay_{corner}_ps"] = found[0] if found else None
    for name in VALID_FIGURES:
        row[name] = worst(point["figures"][name] for point in points)
    row["sigma_mv"] = result["offset"]["sigma_mv"]
    return row


def summary(folder=RESULTS):
    results = []
    for path in sorted(folder.glob("*.json")):
        try:
            results.append(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise StudyError(f"{path}: {error}") from None
    if not results:
        raise StudyError(f"no attempt results in {folder}")
    header = ("attempt", "worst delay_ps", "worst tau_ps", "worst energy_fj", "delay_ps ss_m40 1.14 V",
              "delay_ps tt_27 1.20 V", "worst valid_overlap_ps", "worst valid_stale_ps",
              "worst valid_metastable_ps", "offset sigma_mv")
    rows = []
    for result in results:
        row = summary_row(result)
        rows.append([result["attempt"]] + [number(row[name]) if row[name] is not None else "no value"
                                           for name in SUMMARY])
    lines = ["Generated by studies/speed/run.py with `python3 studies/speed/run.py --summary`. "
             "Edit the attempts, not this file.", "",
             "# Speed study, summary", "",
             "Each row is one attempt from its results file. Delay, tau and energy are the worst over the six "
             "speed points, and the valid figures the worst over all eight. A worst reads no value where some point "
             "has no value, which counts as worse than any number.", ""]
    lines += markdown_table(header, rows)
    (folder / "summary.md").write_text("\n".join(lines) + "\n")


# Attempt

def run_attempt(attempt, jobs, command):
    sizes = ATTEMPTS / f"{attempt}.json"
    if not sizes.is_file():
        raise StudyError(f"no attempt {sizes.relative_to(ROOT)}")
    try:
        data = json.loads(sizes.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"{sizes.relative_to(ROOT)}: {error}") from None
    if not PHASES.is_file():
        raise StudyError(f"no {PHASES.relative_to(ROOT)}, which the decks include; run make netlist once")
    # The decks take the phase from the project's netlist, so an attempt must evaluate on the same one
    phase = "high" if "evaluate_high=1" in PHASES.read_text() else "low"
    if data.get("evaluate") != phase:
        raise StudyError(f"{sizes.name} evaluates while clk is {data.get('evaluate')}, the decks' include "
                         f"{PHASES.relative_to(ROOT)} while it is {phase}")
    if not PYTHON.is_file():
        raise StudyError(f"no {PYTHON.relative_to(ROOT)}; run make venv")

    build = Path("build/speed") / attempt
    (ROOT / build).mkdir(parents=True, exist_ok=True)
    netlist = build / "sar_comparator.spice"
    commands = []

    # netlist
    write = [str(PYTHON.relative_to(ROOT)), "-m", "snelatch.netlist", str(sizes.relative_to(ROOT)), str(netlist)]
    commands.append(shlex.join(write))
    done = subprocess.run(write, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"{shlex.join(write)} exited with {done.returncode}: {done.stderr.strip()}")

    # decision bench
    points = []
    for vdd in sorted({vdd for _, vdd in SPEED_POINTS + HOT_POINTS}):
        corners = [corner for corner, level in SPEED_POINTS + HOT_POINTS if level == vdd]
        out = str(build / f"vdd_{vdd:g}")
        call = decision_command(attempt, corners, vdd, jobs, out)
        commands.append(shlex.join(call))
        run_signoff(call, ROOT / build / f"vdd_{vdd:g}.log")
        for corner in corners:
            role = "speed" if (corner, vdd) in SPEED_POINTS else "hot"
            points.append(measure_point(out, corner, vdd, role))
    order = SPEED_POINTS + HOT_POINTS
    points.sort(key=lambda point: order.index((point["corner"], point["vdd"])))

    # offset staircase
    out = str(build / "staircase")
    call = staircase_command(attempt, jobs, out)
    commands.append(shlex.join(call))
    run_signoff(call, ROOT / build / "staircase.log")
    offset = measure_offset(out)

    result = {"attempt": attempt, "command": command, "sizes": str(sizes.relative_to(ROOT)),
              "netlist": str(netlist), "source": data.get("source"), "topology": data.get("topology"),
              "points": points, "offset": offset, "commands": commands,
              "stage_times": "study figures from the history files, not decision bench figures"}
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / f"{attempt}.json").write_text(json.dumps(result, indent=1) + "\n")
    (RESULTS / f"{attempt}.md").write_text(report(result))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("attempt", nargs="?", help="name of a sizes file in studies/speed/attempts/")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"signoff's cores, at most {MOST_JOBS}")
    parser.add_argument("--summary", action="store_true", help="write results/summary.md from the results files")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must be 1 to {MOST_JOBS}")
    if args.summary == bool(args.attempt):
        parser.error("give an attempt or --summary")
    try:
        if args.summary:
            summary()
        else:
            run_attempt(args.attempt, args.jobs, shlex.join(["python3", "studies/speed/run.py", *argv]))
    except (StudyError, BenchError) as problem:
        sys.exit(f"speed: {problem}")


if __name__ == "__main__":
    main()
