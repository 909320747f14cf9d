"""Run folders of a made-up comparator, in the form that benches/decision.sp writes them.

The comparator decides after t0 + tau ln(1 mV / |vin - trip|), its SR stage flips the losing output
first, valid follows the decided output and falls in reset, and its supply and clock currents are
flat pulses whose energy is easy to work out by hand. A decision can leave a residue, which moves the
trip point of the next decision by residue_after_plus or residue_after_minus in the sign of the last.
"""
import math
from dataclasses import dataclass, field

import numpy as np

PHASE = 781.25e-12
EDGE = 20e-12
FIRST = 100e-12
STEP = 1e-12
SETTLE = 5e-12
RAMP = 10e-12
FLOOR = 100e-12
TAU_STEPS = (10e-3, 1e-3, 100e-6, 10e-6)
SAME_SIGN_FIRST = (1.0, -1.0, 10e-3, -10e-3)
COLUMNS = {
    "tau": ("source", "difference", "outp", "outn", "valid", "xdut.x", "xdut.y"),
    "history": ("source", "difference", "outp", "outn", "valid", "xdut.x", "xdut.y"),
    "same": ("source", "difference", "outp", "outn", "valid", "xdut.x", "xdut.y"),
    "sequence": ("source", "vclock", "vsupply", "difference", "outp", "outn", "valid", "xdut.x", "xdut.y"),
    "kickback": ("source", "difference", "sourcep", "sourcen", "inp", "inn", "outp", "outn"),
}


@dataclass
class Comparator:
    vdd: float = 1.2
    # on a midpoint of the bisection from +-1 mV, so the search ends on the trip point itself
    trip: float = 1.46484375e-6
    t0: float = 300e-12
    tau: float = 80e-12
    slower_plus: float = 0.0
    slower_minus: float = 0.0
    early_valid: float = 0.0
    stale_valid: float = 0.0
    metastable_valid: float = 0.0
    wrong_history: bool = False
    history_runs_on: bool = False
    supply_current: dict = field(default_factory=lambda: {2: 100e-6, 4: 150e-6})
    pin_capacitance: float = 10e-15
    kick: float = 2e-3
    residue_after_plus: float = 0.0
    residue_after_minus: float = 0.0

    def shift(self, last):
        """Trip point after a decision of sign last, 0 for none."""
        return self.trip + {1: self.residue_after_plus, -1: -self.residue_after_minus, 0: 0.0}[last]

    def delay(self, level, last=0):
        trip = self.shift(last)
        step = abs(level - trip)
        extra = self.slower_plus if level > trip else self.slower_minus
        return max(FLOOR, self.t0 + extra + self.tau * math.log(1e-3 / step))


def ramp(time, start, low, high, width=RAMP):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def timeline(evaluations):
    """The evaluate edges of cycles with these evaluate lengths, and the edge after the last."""
    edges, moment = [], FIRST
    for length in evaluations:
        edges.append((moment, length))
        moment += length + PHASE
    return edges, moment


def pulse(time, start, width, vdd):
    """A pulse that is above half supply for width, from start + RAMP / 2."""
    return np.minimum(ramp(time, start, 0, vdd), ramp(time, start + width, vdd, 0))


def waves(model, inputs, evaluations, stop, kind, start_sign=-1):
    """Every column of one run, sampled every picosecond."""
    vdd = model.vdd
    edges, last = timeline(evaluations)
    time = np.arange(0.0, stop, STEP)

    # clock and input
    source = ramp(time, last - EDGE / 2, 0, vdd, EDGE)
    for moment, length in edges:
        source += ramp(time, moment - EDGE / 2, 0, vdd, EDGE) - ramp(time, moment + length - EDGE / 2, 0, vdd, EDGE)
    difference = np.full_like(time, inputs[0])
    for index in range(1, len(inputs)):
        change = edges[index][0] - PHASE / 2 - EDGE / 2
        difference = np.where(time >= change, ramp(time, change, inputs[index - 1], inputs[index], EDGE), difference)

    # decisions
    outp = np.full_like(time, vdd if start_sign > 0 else 0.0)
    outn = vdd - outp
    valid = np.zeros_like(time)
    x = np.full_like(time, vdd)
    y = np.full_like(time, vdd)
    supply = np.zeros_like(time)
    held = start_sign
    previous = 0
    for index, ((moment, length), level) in enumerate(zip(edges, inputs), 1):
        sign = 1 if level > model.shift(previous) else -1
        if kind == "history" and index == 2 and model.wrong_history:
            sign = -sign
        reset = moment + length
        decided = moment + model.delay(level, previous)
        previous = 0
        if decided < reset - 50e-12:
            previous = sign
            loser = x if sign > 0 else y
            loser[:] = np.minimum(loser, np.maximum(ramp(time, decided - 100e-12, vdd, 0, 40e-12),
                                                    ramp(time, reset + 50e-12, 0, vdd, 40e-12)))
            if sign != held:
                if model.stale_valid:
                    valid = np.maximum(valid, pulse(time, decided - 100e-12, model.stale_valid, vdd))
                own, other = (outp, outn) if sign > 0 else (outn, outp)
                other[:] = np.where(time >= decided - 2 * RAMP, ramp(time, decided - 2 * RAMP, vdd, 0), other)
                own[:] = np.where(time >= decided - RAMP, ramp(time, decided - RAMP, 0, vdd), own)
                held = sign
            rise = decided + SETTLE - model.early_valid
            valid = np.maximum(valid, pulse(time, rise, reset + 30e-12 - rise, vdd))
        elif model.metastable_valid:
            valid = np.maximum(valid, pulse(time, moment + 200e-12, model.metastable_valid, vdd))
        if index in model.supply_current:
            supply = np.where((time >= moment) & (time < moment + 100e-12), -model.supply_current[index], supply)

    # The pin draws C dv/dt on rising edges only, so the clock's part of a cycle is C vdd^2 / 2
    slope = np.gradient(source, time)
    clock = np.where(slope > 0, -model.pin_capacitance * slope, 0.0)
    sourcep = 0.6 + difference / 2
    sourcen = 0.6 - difference / 2
    bump = np.zeros_like(time)
    for moment, _ in edges:
        bump += model.kick * np.clip(1 - np.abs(time - moment - 50e-12) / 10e-12, 0, 1)
    signals = {"source": source, "difference": difference, "outp": outp, "outn": outn, "valid": valid,
               "xdut.x": x, "xdut.y": y, "vclock": clock, "vsupply": supply, "sourcep": sourcep, "sourcen": sourcen,
               "inp": sourcep - bump, "inn": sourcen - bump}
    return time, signals


def write_waves(path, time, signals, kind):
    names = COLUMNS[kind]
    header = ["time"] + [f"i({name})" if name in ("vclock", "vsupply") else f"v({name})" for name in names]
    rows = np.column_stack([time] + [signals[name] for name in names])
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def search_log(model):
    """The search lines that the deck's bisection prints for this comparator."""
    def side(level):
        return model.vdd * 0.55 * (1 if level > model.trip else -1)

    lines, width = [], 1e-3
    for _ in range(4):
        lines += [f"search {-width:g} {side(-width):g} 7e-10", f"search {width:g} {side(width):g} 7e-10"]
        if side(-width) < 0 < side(width):
            low, high = -width, width
            break
        width *= 8
    while high - low > 1e-6:
        level = (low + high) / 2
        lines.append(f"search {level:.9g} {side(level):g} 9e-10")
        low, high = (low, level) if side(level) > 0 else (level, high)
    lines.append(f"trip {(low + high) / 2:.9g}")
    return "\n".join(lines) + "\n"


def write_folder(folder, model):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("Circuit: sar_comparator decision bench\n" + search_log(model))
    for sign, side in ((1, "plus"), (-1, "minus")):
        for index, step in enumerate(TAU_STEPS, 1):
            level = model.trip + sign * step
            stop = FIRST + model.delay(level) + 40e-12
            time, signals = waves(model, [level], [10e-9], stop, "tau")
            write_waves(folder / f"tau_{side}_{index}", time, signals, "tau")
        inputs = [-sign * model.vdd, sign * 1e-3]
        stop = FIRST + 781.25e-12 + PHASE + model.delay(sign * 1e-3, -sign) + 40e-12
        if model.history_runs_on:
            stop = FIRST + 781.25e-12 + PHASE + 10e-9 + 200e-12
        time, signals = waves(model, inputs, [781.25e-12, 10e-9], stop, "history", start_sign=-1)
        write_waves(folder / f"history_{side}", time, signals, "history")
    for index, first in enumerate(SAME_SIGN_FIRST, 1):
        sign = 1 if first > 0 else -1
        first = first * model.vdd if abs(first) == 1 else first
        inputs = [first, sign * 1e-3]
        stop = FIRST + 781.25e-12 + PHASE + model.delay(sign * 1e-3, sign) + 40e-12
        time, signals = waves(model, inputs, [781.25e-12, 10e-9], min(stop, FIRST + 781.25e-12 + PHASE + 10e-9),
                              "same", start_sign=-sign)
        write_waves(folder / f"same_{index}", time, signals, "same")
    inputs = [-model.vdd, 1e-3, model.vdd, -1e-3, -model.vdd, 1e-6, model.vdd, 1e-6]
    _, last = timeline([781.25e-12] * 8)
    time, signals = waves(model, inputs, [781.25e-12] * 8, last + 100e-12, "sequence")
    write_waves(folder / "sequence", time, signals, "sequence")
    inputs = [1e-3, -1e-3, 1e-3, -1e-3]
    _, last = timeline([781.25e-12] * 4)
    time, signals = waves(model, inputs, [781.25e-12] * 4, last + 50e-12, "kickback")
    write_waves(folder / "kickback", time, signals, "kickback")
    return folder


def energy(model, cycle):
    """Hand sum for one cycle: the supply pulse, and the clock pin charged once to the supply."""
    return model.vdd * model.supply_current[cycle] * 100e-12 + model.pin_capacitance * model.vdd ** 2 / 2
