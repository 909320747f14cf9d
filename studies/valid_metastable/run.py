"""Valid flag of sar_comparator with the latch held metastable, filtered claims against plain inverters."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
DECK = "valid_metastable.spice"
PLAIN_CLAIMS = "plain_claims.spice"
WAVEFORMS = "waveforms.txt"
VERSIONS = ("filtered", "plain")

# Waveform columns as ngspice's wrdata names them
CLOCK = "v(clk)"
NODE_X = "v(xcomparator.x)"
NODE_Y = "v(xcomparator.y)"
CLAIM_P = "v(xcomparator.claimp)"
CLAIM_N = "v(xcomparator.claimn)"
OUTP = "v(outp)"
OUTN = "v(outn)"
VALID = "v(valid)"
COLUMNS = ("time", CLOCK, NODE_X, NODE_Y, CLAIM_P, CLAIM_N, OUTP, OUTN, VALID)

SUPPLY = 1.2
UNDECIDED_SPLIT = 0.1
PLAIN_MODELS = {"claim_n": "nfet_01v8", "claim_p": "pfet_01v8_lvt"}
TIMEOUT_S = 600
PARALLEL = 2
PHASE_S = 781.25e-12
FIGURES = ("decision", "undecided_for_ps", "claim_peak_undecided_v", "valid_peak_v", "valid_peak_undecided_v",
           "valid_undecided_ps", "valid_stale_ps", "valid_outputs_equal_ps")
NETLIST_SOURCES = ("sizes", "snelatch/netlist.py", "snelatch/sizes.py", "snelatch/generators")


class StudyError(RuntimeError):
    pass


# Waveforms

def read_waveforms(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: {error}") from error
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise StudyError(f"{path}: empty waveform file")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise StudyError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise StudyError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise StudyError(f"{path}:{number}: {error}") from error
        if any(value != value or value in (float("inf"), float("-inf")) for value in values):
            raise StudyError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise StudyError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise StudyError(f"{path}: time does not increase")
    return columns


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, interpolated linearly."""
    found = []
    for index in range(len(time) - 1):
        before, after = values[index] - level, values[index + 1] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            fraction = before / (before - after)
            found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def evaluate_phase(waveforms, supply, number):
    """Start and end of evaluate phase number (1 is the first), from the clock pin."""
    time, clock = waveforms["time"], waveforms[CLOCK]
    starts = crossings(time, clock, supply / 2, rising=True)
    if len(starts) < number:
        raise StudyError(f"the clock has {len(starts)} evaluate phases, phase {number} asked for")
    start = starts[number - 1]
    ends = [end for end in crossings(time, clock, supply / 2, rising=False) if end > start]
    if not ends:
        raise StudyError(f"evaluate phase {number} does not end within the waveforms")
    return start, ends[0]


def sample_at(waveforms, moment):
    """Every column at the last sample at or before moment."""
    time = waveforms["time"]
    earlier = [index for index, value in enumerate(time) if value <= moment]
    if not earlier:
        raise StudyError(f"no sample at or before {moment:.4g} s")
    return {name: values[earlier[-1]] for name, values in waveforms.items()}


def decision(node_x, node_y, split=UNDECIDED_SPLIT):
    """P when x is lower by split or more, N when y is, None while undecided."""
    if node_y - node_x >= split:
        return "P"
    if node_x - node_y >= split:
        return "N"
    return None


def outputs_show(outp, outn, supply):
    if outp > supply / 2 > outn:
        return "P"
    if outn > supply / 2 > outp:
        return "N"
    return None


def measure(waveforms, supply, window, split=UNDECIDED_SPLIT):
    """Valid against the latch nodes and the outputs over one window.

    valid_undecided_ps is the time with valid above half supply while |x - y| is
    below split, and valid_peak_undecided_v and claim_peak_undecided_v the peaks of
    valid and of the higher claim over the undecided time. valid_stale_ps is the
    time with valid above half supply while the outputs do not show the decision
    that the latch holds at the end of the window, and None when the window ends
    undecided. valid_outputs_equal_ps is the time with valid above half supply
    while both outputs sit on the same side of it. Each sample stands for the interval up to the
    next one, so the waveforms should be on a fine uniform step (the deck
    linearizes to 1 ps).
    """
    start, end = window
    time = waveforms["time"]
    node_x, node_y, valid = waveforms[NODE_X], waveforms[NODE_Y], waveforms[VALID]
    outp, outn = waveforms[OUTP], waveforms[OUTN]
    inside = [index for index in range(len(time) - 1) if start <= time[index] < end]
    if not inside:
        raise StudyError(f"no samples between {start:.4g} s and {end:.4g} s")
    last = inside[-1]
    final = decision(node_x[last], node_y[last], split)

    claim_p, claim_n = waveforms[CLAIM_P], waveforms[CLAIM_N]
    undecided = stale = equal = 0.0
    undecided_until = None
    claims, valids = [], []
    for index in inside:
        step = min(time[index + 1], end) - time[index]
        high = valid[index] > supply / 2
        if decision(node_x[index], node_y[index], split) is None:
            undecided_until = time[index] + step
            claims.append(max(claim_p[index], claim_n[index]))
            valids.append(valid[index])
            if high:
                undecided += step
        if high and outputs_show(outp[index], outn[index], supply) != final:
            stale += step
        if high and (outp[index] > supply / 2) == (outn[index] > supply / 2):
            equal += step
    return {
        "decision": final,
        "valid_peak_v": max(valid[index] for index in inside),
        "valid_undecided_ps": undecided * 1e12,
        "valid_peak_undecided_v": max(valids) if valids else None,
        "valid_stale_ps": None if final is None else stale * 1e12,
        "valid_outputs_equal_ps": equal * 1e12,
        "undecided_for_ps": 0.0 if undecided_until is None else (undecided_until - start) * 1e12,
        "claim_peak_undecided_v": max(claims) if claims else None,
    }


# Run folders

def claim_parameters(devices):
    lines = []
    for role, model in PLAIN_MODELS.items():
        entry = devices[role]
        if entry["model"] != model:
            raise StudyError(f"{role} is {entry['model']} in the sizes file, {PLAIN_CLAIMS} is written for {model}")
        fingers = int(entry["nf"])
        lines.append(f".param {role}_w={float(entry['w']) / fingers:.6g} {role}_l={float(entry['l']):.6g} "
                     f"{role}_m={fingers}")
    return "\n".join(lines) + "\n"


def without_claims(netlist):
    """The netlist text with the sar_comparator_claims subcircuit cut out."""
    pattern = re.compile(r"^\.SUBCKT sar_comparator_claims\b.*?^\.ENDS[^\n]*\n",
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
    text, count = pattern.subn("", netlist)
    if count != 1:
        raise StudyError(f"netlist holds {count} sar_comparator_claims subcircuits, one expected")
    return text


def prepare(folder, netlist, devices, version, timing, second_v):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise StudyError(f"no model library at {library}")

    (folder / "models.spice").write_text(f".lib {library} tt\n")
    reset_ps, evaluate_ps = timing
    (folder / "settings.spice").write_text(
        f".param reset={reset_ps:.17g}p evaluate={evaluate_ps:.17g}p second={second_v:.17g}\n")
    if version == "plain":
        shutil.copy(STUDY / PLAIN_CLAIMS, folder / PLAIN_CLAIMS)
        netlist = without_claims(netlist) + claim_parameters(devices) + f".include {PLAIN_CLAIMS}\n"
    (folder / "comparator.spice").write_text(netlist)
    shutil.copy(STUDY / DECK, folder / DECK)


def simulate(folders):
    """One ngspice process per folder, at most PARALLEL at once."""
    failed = []
    for first in range(0, len(folders), PARALLEL):
        runs = {}
        for folder in folders[first:first + PARALLEL]:
            with open(folder / "ngspice.log", "w") as log:
                runs[folder] = subprocess.Popen(["ngspice", "-b", DECK], cwd=folder,
                                                stdout=log, stderr=subprocess.STDOUT)
        for folder, process in runs.items():
            try:
                code = process.wait(timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                code = "time-out"
            if code != 0:
                failed.append(f"{folder} ({code})")
    if failed:
        raise StudyError(f"ngspice failed in {', '.join(failed)}, see ngspice.log there")


def result(folder):
    """Second evaluate phase, whole and, when stretched, its first 781.25 ps.

    A run whose outputs do not hold P when the phase starts is refused.
    """
    waveforms = read_waveforms(folder / WAVEFORMS)
    window = evaluate_phase(waveforms, SUPPLY, 2)
    state = sample_at(waveforms, window[0])
    if outputs_show(state[OUTP], state[OUTN], SUPPLY) != "P":
        raise StudyError(f"{folder}: outputs are {state[OUTP]:.3f} V and {state[OUTN]:.3f} V when the phase starts, "
                         "not a P decision")
    start = dict(x_start_v=state[NODE_X], y_start_v=state[NODE_Y], valid_start_v=state[VALID])
    whole = measure(waveforms, SUPPLY, window) | start
    if window[1] - window[0] < PHASE_S + 1e-12:
        return whole, None
    return whole, measure(waveforms, SUPPLY, (window[0], window[0] + PHASE_S)) | start


# Runs

def run_once(folder, netlist, devices, timing, second_v):
    folders = []
    for version in VERSIONS:
        prepare(folder / version, netlist, devices, version, timing, second_v)
        folders.append(folder / version)
    simulate(folders)
    return [(version, second_v, *result(folder / version)) for version in VERSIONS]


def search(folder, netlist, devices, timing, bound_v, rounds):
    """Bisect the input of each version towards its trip point, both versions at once.

    The last run on each side is kept, in VERSION_P and VERSION_N, and a run that
    stays undecided through the whole phase ends the search for its version.
    """
    bracket = {version: [-bound_v, bound_v] for version in VERSIONS}
    kept = {}
    for turn in range(rounds + 1):
        trials = {}
        for version in VERSIONS:
            if any(key[0] == version and key[1] is None for key in kept):
                continue
            low, high = bracket[version]
            points = [low, high] if turn == 0 else [(low + high) / 2]
            for index, second_v in enumerate(points):
                trial = folder / f"{version}_trial{index}"
                prepare(trial, netlist, devices, version, timing, second_v)
                trials[trial] = (version, second_v)
        if not trials:
            break
        simulate(list(trials))
        for trial, (version, second_v) in trials.items():
            figures = result(trial)
            side = figures[0]["decision"]
            kept[(version, side)] = (second_v, figures)
            target = folder / f"{version}_{side or 'undecided'}"
            if target.exists():
                shutil.rmtree(target)
            trial.rename(target)
            if turn == 0:
                continue
            if side == "N":
                bracket[version][0] = second_v
            elif side == "P":
                bracket[version][1] = second_v
        if turn == 0:
            for version in VERSIONS:
                if not ((version, "N") in kept and (version, "P") in kept):
                    raise StudyError(f"{version}: -{bound_v:g} V and +{bound_v:g} V do not decide N and P")
    return [(version, second_v, *figures) for (version, _), (second_v, figures) in sorted(
        kept.items(), key=lambda item: (VERSIONS.index(item[0][0]), str(item[0][1])))]


def revision():
    """Commit of the work tree, and the files behind the netlist that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *NETLIST_SOURCES], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "not a git work tree"
    changed = [line[3:] for line in changed if line.strip()]
    return f"{commit}, " + (f"with changes to {', '.join(changed)}" if changed else "netlist sources as committed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", type=Path, default=ROOT / "sizes/sar_comparator.json")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/studies/valid_metastable")
    parser.add_argument("--reset-ps", type=float, default=781.25, help="reset phase before the measured phase")
    parser.add_argument("--evaluate-ps", type=float, default=781.25, help="length of the measured evaluate phase")
    parser.add_argument("--input", type=float, default=0.0, help="differential input of the measured phase, V")
    parser.add_argument("--search", type=int, metavar="ROUNDS",
                        help="bisect the input from -1 mV and +1 mV towards each version's trip point instead")
    args = parser.parse_args(argv)

    sizes = args.sizes.resolve()
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for version in VERSIONS:
        for suffix in ("", "_P", "_N", "_undecided", "_trial0", "_trial1"):
            if (folder / f"{version}{suffix}").is_dir():
                shutil.rmtree(folder / f"{version}{suffix}")
    data = json.loads(sizes.read_text())
    devices = data["devices"]
    netlist_path = folder / "sar_comparator.spice"
    written_from = revision()
    subprocess.run([sys.executable, "-m", "snelatch.netlist", str(sizes), str(netlist_path)], cwd=ROOT, check=True)
    netlist = netlist_path.read_text()

    timing = (args.reset_ps, args.evaluate_ps)
    if args.search is None:
        rows = run_once(folder, netlist, devices, timing, args.input)
    else:
        rows = search(folder, netlist, devices, timing, 1e-3, args.search)

    pair = devices["input"]
    report = [
        f"sizes: {sizes.relative_to(ROOT) if sizes.is_relative_to(ROOT) else sizes}",
        f"source: {data.get('source')}",
        f"commit: {written_from}",
        f"input pair: {pair['model']} w {pair['w']} l {pair['l']} nf {pair['nf']}",
        f"reset before the measured phase {args.reset_ps:g} ps, measured phase {args.evaluate_ps:g} ps",
    ]
    for version, second_v, whole, first in rows:
        report.append("")
        report.append(f"{version}, input {second_v:.12g} V, x {whole['x_start_v']:.3f} V, y {whole['y_start_v']:.3f} V "
                      f"and valid {whole['valid_start_v']:.3f} V when the phase starts")
        for window, figures in (("whole phase", whole), ("first 781 ps", first)):
            if figures is None:
                continue
            report.append(f"  {window}:")
            for name in FIGURES:
                value = figures[name]
                if value is None or isinstance(value, str):
                    value = value or "-"
                else:
                    value = f"{value:.3f}" if name.endswith("_v") else f"{value:.0f}"
                report.append(f"    {name} = {value}")
    (folder / "results.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))


if __name__ == "__main__":
    try:
        main()
    except (StudyError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        sys.exit(f"valid_metastable: {error}")
