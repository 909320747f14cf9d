import importlib.util

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("first_cut_runner", ROOT / "studies/first_cut/runner.py")
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

VDD = 1.2
PERIOD_PS = runner.PERIOD * 1e12
EDGE_PS = 20.0


def ramp(breakpoints, time_ps):
    moments, values = zip(*breakpoints)
    return np.interp(time_ps, moments, values)


def edge(points, centre, start, end):
    """A 20 ps transition from start to end that passes half way at centre."""
    points += [(centre - EDGE_PS / 2, start), (centre + EDGE_PS / 2, end)]


def synthetic(sequence, delays_ps, reset_ps=300.0, energy_fj=100.0, valid_lead_ps=-10.0, residue_v=0.0,
              y_lag_ps=0.0):
    """Waveforms of an ideal comparator: each decision's valid passes half supply delays_ps after the clk edge.

    The decided output passes half supply valid_lead_ps after valid (negative: before it), the
    latch nodes ramp back to the supply over reset_ps after the falling edge, y follows x y_lag_ps
    later, y and q sit residue_v below x and p, and the supply draws a constant current that gives
    energy_fj per period.
    """
    cycles = len(sequence)
    time_ps = np.arange(0.0, (cycles + 1.25) * PERIOD_PS, 1.0)
    rises = [(index + 0.5) * PERIOD_PS for index in range(cycles + 1)]

    clock = [(0.0, 0.0)]
    for rise in rises:
        edge(clock, rise, 0.0, VDD)
        edge(clock, rise + PERIOD_PS / 2, VDD, 0.0)

    high = {"outp": [(0.0, 0.0 if sequence[0] > 0 else VDD)], "outn": [(0.0, VDD if sequence[0] > 0 else 0.0)]}
    valid, node = [(0.0, 0.0)], [(0.0, VDD)]
    for rise, decision, delay in zip(rises, sequence, delays_ps):
        own, other = ("outp", "outn") if decision > 0 else ("outn", "outp")
        output = rise + delay + valid_lead_ps
        if high[own][-1][1] < VDD / 2:
            edge(high[other], output - 30.0, VDD, 0.0)
            edge(high[own], output, 0.0, VDD)
        edge(valid, rise + delay, 0.0, VDD)
        edge(valid, rise + PERIOD_PS / 2 + 100.0, VDD, 0.0)
        node += [(rise + 150.0, VDD), (rise + 250.0, 0.0)]
        node += [(rise + PERIOD_PS / 2, 0.0), (rise + PERIOD_PS / 2 + reset_ps, VDD)]

    current = energy_fj * 1e-15 / (VDD * runner.PERIOD)
    waves = {
        "time": time_ps * 1e-12,
        "clk": ramp(clock, time_ps),
        "clki": ramp(clock, time_ps - 100.0),
        "outp": ramp(high["outp"], time_ps),
        "outn": ramp(high["outn"], time_ps),
        "valid": ramp(valid, time_ps),
        "supply": np.full_like(time_ps, -current),
    }
    for name in runner.RESET_NODES:
        waves[name] = ramp(node, time_ps)
    waves["y"] = ramp(node, time_ps - y_lag_ps) - residue_v
    waves["q"] = waves["q"] - residue_v
    waves["claimp"] = waves["outp"]
    waves["claimn"] = waves["outn"]
    return waves


SEQUENCE = (0.001, -0.001)


def test_a_clean_run_passes():
    result = runner.measure(synthetic(SEQUENCE, [450.0, 450.0]), VDD, SEQUENCE)
    assert result["failures"] == []
    assert result["over_limits"] == []
    assert result["summary"]["delay_positive_ps"] == pytest.approx(450.0, abs=0.5)
    assert result["summary"]["energy_fj"] == pytest.approx(100.0, rel=1e-3)


def test_delay_just_past_the_limit_fails():
    limit = runner.DELAY_LIMIT_PS
    inside = runner.measure(synthetic(SEQUENCE, [limit - 0.5, 400.0]), VDD, SEQUENCE)
    past = runner.measure(synthetic(SEQUENCE, [limit + 0.5, 400.0]), VDD, SEQUENCE)
    assert inside["over_limits"] == []
    assert any("delay" in text for text in past["over_limits"])
    assert past["failures"] == []


def test_delay_is_the_later_of_output_and_valid():
    result = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], valid_lead_ps=40.0), VDD, SEQUENCE)
    assert result["summary"]["delay_positive_ps"] == pytest.approx(490.0, abs=0.5)


def test_reset_time_is_taken_from_the_falling_edge():
    result = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], reset_ps=300.0, y_lag_ps=100.0), VDD, SEQUENCE)
    assert result["failures"] == []
    assert result["summary"]["reset_ps"] == pytest.approx(400.0, abs=1.0)


def test_reset_just_past_the_clock_edge_fails():
    # y reaches the supply y_lag_ps after x, which ramps from 0 V over reset_ps from the falling edge
    lag = PERIOD_PS / 2 - 300.0
    inside = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], y_lag_ps=lag - 1.0), VDD, SEQUENCE)
    past = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], y_lag_ps=lag + 1.0), VDD, SEQUENCE)
    assert inside["failures"] == []
    assert inside["summary"]["reset_ps"] == pytest.approx(PERIOD_PS / 2 - 1.0, abs=1.0)
    assert past["summary"]["reset_ps"] is None
    assert any("x and y" in failure for failure in past["failures"])


def test_energy_just_past_the_limit_fails():
    limit = runner.ENERGY_LIMIT_FJ
    inside = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], energy_fj=limit - 0.2), VDD, SEQUENCE)
    past = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], energy_fj=limit + 0.2), VDD, SEQUENCE)
    assert inside["over_limits"] == []
    assert any("energy" in text for text in past["over_limits"])
    assert past["failures"] == []


def test_residue_just_past_the_limit_fails():
    limit = runner.RESIDUE_LIMIT
    inside = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], residue_v=limit * 0.95), VDD, SEQUENCE)
    past = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], residue_v=limit * 1.05), VDD, SEQUENCE)
    assert inside["failures"] == []
    assert inside["summary"]["residue_xy_mv"] == pytest.approx(limit * 0.95e3, rel=1e-3)
    assert any("x and y" in failure for failure in past["failures"])


def test_residue_of_either_sign_counts():
    result = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], residue_v=-2 * runner.RESIDUE_LIMIT), VDD, SEQUENCE)
    assert result["summary"]["residue_xy_mv"] == pytest.approx(2 * runner.RESIDUE_LIMIT * 1e3, rel=1e-3)
    assert any("x and y" in failure for failure in result["failures"])


def test_valid_before_the_outputs_agree_fails():
    result = runner.measure(synthetic(SEQUENCE, [450.0, 450.0], valid_lead_ps=40.0), VDD, SEQUENCE)
    assert any("before the outputs agreed" in failure for failure in result["failures"])


@pytest.mark.parametrize("values, pick, expected", [
    ([410.0, 455.0], max, 455.0),
    ([455.0, 410.0], max, 455.0),
    ([12.0, -3.0], min, -3.0),
    ([-3.0, 12.0], min, -3.0),
])
def test_worst_in_both_orders(values, pick, expected):
    assert runner.worst(values, pick) == expected


def test_worst_with_a_missing_figure_is_missing():
    assert runner.worst([410.0, None]) is None
    assert runner.worst([]) is None


@pytest.mark.parametrize("delays", [[420.0, 400.0, 470.0, 400.0], [470.0, 400.0, 420.0, 400.0]])
def test_worst_delay_of_a_run_in_both_orders(delays):
    sequence = (0.001, -0.001, 0.001, -0.001)
    result = runner.measure(synthetic(sequence, delays), VDD, sequence)
    assert result["summary"]["delay_positive_ps"] == pytest.approx(470.0, abs=0.5)


def test_a_truncated_run_fails():
    waves = synthetic(SEQUENCE, [450.0, 450.0])
    keep = waves["time"] < 2 * runner.PERIOD
    with pytest.raises(runner.MeasurementError):
        runner.measure({name: values[keep] for name, values in waves.items()}, VDD, SEQUENCE)


def write_waves(path, rows, names=None):
    names = names or list(runner.COLUMNS.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(runner.BenchError):
        runner.load_waves(tmp_path / "waves.txt")


def test_garbled_value_fails(tmp_path):
    row = ["1e-12"] + ["0.5"] * (len(runner.COLUMNS) - 1)
    write_waves(tmp_path / "waves.txt", [["0"] * len(runner.COLUMNS), row, row[:-1] + ["0.5x"]])
    with pytest.raises(runner.BenchError):
        runner.load_waves(tmp_path / "waves.txt")


def test_short_row_fails(tmp_path):
    row = ["1e-12"] + ["0.5"] * (len(runner.COLUMNS) - 1)
    write_waves(tmp_path / "waves.txt", [["0"] * len(runner.COLUMNS), row, row[:-2]])
    with pytest.raises(runner.BenchError):
        runner.load_waves(tmp_path / "waves.txt")


def test_missing_column_fails(tmp_path):
    names = [name for name in runner.COLUMNS.values() if name != "v(valid)"]
    rows = [[f"{index}e-12"] + ["0.5"] * (len(names) - 1) for index in range(3)]
    write_waves(tmp_path / "waves.txt", rows, names)
    with pytest.raises(runner.BenchError):
        runner.load_waves(tmp_path / "waves.txt")


@pytest.mark.parametrize("delays", [[420.0, 400.0, 470.0, 400.0], [470.0, 400.0, 420.0, 400.0]])
def test_stage_table_shows_the_slowest_decision_in_both_orders(delays):
    sequence = (0.001, -0.001, 0.001, -0.001)
    result = runner.measure(synthetic(sequence, delays), VDD, sequence)
    row = runner.stage_table([(("tt_27", VDD), result)]).splitlines()[3].split()
    assert row[3 + runner.STAGES.index("valid")] == "470"


@pytest.mark.parametrize("shortened", [0, 1])
def test_shortest_clock_phases_at_the_pin(shortened):
    waves = synthetic(SEQUENCE, [450.0, 450.0])
    time_ps = waves["time"] * 1e12
    rises = [(index + 0.5) * PERIOD_PS for index in range(len(SEQUENCE) + 1)]
    clock = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        fall = rise + PERIOD_PS / 2 - (100.0 if index == shortened else 0.0)
        edge(clock, rise, 0.0, VDD)
        edge(clock, fall, VDD, 0.0)
    waves["clk"] = ramp(clock, time_ps)
    summary = runner.measure(waves, VDD, SEQUENCE)["summary"]
    assert summary["clock_high_ps"] == pytest.approx(PERIOD_PS / 2 - 100.0, abs=0.01)
    assert summary["clock_low_ps"] == pytest.approx(PERIOD_PS / 2, abs=0.01)
