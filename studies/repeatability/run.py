"""Run the decision bench three times at each of two points on the schematic, and compare the runs."""
import argparse
import dataclasses
import hashlib
import itertools
import math
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from decision import BenchError, read_figures  # noqa: E402

CONFIG = "studies/repeatability/repeat.toml"
DECK = "benches/decision.sp"
POST = "benches/decision.py"
NETLIST = "build/netlist/sar_comparator.spice"
PHASES = "build/netlist/sar_comparator.phases.spice"
BUILD = "build/repeatability"
REVERSED = f"{BUILD}/decision_reversed.sp"
RESULTS = STUDY / "results.md"
WATCHED = (DECK, POST, NETLIST, PHASES)

POINTS = (("tt_27", 1.2), ("ss_m40", 1.14))
RUNS = (("first", DECK), ("second", DECK), ("reversed", REVERSED))

TRIP = "trip_mv"
TAUS = ("tau_plus_ps", "tau_minus_ps", "tau_ps")
FIGURES = (TRIP,) + TAUS
TRIP_LIMIT_MV = 1e-3
TAU_LIMIT = 0.02

DEFAULT_JOBS = 2
MOST_JOBS = 3

STEP_LINE = re.compile(r"(\s*foreach\s+step\s+)(\S.*?)(\s*)")


class StudyError(RuntimeError):
    pass


# Deck rewrite

def step_lines(text):
    """Index and match of each 'foreach step' line of a deck."""
    lines = text.splitlines(keepends=True)
    return [(index, match) for index, line in enumerate(lines) if (match := STEP_LINE.fullmatch(line))]


def reverse_steps(text):
    """The deck with the values of its one 'foreach step' line in the opposite order, and nothing else changed."""
    found = step_lines(text)
    if len(found) != 1:
        raise StudyError(f"the deck has {len(found)} 'foreach step' lines where exactly one is expected")
    index, match = found[0]
    steps = match[2].split()
    if len(steps) < 2:
        raise StudyError("the deck's 'foreach step' line has a single step, so there is no order to reverse")
    lines = text.splitlines(keepends=True)
    lines[index] = match[1] + " ".join(reversed(steps)) + match[3]
    return "".join(lines)


def deck_steps(path):
    """The values of the one 'foreach step' line of a deck, in their order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    found = step_lines(text)
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} 'foreach step' lines where exactly one is expected")
    return found[0][1][2].split()


# Comparison

@dataclasses.dataclass
class Spread:
    figure: str
    limit: float
    spread: float | None = None
    pair: tuple = ()
    missing: tuple = ()

    @property
    def met(self):
        return not self.missing and self.spread is not None and self.spread <= self.limit


def difference(figure, first, second):
    """Trip points differ in mV, taus relative to the smaller of the two."""
    if figure == TRIP:
        return abs(first - second)
    smaller = min(first, second)
    return abs(first - second) / smaller if smaller > 0 else math.inf


def compare(runs):
    """The spread of each figure over the runs of one point, from {run: {figure: value, None for nan}}."""
    spreads = []
    for figure in FIGURES:
        limit = TRIP_LIMIT_MV if figure == TRIP else TAU_LIMIT
        values = {run: figures[figure] for run, figures in runs.items()}
        missing = tuple(run for run, value in values.items() if value is None)
        if missing:
            spreads.append(Spread(figure, limit, missing=missing))
            continue
        worst = Spread(figure, limit)
        for (first, one), (second, other) in itertools.combinations(values.items(), 2):
            found = difference(figure, one, other)
            if worst.spread is None or found > worst.spread:
                worst.spread, worst.pair = found, (first, second)
        spreads.append(worst)
    return spreads


# Runs

def run_name(corner, run):
    return f"{corner}-{run}"


def run_folder(corner, vdd, run):
    name = f"repeatability-{run_name(corner, run)}"
    return ROOT / "build/signoff" / f"{name}.sim.decision" / "spec" / "decision" / f"{corner}_vdd_{vdd:g}"


def sim_command(corner, vdd, run, deck):
    return ["signoff", "sim", CONFIG, "decision", "--schematic", "-D", f"deck={deck}",
            "-D", f"run={run_name(corner, run)}", "--corner", corner, "--at", f"vdd={vdd:g}", "-j", "1"]


def run_signoff(command, log):
    """One signoff call. Exit 1 only says that a specification row missed at the point, so it counts as run."""
    with open(log, "w") as handle:
        code = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    if code not in (0, 1):
        tail = "\n".join(Path(log).read_text().splitlines()[-5:])
        raise StudyError(f"{shlex.join(command)} exited with {code}, see {log.relative_to(ROOT)}:\n{tail}")


def read_run(folder):
    """Figures and notes of one run's post.log. A missing log or a line that is not a figure stops the study."""
    try:
        return read_figures(Path(folder) / "post.log", FIGURES)
    except BenchError as problem:
        raise StudyError(str(problem)) from None


def digest(path):
    try:
        return hashlib.sha256((ROOT / path).read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout


def run_study(jobs):
    for path in (DECK, POST, NETLIST, PHASES):
        if not (ROOT / path).is_file():
            raise StudyError(f"no {path}; make netlist builds the netlists")
    commit = git("rev-parse", "HEAD").strip()
    own = [str(Path(__file__).resolve().relative_to(ROOT)), CONFIG]
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--untracked-files=all", "--", DECK, POST,
                                                *own).splitlines())
    before = {path: digest(path) for path in WATCHED}

    # reversed deck
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    original = (ROOT / DECK).read_text()
    (ROOT / REVERSED).write_text(reverse_steps(original))
    orders = {DECK: deck_steps(ROOT / DECK), REVERSED: deck_steps(ROOT / REVERSED)}

    # six runs
    calls = [(corner, vdd, run, deck, sim_command(corner, vdd, run, deck))
             for corner, vdd in POINTS for run, deck in RUNS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        waiting = [pool.submit(run_signoff, command, ROOT / BUILD / f"{run_name(corner, run)}.log")
                   for corner, _, run, _, command in calls]
        problems = []
        for future in waiting:
            try:
                future.result()
            except StudyError as problem:
                problems.append(str(problem))
    if problems:
        raise StudyError("\n".join(problems))

    # A netlist rebuilt or a bench edited while the runs go would mix two versions in one comparison
    after = {path: digest(path) for path in WATCHED}
    if moved := [path for path in WATCHED if before[path] != after[path]]:
        raise StudyError(f"{', '.join(moved)} changed while the study ran; run it again")

    # figures
    points = []
    for corner, vdd in POINTS:
        runs, notes = {}, []
        for point_corner, point_vdd, run, deck, _ in calls:
            if (point_corner, point_vdd) != (corner, vdd):
                continue
            folder = run_folder(corner, vdd, run)
            if deck_steps(folder / "run.sp") != orders[deck]:
                raise StudyError(f"{folder.relative_to(ROOT)}/run.sp does not step in the order of {deck}")
            runs[run], found = read_run(folder)
            notes += [f"{run}: {note}" for note in found]
        points.append({"corner": corner, "vdd": vdd, "runs": runs, "notes": notes, "spreads": compare(runs)})

    return {"commit": commit, "changed": changed, "digests": before, "orders": orders,
            "commands": [shlex.join(command) for *_, command in calls], "points": points}


# Report

def listing(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def value(number):
    return "nan" if number is None else f"{number:.6g}"


def spread_text(spread):
    if spread.missing:
        return "nan in " + listing(spread.missing)
    if spread.figure == TRIP:
        return f"{spread.spread * 1e3:.3g} uV"
    return f"{spread.spread * 100:.3g} %"


def limit_text(spread):
    return f"{spread.limit * 1e3:g} uV" if spread.figure == TRIP else f"{spread.limit * 100:g} %"


def point_text(point):
    return f"{point['corner']} {point['vdd']:.2f} V"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def report(result, command):
    orders = result["orders"]
    lines = [f"Generated by studies/repeatability/run.py from commit {result['commit']} with `{command}`. "
             "Run the script again rather than editing this file.", ""]
    if result["changed"]:
        lines += [f"The work tree differed from that commit in {listing(result['changed'])}. "
                  "The runs used the work tree's files, whose sha256 digests begin as listed below.", ""]
    lines += ["# Repeatability of the decision bench", "",
              "Each point ran three times on the schematic netlist. The first and second runs used "
              f"`{DECK}` with `foreach step {' '.join(orders[DECK])}`, and the reversed run used "
              f"`{REVERSED}` with `foreach step {' '.join(orders[REVERSED])}` and no other change. "
              f"The trip points must agree within {TRIP_LIMIT_MV * 1e3:g} uV and each tau within "
              f"{TAU_LIMIT * 100:g} percent of the smaller of two runs.", "",
              "## Figures", ""]
    rows = [[point_text(point), run] + [value(point["runs"][run][name]) for name in FIGURES]
            for point in result["points"] for run in point["runs"]]
    lines += table(("point", "run") + FIGURES, rows)

    lines += ["", "## Spread", "",
              "The spread is the largest difference between any two runs of a point, and the pair is the two runs "
              "that hold it. A figure that is nan in any run is missed.", ""]
    rows = [[point_text(point), spread.figure, spread_text(spread), " and ".join(spread.pair), limit_text(spread),
             "met" if spread.met else "missed"]
            for point in result["points"] for spread in point["spreads"]]
    lines += table(("point", "figure", "spread", "pair", "limit", "result"), rows)

    misses = [(point, spread) for point in result["points"] for spread in point["spreads"] if not spread.met]
    lines += ["", "## Misses", ""]
    if misses:
        for point, spread in misses:
            figures = ", ".join(f"{run} {value(runs[spread.figure])}" for run, runs in point["runs"].items())
            lines.append(f"- {point_text(point)}, {spread.figure}: {spread_text(spread)} against "
                         f"{limit_text(spread)} ({figures})")
    else:
        lines.append("Every spread is within its limit.")

    lines += ["", "## Bench notes", ""]
    notes = [f"- {point_text(point)}, {note}" for point in result["points"] for note in point["notes"]]
    lines += notes or ["The post script printed no notes."]

    lines += ["", "## Files", ""]
    lines += table(("file", "sha256"), [[f"`{path}`", code] for path, code in result["digests"].items()])

    lines += ["", "## Commands", "",
              f"Each command ran from the project's root after the reversed deck was written to `{REVERSED}`. "
              f"The run folders are `build/signoff/repeatability-POINT-RUN.sim.decision/`.", "", "```"]
    lines += result["commands"] + ["```"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS,
                        help=f"signoff runs at once, {DEFAULT_JOBS} by default and at most {MOST_JOBS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must be 1 to {MOST_JOBS}")
    command = shlex.join(["python3", "studies/repeatability/run.py", *argv])
    try:
        result = run_study(args.jobs)
    except StudyError as problem:
        sys.exit(f"repeatability: {problem}")
    RESULTS.write_text(report(result, command))
    missed = sum(not spread.met for point in result["points"] for spread in point["spreads"])
    print(f"{RESULTS.relative_to(ROOT)}: {missed} of {sum(len(point['spreads']) for point in result['points'])} "
          "spreads missed")


if __name__ == "__main__":
    main()
