"""Second computation of the decision bench's tau and energy, from operating points of the schematic."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from decision import BenchError, crossings, integral, read_columns, read_figures  # noqa: E402

NETLIST = ROOT / "build/netlist/sar_comparator.spice"
OPERATING_POINTS = "operating_points.sp"
SEQUENCE = "sequence.sp"
WAVEFORMS = "sequence.txt"
RESULTS = "results.txt"
TOP = "sar_comparator"
BENCH_FIGURES = ("tau_ps", "energy_fj", "clock_energy_fj")

SUPPLY = 1.2
LOAD = 10e-15
ONE_MILLIVOLT = 1e-3
EDGE = 20e-12
CLOCK_RESISTOR = 500.0
REPLAY_TOLERANCE = 0.01
TIE_LIMIT = 1e-9
HOLD_TOLERANCE = 0.05

BLOCKS = ("xlatch", "xbuffers", "xoutputs", "xflag")
CROSS_N = "xlatch.xcross_np"
CROSS_P = "xlatch.xcross_pp"
PAIR = ("xlatch.xinput_p", "xlatch.xinput_n")
CLOCK_PIN = "clk"
LATCH = ("x", "y")
COMMON = "xlatch.common"
POINTS = ("metastable", "decided", "reset")
TERMINALS = "dgsb"
INTRINSIC = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
TWO_TERMINAL = (("cgdo", "g", "d"), ("cgso", "g", "s"), ("cgbo", "g", "b"), ("capbd", "d", "b"), ("capbs", "s", "b"))
QUANTITIES = ("id", "gm", "gds", "gmbs", "qg") + INTRINSIC + tuple(name for name, _, _ in TWO_TERMINAL)

# Switched nodes, grouped by the supply that charges them
GROUPS = {
    "latch": ("x", "y", "xlatch.p", "xlatch.q", COMMON),
    "buffers": ("xb", "yb", "xbb", "ybb"),
    "outputs": ("outp", "outn"),
    "valid flag": ("xflag.productp", "xflag.productn", "xflag.productp_stack1", "xflag.productp_stack2",
                   "xflag.productp_stack3", "xflag.productn_stack1", "xflag.productn_stack2",
                   "xflag.productn_stack3", "xflag.valid_stack", "valid"),
}
METERS = {
    "latch": "i(vlatch_supply)",
    "buffers": "i(vbuffers_supply)",
    "outputs": "i(voutputs_supply)",
    "valid flag": "i(vflag_supply)",
}
LOADED = ("outp", "outn")

POINT = re.compile(r"point (\w+)")
DEVICE = re.compile(r"device (\S+) (\w+) ?(.*)")
NODE = re.compile(r"(\S+) = (\S+)")
DIFFERENTIAL = re.compile(r"differential (\S+) (\S+)")


class CheckError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text!r} is not finite")
    return value


# Netlist

def statements(text):
    found = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise CheckError("netlist: continuation before any statement")
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return found


def subcircuits(text):
    """{name: (ports, [(instance, nodes, cell)])} of every subcircuit in a netlist."""
    cells, name = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("x"):
            head = line.split("=")[0].split()
            if "=" in line:
                head = head[:-1]
            if len(head) < 3:
                raise CheckError(f"netlist: {line[:60]!r} has no nodes")
            cells[name][1].append((head[0], head[1:-1], head[-1]))
        elif name:
            raise CheckError(f"netlist: unexpected line in {name}: {line[:60]!r}")
    if TOP not in cells:
        raise CheckError(f"netlist: no subcircuit {TOP}")
    return cells


def transistors(cells):
    """{path: (model, {terminal: net})} of every transistor under the top cell, nets named below its instance."""
    found = {}

    def walk(cell, prefix, nets):
        for name, nodes, target in cells[cell][1]:
            local = [nets.get(node, prefix + node) for node in nodes]
            if target in cells:
                ports = cells[target][0]
                if len(ports) != len(local):
                    raise CheckError(f"netlist: {prefix + name} has {len(local)} nodes for {len(ports)} ports")
                walk(target, f"{prefix}{name}.", dict(zip(ports, local)))
            elif len(local) != len(TERMINALS):
                raise CheckError(f"netlist: {prefix + name} has {len(local)} terminals")
            else:
                found[prefix + name] = (target, dict(zip(TERMINALS, local)))

    walk(TOP, "", {port: port for port in cells[TOP][0]})
    return found


def device_name(path, model):
    return f"{path}.m{model}"


def check_netlist(devices):
    """Every device and net that the decks and the arithmetic name must be in the netlist."""
    missing = [path for path in (CROSS_N, CROSS_P) + PAIR if path not in devices]
    nets = {net for _, terminals in devices.values() for net in terminals.values()}
    named = (CLOCK_PIN,) + LATCH + tuple(net for group in GROUPS.values() for net in group)
    missing += [net for net in named if net not in nets]
    if missing:
        raise CheckError(f"netlist: no {', '.join(missing)} in {TOP}, the built block's devices and nodes")


def metered(cells):
    """The top cell with the vdd pin of each block brought out on its own port."""
    ports, members = cells[TOP]
    if tuple(name for name, _, _ in members) != BLOCKS or "vdd" not in ports:
        raise CheckError(f"netlist: {TOP} is not the blocks {', '.join(BLOCKS)} on one vdd")
    supplies = [f"supply_{name[1:]}" for name in BLOCKS]
    header = [".subckt", f"{TOP}_metered"]
    for port in ports:
        header += supplies if port == "vdd" else [port]
    lines = [" ".join(header)]
    for (name, nodes, cell), supply in zip(members, supplies):
        lines.append(" ".join([name] + [supply if node == "vdd" else node for node in nodes] + [cell]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ngspice output

def read_points(text):
    """{point: {"nodes": {name: volts}, "devices": {device: {quantity: value}}}} from the operating point log."""
    points, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        if match := POINT.fullmatch(line):
            current = points.setdefault(match[1], {"nodes": {}, "devices": {}})
        elif match := DEVICE.fullmatch(line):
            if current is None:
                raise CheckError(f"operating points: device line before any point: {line[:60]!r}")
            current["devices"].setdefault(match[1], {})[match[2]] = number(match[3], line[:80])
        elif match := DIFFERENTIAL.fullmatch(line):
            if current is None:
                raise CheckError(f"operating points: admittance before any point: {line[:60]!r}")
            current["differential"] = (number(match[1], line[:80]), number(match[2], line[:80]))
        elif current is not None and (match := NODE.fullmatch(line)):
            current["nodes"][match[1]] = number(match[2], line[:80])
    return points


def check_points(points, devices):
    expected = {device_name(path, model) for path, (model, _) in devices.items()}
    for point in POINTS:
        if point not in points:
            raise CheckError(f"operating points: no point {point}")
        found = points[point]["devices"]
        if set(found) != expected:
            missing = sorted(expected - set(found))
            extra = sorted(set(found) - expected)
            raise CheckError(f"operating points, {point}: devices missing {missing[:3]}, not in the netlist {extra[:3]}")
        for name, values in found.items():
            lacking = [quantity for quantity in QUANTITIES if quantity not in values]
            if lacking:
                raise CheckError(f"operating points, {point}: {name} has no {', '.join(lacking)}")
    if "differential" not in points["metastable"]:
        raise CheckError("operating points: no admittance of the latch nodes at the metastable point")
    nodes = {point: points[point]["nodes"] for point in POINTS}
    try:
        if abs(nodes["metastable"]["vtie#branch"]) > TIE_LIMIT:
            raise CheckError(f"operating points: the tie of x to y carries {nodes['metastable']['vtie#branch']:.3g} A "
                             "at the metastable point, so the latch is not symmetric")
        split = abs(nodes["metastable"]["xdut.x"] - nodes["metastable"]["xdut.y"])
        decided = nodes["decided"]["xdut.x"] < 0.05 and nodes["decided"]["xdut.y"] > SUPPLY - 0.05
        reset = min(nodes["reset"]["xdut.x"], nodes["reset"]["xdut.y"]) > SUPPLY - 0.05
    except KeyError as error:
        raise CheckError(f"operating points: no voltage for {error}") from None
    if split > 1e-3 or not decided or not reset:
        raise CheckError("operating points: the latch is not metastable, decided and reset at the three points")


def bench_figures(path):
    """The bench's figures that the check compares with, none of which may be nan."""
    figures, _ = read_figures(path, BENCH_FIGURES)
    missing = [name for name in BENCH_FIGURES if figures[name] is None]
    if missing:
        raise CheckError(f"{path}: no value for {', '.join(missing)}")
    return figures


# Arithmetic

def capacitance_matrix(devices, values, channel_free=()):
    """{(net, net): dQ/dV} summed over the devices at one point.

    Devices in channel_free add only their junctions, because their gate charge is counted on its own.
    """
    matrix = {}

    def add(one, other, value):
        matrix[one, other] = matrix.get((one, other), 0.0) + value

    for path, (model, nets) in devices.items():
        data = values[device_name(path, model)]
        if path not in channel_free:
            for row in TERMINALS:
                for column in TERMINALS:
                    add(nets[row], nets[column], data[f"c{row}{column}"])
        for name, one, other in TWO_TERMINAL:
            if path in channel_free and name.startswith("cg"):
                continue
            add(nets[one], nets[one], data[name])
            add(nets[other], nets[other], data[name])
            add(nets[one], nets[other], -data[name])
            add(nets[other], nets[one], -data[name])
    return matrix


def contributions(devices, values, net):
    """Each device's part of the capacitance of one net to ground, largest first."""
    parts = []
    for path, (model, nets) in devices.items():
        if net in nets.values():
            part = capacitance_matrix({path: (model, nets)}, values).get((net, net), 0.0)
            parts.append((path, part))
    return sorted(parts, key=lambda item: -abs(item[1]))


def regeneration_tau(capacitance, conductance):
    if conductance <= 0:
        raise CheckError("the cross-coupled pair has no net gain at the metastable point")
    return capacitance / conductance


def degenerated(gm, gmbs, source_conductance):
    """gm of a device whose source sees a finite conductance to AC ground."""
    return gm / (1 + (gm + gmbs) / source_conductance)


def ramp_loss(rc, edge):
    """Loss in R per cycle, in units of C VDD^2, when C is charged and discharged through R by linear ramps."""
    ratio = rc / edge
    return 2 * ratio * (1 - ratio * (1 - math.exp(-1 / ratio)))


def gate_charge(model, charge):
    """The physical gate charge, because ngspice gives a PMOS's charges with the sign of an NMOS."""
    return -charge if "pfet" in model else charge


def node_energy(high, low, travel, supply=SUPPLY):
    """Energy drawn to restore a node, from the mean of its capacitances in the two clock phases."""
    return (high + low) / 2 * supply * travel


def rise(values, supply=SUPPLY):
    """Upward travel of a waveform clipped to the rails, the voltage that the supply restores on a node."""
    steps = np.diff(np.clip(np.asarray(values, dtype=float), 0.0, supply))
    return float(np.sum(steps[steps > 0]))


def window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    return moments, np.interp(moments, time, values)


def transition(time, values, start, stop, rising, supply=SUPPLY):
    """10 to 90 percent time of the first edge of one direction in a window, or None."""
    first, last = (0.1 * supply, 0.9 * supply) if rising else (0.9 * supply, 0.1 * supply)
    begins = [moment for moment in crossings(time, values, first, rising) if start <= moment <= stop]
    if not begins:
        return None
    ends = [moment for moment in crossings(time, values, last, rising) if begins[0] < moment <= stop]
    return ends[0] - begins[0] if ends else None


def column(net):
    return f"v({net})" if net in ("clk", "outp", "outn", "valid") else f"v(xdut.{net})"


# Figures

def value(devices, point, path, quantity):
    return point["devices"][device_name(path, devices[path][0])][quantity]


def tau_figures(devices, point):
    matrix = capacitance_matrix(devices, point["devices"])
    node = matrix[("x", "x")]
    coupling = -matrix.get(("x", "y"), 0.0)
    gm_n, gm_p = value(devices, point, CROSS_N, "gm"), value(devices, point, CROSS_P, "gm")
    losses = value(devices, point, CROSS_N, "gds") + value(devices, point, CROSS_P, "gds")
    source = value(devices, point, PAIR[0], "gds")
    gm_n_degenerated = degenerated(gm_n, value(devices, point, CROSS_N, "gmbs"), source)
    return {
        "x_v": point["nodes"]["xdut.x"],
        "tie": point["nodes"]["vtie#branch"],
        "gm_n": gm_n,
        "gm_p": gm_p,
        "losses": losses,
        "source": source,
        "gm_n_degenerated": gm_n_degenerated,
        "c_x": node,
        "c_xy": coupling,
        "tau_grounded": regeneration_tau(node, gm_n + gm_p),
        "tau_hand": regeneration_tau(node + coupling, gm_n + gm_p),
        "tau_refined": regeneration_tau(node + coupling, gm_n_degenerated + gm_p - losses),
        "c_ac": point["differential"][0],
        "g_ac": point["differential"][1],
        "tau_ac": regeneration_tau(point["differential"][0], -point["differential"][1]),
    }


def clock_figures(devices, points, waves, start, stop):
    high = capacitance_matrix(devices, points["metastable"]["devices"])[(CLOCK_PIN, CLOCK_PIN)]
    low = capacitance_matrix(devices, points["reset"]["devices"])[(CLOCK_PIN, CLOCK_PIN)]
    mean = (high + low) / 2
    charge = 0.0
    for path, (model, nets) in devices.items():
        if nets["g"] == CLOCK_PIN:
            charge += gate_charge(model, value(devices, points["metastable"], path, "qg")
                                  - value(devices, points["reset"], path, "qg"))
    time = waves["time"]
    moments, current = window(time, waves["i(vclock)"], start, stop)
    delivered = -np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(moments))))
    resistor = integral(time, (waves["v(source)"] - waves["v(clk)"]) ** 2 / CLOCK_RESISTOR, start, stop)
    return {
        "c_high": high,
        "c_low": low,
        "c_clk": mean,
        "hand": mean * SUPPLY ** 2,
        "gate_charge": charge,
        "pin_charge": float(np.ptp(delivered)),
        "resistor": resistor,
        "ramp_factor": ramp_loss(CLOCK_RESISTOR * mean, EDGE),
    }


def worst_cycle(waves, supply=SUPPLY):
    """(total, clock part, start, stop) of the costlier 1 mV cycle, as the bench picks it."""
    time = waves["time"]
    edges = crossings(time, waves["v(source)"], supply / 2, True)
    found = []
    for start, stop in zip(edges[:-1], edges[1:]):
        level = np.interp(start, time, waves["v(difference)"])
        if 0.5 * ONE_MILLIVOLT < abs(level) < 2 * ONE_MILLIVOLT:
            clock = -integral(time, waves["v(source)"] * waves["i(vclock)"], start, stop)
            supplies = sum(-supply * integral(time, waves[meter], start, stop) for meter in METERS.values())
            found.append((supplies + clock, clock, start, stop))
    if len(found) != 2:
        raise CheckError(f"{WAVEFORMS}: {len(found)} cycles of 1 mV where 2 are needed")
    return max(found)


def energy_figures(devices, points, waves, start, stop):
    time = waves["time"]
    evaluating = capacitance_matrix(devices, points["metastable"]["devices"], channel_free=PAIR)
    resetting = capacitance_matrix(devices, points["reset"]["devices"], channel_free=PAIR)
    nodes = []
    for group, nets in GROUPS.items():
        for net in nets:
            if column(net) not in waves:
                raise CheckError(f"{WAVEFORMS}: no column {column(net)}")
            load = LOAD if net in LOADED else 0.0
            high, low = evaluating[(net, net)] + load, resetting[(net, net)] + load
            travel = rise(window(time, waves[column(net)], start, stop)[1])
            nodes.append((group, net, high, low, travel, node_energy(high, low, travel)))
    pair = [(path, value(devices, points["decided"], path, "qg"), value(devices, points["reset"], path, "qg"))
            for path in PAIR]
    pair_energy = sum(decided - reset for _, decided, reset in pair) * SUPPLY
    hand = {group: sum(part for owner, *_, part in nodes if owner == group) for group in GROUPS}
    hand["latch"] += pair_energy
    evaluating_only = {group: sum(high * SUPPLY * travel for owner, _, high, _, travel, _ in nodes if owner == group)
                       for group in GROUPS}
    evaluating_only["latch"] += pair_energy
    metered = {group: -SUPPLY * integral(time, waves[meter], start, stop) for group, meter in METERS.items()}
    edges = [transition(time, waves[column(CLOCK_PIN)], start, stop, rising) for rising in (True, False)]
    if None in edges:
        raise CheckError(f"{WAVEFORMS}: clk does not rise and fall in the worst cycle")
    return {"nodes": nodes, "pair": pair, "pair_energy": pair_energy, "hand": hand, "metered": metered,
            "evaluating_only": evaluating_only, "clock_edges": edges}


def check_hold(points, waves, start):
    """The reset point's hold on the common source against the replay's level where the worst cycle starts."""
    held = points["reset"]["nodes"].get("held")
    if held is None:
        raise CheckError("operating points: no voltage for held, the reset point's level of the common source")
    replay = float(np.interp(start, waves["time"], waves[column(COMMON)]))
    if abs(held - replay) > HOLD_TOLERANCE:
        raise CheckError(f"the reset point holds the common source at {held:.3f} V, where the replay's reset "
                         f"leaves it at {replay:.3f} V before the worst cycle; set vheld in {OPERATING_POINTS}")
    return held, replay


def reset_levels(waves, net, supply=SUPPLY):
    """Level of a net at each evaluate edge after the first, where the reset phase before it ends."""
    time = waves["time"]
    return [float(np.interp(edge, time, waves[column(net)]))
            for edge in crossings(time, waves["v(source)"], supply / 2, True)[1:]]


def report(devices, points, waves, bench):
    total, replay_clock, start, stop = worst_cycle(waves)
    for replay, name in ((total, "energy_fj"), (replay_clock, "clock_energy_fj")):
        if abs(replay * 1e15 / bench[name] - 1) > REPLAY_TOLERANCE:
            raise CheckError(f"the replay's worst 1 mV cycle gives {replay * 1e15:.2f} fJ "
                             f"where the bench's {name} is {bench[name]:.2f} fJ")
    held, replay_common = check_hold(points, waves, start)
    tau = tau_figures(devices, points["metastable"])
    clock = clock_figures(devices, points, waves, start, stop)
    energy = energy_figures(devices, points, waves, start, stop)
    femto, micro, pico = 1e15, 1e6, 1e12

    lines = ["tau at the metastable point (clk high, both inputs 0.6 V)",
             f"  x = y = {tau['x_v']:.4f} V, tie current {tau['tie']:.2g} A",
             f"  gm_n {tau['gm_n'] * micro:.1f} uS, gm_p {tau['gm_p'] * micro:.1f} uS, "
             f"gds_n + gds_p {tau['losses'] * micro:.1f} uS, input device gds at p {tau['source'] * micro:.0f} uS",
             f"  gm_n degenerated by the input device at p {tau['gm_n_degenerated'] * micro:.1f} uS",
             f"  C_x to ground {tau['c_x'] * femto:.2f} fF, x to y {tau['c_xy'] * femto:.2f} fF"]
    for path, part in contributions(devices, points["metastable"]["devices"], "x"):
        lines.append(f"    {path:22s} {part * femto:6.2f} fF")
    lines += [f"  tau with C_x to ground only   {tau['tau_grounded'] * pico:6.1f} ps",
              f"  tau_hand                      {tau['tau_hand'] * pico:6.1f} ps, "
              f"ratio {tau['tau_hand'] * pico / bench['tau_ps']:.2f}",
              f"  with degeneration and gds     {tau['tau_refined'] * pico:6.1f} ps, "
              f"ratio {tau['tau_refined'] * pico / bench['tau_ps']:.2f}",
              f"  AC of x and y at 1 GHz        {tau['tau_ac'] * pico:6.1f} ps, "
              f"ratio {tau['tau_ac'] * pico / bench['tau_ps']:.2f}, "
              f"from {tau['c_ac'] * femto:.2f} fF and {tau['g_ac'] * micro:.1f} uS",
              f"  bench tau_ps                  {bench['tau_ps']:6.1f} ps"]

    lines += ["clock pin",
              f"  C_clk {clock['c_high'] * femto:.2f} fF with clk high, {clock['c_low'] * femto:.2f} fF low, "
              f"mean {clock['c_clk'] * femto:.2f} fF",
              f"  C_clk VDD^2 {clock['hand'] * femto:.2f} fJ, bench clock_energy_fj {bench['clock_energy_fj']:.2f} fJ, "
              f"ratio {clock['hand'] * femto / bench['clock_energy_fj']:.2f}",
              f"  gate charge of the clocked devices, clk low to high {clock['gate_charge'] * femto:.2f} fC, "
              f"replay's pin charge per edge {clock['pin_charge'] * femto:.2f} fC",
              "  devices on clk                 clk high (fF) clk low (fF)"]
    high = dict(contributions(devices, points["metastable"]["devices"], CLOCK_PIN))
    low = dict(contributions(devices, points["reset"]["devices"], CLOCK_PIN))
    for path in high:
        lines.append(f"    {path:28s} {high[path] * femto:13.2f} {low[path] * femto:12.2f}")
    lines += [f"  clk 10 to 90 percent in the worst cycle, rise {energy['clock_edges'][0] * pico:.0f} ps, "
              f"fall {energy['clock_edges'][1] * pico:.0f} ps",
              f"  replay's loss in the 500 ohm {clock['resistor'] * femto:.2f} fJ, "
              f"into the block {(replay_clock - clock['resistor']) * femto:.2f} fJ",
              f"  ramp loss for RC {CLOCK_RESISTOR * clock['c_clk'] * pico:.1f} ps and {EDGE * pico:.0f} ps edges "
              f"{clock['ramp_factor']:.3f} C VDD^2 = {clock['ramp_factor'] * clock['hand'] * femto:.2f} fJ"]

    lines += [f"energy of the worst 1 mV cycle, {start * pico:.1f} to {stop * pico:.1f} ps of the replay",
              f"  replay {total * femto:.2f} fJ with clock part {replay_clock * femto:.2f} fJ, "
              f"bench energy_fj {bench['energy_fj']:.2f} fJ, clock_energy_fj {bench['clock_energy_fj']:.2f} fJ",
              "  node                       C eval (fF) C reset (fF) rise (V) energy (fJ)"]
    for group in GROUPS:
        lines.append(f"  {group}")
        for owner, net, high, low, travel, part in energy["nodes"]:
            if owner == group:
                lines.append(f"    {net:24s} {high * femto:11.2f} {low * femto:12.2f} {travel:8.3f} {part * femto:11.2f}")
    for path, decided, reset in energy["pair"]:
        lines.append(f"  {path} gate charge {decided * femto:.2f} fC decided, {reset * femto:.2f} fC in reset")
    common = reset_levels(waves, COMMON)
    lines += [f"  native pair {energy['pair_energy'] * femto:.2f} fJ, common held at {held:.3f} V in reset, "
              f"{replay_common:.3f} V where the worst cycle starts, "
              f"{min(common):.3f} to {max(common):.3f} V at the end of every reset phase",
              "  group                hand (fJ) replay (fJ)  ratio"]
    for group in GROUPS:
        hand, metered = energy["hand"][group], energy["metered"][group]
        lines.append(f"  {group:20s} {hand * femto:9.2f} {metered * femto:11.2f} {hand / metered:6.2f}")
    lines.append(f"  {'clock pin':20s} {clock['hand'] * femto:9.2f} {replay_clock * femto:11.2f} "
                 f"{clock['hand'] / replay_clock:6.2f}")
    hand = sum(energy["hand"].values()) + clock["hand"]
    alone = sum(energy["evaluating_only"].values()) + clock["hand"]
    lines += [f"  energy_hand {hand * femto:.2f} fJ, bench energy_fj {bench['energy_fj']:.2f} fJ, "
              f"ratio {hand * femto / bench['energy_fj']:.2f}",
              f"  with C from the evaluate point alone {alone * femto:.2f} fJ, "
              f"ratio {alone * femto / bench['energy_fj']:.2f}, by group "
              + ", ".join(f"{group} {part * femto:.2f} fJ" for group, part in energy["evaluating_only"].items())]
    return "\n".join(lines)


# Running

def prepare(folder, cells):
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise CheckError(f"no model library at {library}, set PDK_ROOT")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (WAVEFORMS, RESULTS, OPERATING_POINTS + ".log", SEQUENCE + ".log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "models.spice").write_text(f".lib {library} tt\n")
    (folder / "comparator.spice").write_text(NETLIST.read_text())
    (folder / "metered.spice").write_text(metered(cells))
    for deck in (OPERATING_POINTS, SEQUENCE):
        (folder / deck).write_text((STUDY / deck).read_text())


def simulate(folder):
    """Both decks at once, one ngspice process and one thread each."""
    runs = {}
    for deck in (OPERATING_POINTS, SEQUENCE):
        with open(folder / f"{deck}.log", "w") as log:
            runs[deck] = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    failed = [deck for deck, process in runs.items() if process.wait() != 0]
    if failed:
        raise CheckError(f"ngspice failed on {', '.join(failed)}, see the logs in {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder for the two decks")
    parser.add_argument("--bench", type=Path, required=True,
                        help="the decision bench's run folder at tt_27 vdd=1.2 on the schematic")
    args = parser.parse_args(argv)
    try:
        bench = bench_figures(args.bench / "post.log")
        cells = subcircuits(NETLIST.read_text())
        devices = transistors(cells)
        check_netlist(devices)
        folder = args.folder.resolve()
        prepare(folder, cells)
        simulate(folder)
        points = read_points((folder / f"{OPERATING_POINTS}.log").read_text())
        check_points(points, devices)
        text = report(devices, points, read_columns(folder / WAVEFORMS), bench)
    except (CheckError, BenchError, OSError) as problem:
        sys.exit(f"second check: {problem}")
    (folder / RESULTS).write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
