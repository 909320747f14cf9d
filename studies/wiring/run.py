"""Wiring capacitance of each net from Magic's extraction, against the estimate and the latch's devices."""
import argparse
import importlib.util
import math
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from snelatch.layout import LayoutError, estimate  # noqa: E402
from snelatch.spice import netlist  # noqa: E402
from snelatch.spice.netlist import NetlistError  # noqa: E402

spec = importlib.util.spec_from_file_location("second_check", ROOT / "studies/second_check/check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

SCHEMATIC = "build/netlist/sar_comparator.spice"
RESULTS = "results.md"
POINTS_FOLDER = "operating_points"
COMMAND = "python3 studies/wiring/run.py"
SUPPLIES = ("vdd", "vss")
LATCH_NODES = ("x", "y", "latch.p", "latch.q")
POINT = "metastable"
PIECE = "__"
NGSPICE_LIMIT = 600
FEMTO = 1e15


class StudyError(RuntimeError):
    pass


@dataclass
class Wiring:
    capacitance: float = 0.0
    resistors: int = 0
    capacitors: int = 0


# Extracted netlist

def net_of(node):
    net = node.split(PIECE, 1)[0]
    if not net:
        raise StudyError(f"node {node!r} has no net name before {PIECE}")
    return net


def elements(path):
    """[(kind, (net, net), value)] of every resistor and capacitor of an extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the extracted netlist {path}: {error.strerror}") from None
    found = []
    subcircuit = False
    try:
        lines = netlist.records(text)
    except NetlistError as error:
        raise StudyError(f"{path}: {error}") from None
    for number, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            subcircuit = True
        kind = words[0][0].upper()
        if kind not in "CR":
            continue
        where = f"{path}:{number}"
        if len(words) != 4:
            raise StudyError(f"{where}: {line[:60]!r} is not 'name node node value'")
        try:
            value = float(words[3])
        except ValueError:
            raise StudyError(f"{where}: {words[3]!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: {words[3]!r} is not finite")
        found.append((kind, (net_of(words[1]), net_of(words[2])), value))
    if not subcircuit:
        raise StudyError(f"{path}: no .subckt, so this is not an extracted netlist")
    return found


def renamer(instances, nets):
    """A function from an extracted net to the schematic's flattened net, given the top cell's instance names.

    Magic writes a net below an instance as the instance name, an underscore and the net, so xlatch_q is
    latch.q. The top cell's own nets start with x too (x, xb, xbb), which is why only the known instance
    names are taken off."""
    prefixes = [(f"{name}_", f"{name[1:] if name[0] in 'xX' else name}.") for name in instances]

    def rename(extracted):
        net = extracted
        for prefix, flat in prefixes:
            if extracted.startswith(prefix):
                net = flat + extracted[len(prefix):]
                break
        if net not in nets:
            raise StudyError(f"the extracted net {extracted} is no net of the schematic")
        return net

    return rename


def wiring(found, rename):
    """{net: Wiring}, each element counted once on each net it touches."""
    nets = defaultdict(Wiring)
    for kind, ends, value in found:
        for net in {rename(end) for end in ends}:
            if kind == "C":
                nets[net].capacitance += value * FEMTO
                nets[net].capacitors += 1
            else:
                nets[net].resistors += 1
    return dict(nets)


def totals(found):
    return {"resistors": sum(kind == "R" for kind, _, _ in found),
            "capacitors": sum(kind == "C" for kind, _, _ in found)}


# Schematic

def schematic(path):
    """(top cell's instance names, flattened nets, the circuit) of the schematic netlist."""
    path = Path(path)
    try:
        cells = netlist.parse(path.read_text())
        top = netlist.top_cell(cells)
        circuit = netlist.flatten(cells, top)
    except OSError as error:
        raise StudyError(f"cannot read the schematic netlist {path}: {error.strerror}") from None
    except NetlistError as error:
        raise StudyError(f"{path}: {error}") from None
    nets = {net for device in circuit.transistors
            for net in (device.drain, device.gate, device.source, device.body)}
    return [instance.name for instance in cells[top].instances], nets, circuit


def estimated(circuit):
    try:
        return estimate.capacitance(estimate.drawn(circuit), estimate.coefficients())
    except (LayoutError, NetlistError) as error:
        raise StudyError(f"estimate: {error}") from None


# Devices

def device_capacitance(path, folder, instances):
    """{net: F} of each latch node at the metastable point, from the operating points of second_check."""
    text = Path(path).read_text()
    try:
        cells = check.subcircuits(text)
        devices = check.transistors(cells)
        check.check_netlist(devices)
        check.prepare(folder, cells)

        # prepare copies check.py's default schematic, so the one asked for is written over it. Only the
        # operating point deck runs here, because check.simulate would also run the sequence deck
        (folder / "comparator.spice").write_text(text)
        log = folder / f"{check.OPERATING_POINTS}.log"
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", check.OPERATING_POINTS], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_LIMIT).returncode
        if status != 0:
            raise StudyError(f"ngspice failed on {check.OPERATING_POINTS}, see {log}")
        points = check.read_points(log.read_text())
        check.check_points(points, devices)
    except check.CheckError as error:
        raise StudyError(f"device capacitance: {error}") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice ran over {NGSPICE_LIMIT} s on {check.OPERATING_POINTS} in {folder}") from None
    except FileNotFoundError as error:
        raise StudyError(f"device capacitance: {error.strerror}: {error.filename}") from None

    matrix = check.capacitance_matrix(devices, points[POINT]["devices"])
    names = {(name[1:] if name[0] in "xX" else name): name for name in instances}
    found = {}
    for net in LATCH_NODES:
        block, dot, rest = net.partition(".")
        key = f"{names[block]}.{rest}" if dot else net
        if (key, key) not in matrix:
            raise StudyError(f"device capacitance: no device has a terminal on {key}")
        found[net] = matrix[key, key]
    return found


# Report

def ratio(one, other, what):
    if other <= 0:
        raise StudyError(f"{what} is {other:.3g}, so no ratio can be taken")
    return one / other


def signal_rows(estimates, extracted, nets):
    """(net, estimate fF, extracted fF, ratio, resistors) of every signal net, each net in both."""
    signal = sorted((set(nets) | set(estimates)) - set(SUPPLIES))
    unestimated = [net for net in signal if net not in estimates]
    unextracted = [net for net in signal if net not in extracted]
    if unestimated:
        raise StudyError(f"the estimate has no {', '.join(unestimated)}")
    if unextracted:
        raise StudyError(f"the extracted netlist has no wiring on {', '.join(unextracted)}")
    return [(net, estimates[net], extracted[net].capacitance,
             ratio(estimates[net], extracted[net].capacitance, f"the extracted capacitance of {net}"),
             extracted[net].resistors) for net in signal]


def latch_rows(devices, extracted):
    """(node, device fF, wiring fF, ratio) of each latch node."""
    rows = []
    for net in LATCH_NODES:
        if net not in extracted:
            raise StudyError(f"the extracted netlist has no wiring on {net}")
        device = devices[net] * FEMTO
        wire = extracted[net].capacitance
        rows.append((net, device, wire, ratio(wire, device, f"the device capacitance of {net}")))
    return rows


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(source, schematic_path, signals, latch, counts):
    lines = [f"Generated by `{COMMAND}` from the extracted netlist `{source}` and the schematic "
             f"`{schematic_path}`. Run the script again rather than editing this file.",
             "",
             "# Wiring capacitance of sar_comparator",
             "",
             "A net's extracted wiring capacitance is the sum of every capacitor with a node on the net, so a "
             "coupling capacitor counts on both of its nets. The estimate is the layout estimate's figure for "
             "the same net, drawn from the shape table without Magic.",
             "",
             "## Signal nets",
             "",
             "| net | estimate (fF) | extracted (fF) | estimate / extracted | resistors |",
             "|---|---|---|---|---|"]
    lines += [f"| {net} | {guess:.2f} | {wire:.2f} | {share:.2f} | {resistors} |"
              for net, guess, wire, share, resistors in signals]
    lines += ["",
              "## Latch nodes",
              "",
              "The device capacitance is the node's diagonal entry in the capacitance matrix of all devices at the "
              "latch's metastable point, at tt, 27 C and 1.20 V on the schematic.",
              "",
              "| node | devices (fF) | extracted wiring (fF) | wiring / devices |",
              "|---|---|---|---|"]
    lines += [f"| {net} | {device:.2f} | {wire:.2f} | {share:.2f} |" for net, device, wire, share in latch]
    lines += ["",
              "## Extracted netlist",
              "",
              "| element | count |",
              "|---|---|",
              f"| resistors | {counts['resistors']} |",
              f"| capacitors | {counts['capacitors']} |"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("extracted", type=Path, help="netlist extracted by Magic with parasitics rc")
    parser.add_argument("output", type=Path, help="folder for results.md and the operating point run")
    parser.add_argument("--schematic", type=Path, default=ROOT / SCHEMATIC,
                        help=f"hierarchical schematic netlist, default {SCHEMATIC}")
    args = parser.parse_args(argv)
    try:
        instances, nets, circuit = schematic(args.schematic)
        found = elements(args.extracted)
        extracted = wiring(found, renamer(instances, nets))
        signals = signal_rows(estimated(circuit), extracted, nets)
        output = args.output.resolve()
        devices = device_capacitance(args.schematic, output / POINTS_FOLDER, instances)
        text = report(args.extracted, shown(args.schematic), signals, latch_rows(devices, extracted), totals(found))
    except (StudyError, OSError) as error:
        sys.exit(f"wiring study: {error}")
    (output / RESULTS).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
