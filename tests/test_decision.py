import math
import re
import shutil
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import decision  # noqa: E402
import decision_cases as cases  # noqa: E402

DECK = ROOT / "benches" / "decision.sp"

# SR flips in a clean folder: four positive tau runs, one in history_plus, two in history_minus, one in each
# same-sign run and three in the sequence
FLIPS = 14
MICROVOLT_CYCLES = 2


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    model = cases.Comparator()
    return model, cases.write_folder(tmp_path_factory.mktemp("clean"), model)


def measured(tmp_path, **changes):
    model = cases.Comparator(**changes)
    figures, notes = decision.measure(cases.write_folder(tmp_path, model), model.vdd)
    return model, figures, notes


def test_known_comparator(clean):
    model, folder = clean
    figures, notes = decision.measure(folder, model.vdd)
    assert notes == []
    assert figures["trip_mv"] == pytest.approx(model.trip * 1e3, abs=0.05e-3)
    assert figures["tau_ps"] == pytest.approx(model.tau * 1e12, rel=0.005)
    expected = (model.delay(1e-3) + cases.SETTLE + cases.RAMP / 2) * 1e12
    assert figures["delay_ps"] == pytest.approx(expected, abs=0.5)
    assert figures["energy_fj"] == pytest.approx(cases.energy(model, 4) * 1e15, rel=0.005)
    assert figures["clock_energy_fj"] == pytest.approx(model.pin_capacitance * model.vdd ** 2 / 2 * 1e15, rel=0.005)
    assert figures["kickback_mv"] == pytest.approx(model.kick * 1e3, rel=0.01)
    for name in ("valid_overlap_ps", "valid_stale_ps", "valid_metastable_ps", "residue_mv", "wrong_decisions",
                 "same_sign_wrong"):
        assert figures[name] == 0


def test_tau_of_a_synthetic_delay_set():
    steps = list(cases.TAU_STEPS)
    delays = [400e-12 + 73e-12 * math.log(1e-3 / step) for step in steps]
    assert decision.slope_tau(list(zip(steps, delays))) == pytest.approx(73e-12, rel=1e-9)


def test_tau_needs_two_steps():
    with pytest.raises(decision.BenchError):
        decision.slope_tau([(1e-3, 400e-12), (1e-3, 410e-12)])


def test_delay_past_a_phase_is_reported(tmp_path):
    model, figures, notes = measured(tmp_path, t0=1200e-12)
    assert any(note.startswith("sequence") for note in notes)
    assert figures["delay_ps"] == pytest.approx((1200e-12 + cases.SETTLE + cases.RAMP / 2) * 1e12, abs=0.5)
    assert figures["energy_fj"] is None and figures["clock_energy_fj"] is None


# valid of the 640 MHz 1 mV cycles crosses half supply 1 ps before or after the end of the phase
@pytest.mark.parametrize("late, has_energy", [(-70.25e-12, True), (-72.25e-12, False)])
def test_energy_only_where_the_cycle_decided_within_its_phase(tmp_path, late, has_energy):
    model, figures, notes = measured(tmp_path, t0=700e-12, early_valid=late)
    assert (figures["energy_fj"] is not None) == has_energy
    assert any(note.startswith("energy: ") for note in notes) != has_energy
    if has_energy:
        assert figures["energy_fj"] == pytest.approx(cases.energy(model, 4) * 1e15, rel=0.005)


@pytest.mark.parametrize("slower", ["plus", "minus"])
def test_one_undecided_cycle_voids_the_energy(tmp_path, slower):
    _, figures, notes = measured(tmp_path, **{f"slower_{slower}": 500e-12})
    assert figures["energy_fj"] is None
    assert sum(note.startswith("energy: ") for note in notes) == 1


@pytest.mark.parametrize("slower", ["plus", "minus"])
def test_worse_sign_is_taken(tmp_path, slower):
    model, figures, _ = measured(tmp_path, **{f"slower_{slower}": 40e-12})
    other = "minus" if slower == "plus" else "plus"
    assert figures[f"delay_{slower}_ps"] == pytest.approx(figures[f"delay_{other}_ps"] + 40, abs=0.5)
    assert figures["delay_ps"] == figures[f"delay_{slower}_ps"]


@pytest.mark.parametrize("currents", [{2: 100e-6, 4: 150e-6}, {2: 150e-6, 4: 100e-6}])
def test_worst_energy_cycle_is_taken(tmp_path, currents):
    model, figures, _ = measured(tmp_path, supply_current=currents)
    worst = max(currents, key=currents.get)
    assert figures["energy_fj"] == pytest.approx(cases.energy(model, worst) * 1e15, rel=0.005)


@pytest.mark.parametrize("order", [(10.0, 20.0), (20.0, 10.0), (None, 5.0), (5.0, None)])
def test_worst_of_two(order):
    expected = None if None in order else max(order)
    assert decision.worst(order) == expected


@pytest.mark.parametrize("slower", ["plus", "minus"])
def test_worse_tau_side_is_taken(slower):
    better, worse = 60e-12, 70e-12
    steps = list(cases.TAU_STEPS)
    sides = {}
    for side, tau in ((slower, worse), ("minus" if slower == "plus" else "plus", better)):
        sides[side] = decision.slope_tau([(step, 300e-12 + tau * math.log(1e-3 / step)) for step in steps]) * 1e12
    assert decision.worst(sides.values()) == pytest.approx(worse * 1e12)


# just past each limit

def test_valid_one_picosecond_early_is_an_overlap(tmp_path):
    # valid crosses half supply 1 ps before the rising output does, while both outputs are low
    _, figures, _ = measured(tmp_path, early_valid=16e-12)
    assert figures["valid_overlap_ps"] == pytest.approx(FLIPS * 1.0, abs=0.3)
    assert figures["valid_stale_ps"] > 0


def test_valid_glitch_on_the_old_decision_is_stale(tmp_path):
    # glitches of 3 ps, because the made-up waveforms are sampled every picosecond
    _, figures, _ = measured(tmp_path, stale_valid=3e-12)
    assert figures["valid_overlap_ps"] == 0
    assert figures["valid_stale_ps"] == pytest.approx(FLIPS * 3.0, abs=FLIPS * 0.3)
    assert figures["valid_metastable_ps"] == 0


def test_valid_glitch_while_metastable(tmp_path):
    _, figures, _ = measured(tmp_path, metastable_valid=3e-12)
    assert figures["valid_metastable_ps"] == pytest.approx(MICROVOLT_CYCLES * 3.0, abs=MICROVOLT_CYCLES * 0.3)
    assert figures["valid_overlap_ps"] == 0


def test_delay_just_over_the_row_is_printed_as_measured(tmp_path):
    t0 = 601e-12 - cases.SETTLE - cases.RAMP / 2
    _, figures, _ = measured(tmp_path, t0=t0)
    assert figures["delay_ps"] == pytest.approx(601, abs=0.5)


def test_history_run_that_goes_on_into_the_reset(tmp_path):
    # valid falls in the reset after the stretched phase, and the delay is read before it
    _, figures, notes = measured(tmp_path, history_runs_on=True)
    assert notes == []
    expected = (cases.Comparator().delay(1e-3) + cases.SETTLE + cases.RAMP / 2) * 1e12
    assert figures["delay_ps"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("inputs", [[-1.2, 1e-3, 1.2, 1e-6], [1e-6, 1e-6, -1e-6, 1e-3]])
def test_sequence_without_two_microvolt_cycles_fails(inputs):
    model = cases.Comparator()
    time, signals = cases.waves(model, inputs, [781.25e-12] * len(inputs), 4 * (781.25e-12 + cases.PHASE) + 200e-12,
                                "sequence")
    waves = {decision.COLUMNS.get(f"v({name})", name): values for name, values in signals.items()}
    waves["time"] = time
    with pytest.raises(decision.BenchError, match="cycles under 10 uV"):
        decision.metastable(waves, model.vdd)


def test_wrong_decision_voids_the_delay(tmp_path):
    _, figures, notes = measured(tmp_path, wrong_history=True)
    assert figures["delay_plus_ps"] is None and figures["delay_ps"] is None
    assert any("right decision" in note for note in notes)


# 1 mV after a decision of the same sign, with a residue that moves the trip point, 1.5 uV off zero,
# just short of or past 1 mV

@pytest.mark.parametrize("side", ["plus", "minus"])
@pytest.mark.parametrize("residue, wrong", [(0.995e-3, 0), (1.005e-3, 2)])
def test_same_sign_residue_at_one_millivolt(tmp_path, side, residue, wrong):
    _, figures, notes = measured(tmp_path, **{f"residue_after_{side}": residue})
    assert figures["same_sign_wrong"] == wrong
    sign = "+" if side == "plus" else "-"
    assert sum(note.startswith(f"same sign: {sign}1 mV after") for note in notes) == wrong


def test_residue_against_the_last_decision_helps_the_opposite_sign(tmp_path):
    _, figures, _ = measured(tmp_path, residue_after_plus=1.005e-3, residue_after_minus=1.005e-3)
    assert figures["same_sign_wrong"] == 4
    assert figures["delay_ps"] < cases.Comparator().delay(1e-3) * 1e12


def test_same_sign_decision_before_it_late_is_noted_and_still_judged(tmp_path):
    # a 10 mV decision takes 816 ps, past its phase, while full scale and 1 mV decide in time
    _, figures, notes = measured(tmp_path, t0=1000e-12)
    late = [note for note in notes if "did not reach the outputs" in note]
    assert [note.split(":")[1].strip() for note in late] == ["+1 mV after +10 mV", "-1 mV after -10 mV"]
    assert figures["same_sign_wrong"] == 0


def test_same_sign_run_that_ends_before_its_second_phase_fails(clean, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(clean[1], folder)
    path = folder / "same_2"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1200]) + "\n")
    with pytest.raises(decision.BenchError, match="ends before its 1 mV phase"):
        decision.measure(folder, 1.2)


def test_same_sign_run_with_inputs_of_both_signs_fails(clean, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(clean[1], folder)
    path = folder / "same_3"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(difference)")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{-float(fields[column]):.9e}" if float(fields[0]) > 1.2e-9 else fields[column]
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(decision.BenchError, match="not both of its sign"):
        decision.measure(folder, 1.2)


def bracket(trip, width):
    steps = [(-2e-3, -0.7, 7e-10), (2e-3, 0.7, 7e-10), (trip - width / 2, -0.7, 9e-10), (trip + width / 2, 0.7, 9e-10)]
    return steps, trip


def test_search_bracket_at_the_resolution():
    trip, note = decision.trip_point(*bracket(3e-5, 1e-6), 1.2)
    assert note is None and trip == pytest.approx(3e-5)


def test_search_bracket_just_over_the_resolution():
    trip, note = decision.trip_point(*bracket(3e-5, 1.02e-6), 1.2)
    assert trip is None and "bracket" in note


def test_search_step_just_short_of_resolving():
    steps, trip = bracket(3e-5, 1e-6)
    steps[2] = (steps[2][0], -0.599, 1.02e-8)
    found, note = decision.trip_point(steps, trip, 1.2)
    assert found is None and "did not resolve" in note


def test_search_that_is_not_monotonic():
    steps, trip = bracket(3e-5, 1e-6)
    steps.append((trip - 1e-6, 0.7, 9e-10))
    found, note = decision.trip_point(steps, trip, 1.2)
    assert found is None and "monotonic" in note


def test_search_printed_to_six_digits():
    steps = [(-16e-3, -0.7, 7e-10), (16e-3, 0.7, 7e-10), (2.08575e-3, -0.7, 9e-10), (2.08581e-3, 0.7, 9e-10)]
    trip, note = decision.trip_point(steps, 2.08578e-3, 1.2)
    assert note is None and trip == pytest.approx(2.08578e-3)


def test_search_that_ended_at_an_unresolved_run(clean, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(clean[1], folder)
    path = folder / "run.log"
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(("search", "trip"))]
    searched = [line for line in lines if line.startswith("search")][:5]
    kept += searched + ["search 3.1e-06 0.0041 1.02e-08", "trip 3.1e-06"]
    path.write_text("\n".join(kept) + "\n")
    figures, notes = decision.measure(folder, 1.2)
    assert figures["trip_mv"] is None and figures["tau_ps"] is None
    assert any("did not resolve" in note for note in notes)
    assert figures["delay_ps"] is not None and figures["energy_fj"] is not None


def test_search_that_disagrees_with_the_deck():
    found, note = decision.trip_point(bracket(3e-5, 1e-6)[0], 3.1e-5, 1.2)
    assert found is None and "printed" in note


# missing and garbled input

@pytest.mark.parametrize("name", ["history_minus", "same_4"])
def test_missing_file_fails(clean, tmp_path, name):
    folder = tmp_path / "run"
    shutil.copytree(clean[1], folder)
    (folder / name).unlink()
    with pytest.raises(decision.BenchError, match=name):
        decision.measure(folder, 1.2)


def test_garbled_row_fails(clean, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(clean[1], folder)
    lines = (folder / "sequence").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (folder / "sequence").write_text("\n".join(lines) + "\n")
    with pytest.raises(decision.BenchError, match="sequence:41"):
        decision.measure(folder, 1.2)


def test_missing_column_fails(clean, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(clean[1], folder)
    path = folder / "tau_plus_2"
    path.write_text(path.read_text().replace("v(valid)", "v(other)", 1))
    with pytest.raises(decision.BenchError, match="no column valid"):
        decision.measure(folder, 1.2)


def test_log_without_trip_fails(clean, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(clean[1], folder)
    path = folder / "run.log"
    path.write_text(re.sub(r"(?m)^trip .*$", "", path.read_text()))
    with pytest.raises(decision.BenchError, match="trip lines"):
        decision.measure(folder, 1.2)


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        decision.main([str(tmp_path / "absent"), "--vdd", "1.2"])
    assert stop.value.code != 0


def test_main_prints_nan_for_a_voided_figure(tmp_path, capsys):
    cases.write_folder(tmp_path, cases.Comparator(wrong_history=True))
    decision.main([str(tmp_path), "--vdd", "1.2"])
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^delay_ps = nan$", printed)
    assert re.search(r"(?m)^note: delay plus: ", printed)
    assert not re.search(r"(?im)^\s*error", printed)


# the deck and the post script agree

def test_deck_writes_every_column_and_file_the_post_reads():
    text = DECK.read_text()
    written = {}
    for name, columns in re.findall(r"(?m)^\s*wrdata (\S+) (.*)$", text):
        written[re.sub(r"_\$&index$", "", name)] = {decision.COLUMNS.get(column.lower(), column) for column in columns.split()}
    kinds = {"tau_plus": "tau", "tau_minus": "tau", "history_plus": "history", "history_minus": "history",
             "same": "same", "sequence": "sequence", "kickback": "kickback"}
    assert set(written) == set(kinds)
    for name, kind in kinds.items():
        assert set(decision.NEEDED[kind]) <= written[name], name
    assert re.search(r"(?m)^foreach step 10m 1m 100u 10u$", text)
    assert decision.TAU_STEPS == 4


def test_deck_stretches_the_measured_phase_and_keeps_the_sar_clock():
    text = DECK.read_text()
    assert re.search(r"(?m)^\.param phase=781\.25p edge=20p ", text)
    assert re.search(r"(?m)^rclock source clk 500$", text)
    assert re.search(r"(?m)^\.param e1=10n ", text)
    history = text.split("* 1 mV decisions after")[1].split("* the SAR's")[0]
    assert "alterparam e2=10n" in history and "alterparam e1=781.25p" in history


def test_search_ends_at_its_first_unresolved_run():
    search = DECK.read_text().split("* trip point")[1].split("* tau steps")[0]
    runs = search.split("  tran 1p 10.2n 0 10p\n")[1:]
    assert len(runs) == 3
    for run in runs:
        check = re.search(r"(?m)^\s*if abs\((\w+)\) < \$full / 2\n((?:.*\n)*?)\s*end\n", run)
        assert check and "break" in check[2], run[:200]
    assert re.search(r"(?m)^let width = 1m$", search)
    assert re.search(r"(?m)^if bracketed\n  while high - low > 1u$", search)
    assert decision.RESOLUTION == 1e-6


def test_search_input_is_not_in_the_operating_point():
    # the search and tau runs alter vlevel, which btrim only applies after t = 0
    text = DECK.read_text()
    assert re.search(r"(?m)^btrim difference pattern v=v\(level\)\*min\(max\(\(time-\{m1/2\}\)/\{edge\},0\),1\)$", text)
    assert re.search(r"(?m)^vlevel level 0 dc 0$", text)
    assert len(re.findall(r"(?m)^\s*alter vlevel dc = level$", text)) == 5
    assert "alter v" not in text.replace("alter vlevel", "")


def test_common_mode_is_a_parameter_of_the_deck():
    text = DECK.read_text()
    assert re.search(r"(?m)^\.param .*\bcommon=0\.6\b", text)
    assert re.search(r"(?m)^vcommon common 0 \{common\}$", text)


def test_history_runs_set_their_stop_after_each_reset():
    # ngspice's reset clears a stop condition, so one set before it never ends the run
    history = DECK.read_text().split("* 1 mV decisions after")[1].split("* the SAR's")[0]
    runs = history.split("tran ")[:-1]
    assert len(runs) == 2
    for run in runs:
        after_reset = run.rsplit("\nreset\n", 1)
        assert len(after_reset) == 2 and "stop when v(armed) > 0.9" in after_reset[1]


def test_same_sign_runs_follow_a_decision_of_their_own_sign():
    text = DECK.read_text().split("* 1 mV decisions after a decision of the same sign")[1].split("* the SAR's")[0]
    assert re.search(r"(?m)^foreach first \$full -\$full 10m -10m$", text)
    assert re.search(r"(?m)^  let second = 1m \* \$first / abs\(\$first\)$", text)
    assert [sign for sign in decision.SAME_SIGN_RUNS] == [1, -1, 1, -1]
    after_reset = text.split("  reset\n")[1]
    assert "stop when v(armed) > 0.9" in after_reset.split("  tran ")[0]
    # the phases come from the history runs above: 781 ps, then 10 ns
    history = DECK.read_text().split("* 1 mV decisions after a full-scale")[1].split("* 1 mV decisions after a decision")[0]
    assert "alterparam e1=781.25p" in history and "alterparam e2=10n" in history
    assert "alterparam e" not in text


def test_sequence_order():
    # every 1 mV input follows a full-scale one of the opposite sign, and 1 uV follows both signs
    text = DECK.read_text().split("* the SAR's 640 MHz sequence")[1].split("* kickback")[0]
    values = dict(re.findall(r"(?m)^alterparam (v\d)=(\S+)$", text))
    assert [values[f"v{index}"] for index in range(1, 9)] == ["-$full", "1m", "$full", "-1m", "-$full", "1u", "$full", "1u"]


def test_kickback_excludes_input_settling_only():
    time = np.arange(0, 2e-9, 1e-12)
    difference = np.where(time > 1e-9, 2e-3, 0.0)
    source = 0.6 + difference / 2
    pin = source.copy()
    pin[(time > 1e-9) & (time < 1.1e-9)] -= 1e-3
    pin[(time > 1.5e-9) & (time < 1.51e-9)] -= 4e-3
    waves = {"time": time, "difference": difference, "sourcep": source, "inp": pin, "sourcen": source, "inn": source}
    assert decision.kickback(waves) == pytest.approx(4e-3)
