import importlib.util
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

from decision import BenchError  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run = load("speed_run", "studies/speed/run.py")
staircase = load("speed_staircase", "studies/speed/staircase.py")

VDD = 1.2
EDGE = 20e-12
FIRST = 100e-12
LEVELS = np.arange(-24, 25) * 1e-3
COLUMNS = ("source", "difference", "outp", "outn", "valid", "xdut.x", "xdut.y")


def ramp(time, start, low, high, width=EDGE):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


# Staircase

def staircase_waves(signs, levels=LEVELS, phase=1.5e-9, step=10e-12):
    """A staircase run whose outputs take each sign 200 ps into its evaluate phase and hold it."""
    period = 2 * phase
    time = np.arange(0.0, FIRST + len(signs) * period, step)
    source = np.zeros_like(time)
    difference = np.full_like(time, levels[0])
    outp = np.zeros_like(time)
    for index, (level, sign) in enumerate(zip(levels, signs)):
        edge = FIRST + index * period
        source += ramp(time, edge - EDGE / 2, 0, VDD) - ramp(time, edge + phase - EDGE / 2, 0, VDD)
        if index:
            difference = np.where(time >= edge - phase / 2, level, difference)
        outp = np.where(time >= edge + 200e-12, VDD * (sign > 0) + VDD / 2 * (sign == 0), outp)
    outn = np.where(np.isclose(outp, VDD / 2), VDD / 2, VDD - outp)
    return {"time": time, "source": source, "difference": difference, "outp": outp, "outn": outn,
            "valid": np.zeros_like(time), "x": np.full_like(time, VDD), "y": np.full_like(time, VDD)}


def write_waves(path, waves):
    names = ["time"] + [f"v({name})" for name in COLUMNS]
    keys = ["time"] + [{"xdut.x": "x", "xdut.y": "y"}.get(name, name) for name in COLUMNS]
    rows = np.column_stack([waves[key] for key in keys])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
                    + "\n")


def signs_switching_at(level_mv):
    return [1 if level >= level_mv * 1e-3 - 1e-9 else -1 for level in LEVELS]


def trip_of(signs):
    return staircase.trip(staircase.decisions(staircase_waves(signs), VDD))


@pytest.mark.parametrize("first_positive, expected", [(3, 2.5), (24, 23.5), (-23, -23.5)])
def test_staircase_switch_inside_the_range(first_positive, expected):
    value, note = trip_of(signs_switching_at(first_positive))
    assert note is None
    assert value * 1e3 == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first_positive", [25, -24])
def test_staircase_switch_just_outside_the_range(first_positive):
    value, note = trip_of(signs_switching_at(first_positive))
    assert value is None
    assert "outside the staircase" in note


def test_staircase_that_is_not_monotonic():
    signs = signs_switching_at(0)
    signs[10] = 1
    value, note = trip_of(signs)
    assert value is None
    assert "do not switch once" in note


def test_staircase_from_positive_to_negative():
    value, note = trip_of([-sign for sign in signs_switching_at(0)])
    assert value is None
    assert "do not switch once" in note


def test_staircase_with_an_undecided_phase():
    signs = signs_switching_at(0)
    signs[30] = 0
    value, note = trip_of(signs)
    assert value is None
    assert "no decision" in note


def test_staircase_main_prints_the_trip(tmp_path, capsys):
    write_waves(tmp_path / "staircase", staircase_waves(signs_switching_at(-4)))
    staircase.main([str(tmp_path), "--vdd", str(VDD)])
    assert capsys.readouterr().out.splitlines() == ["trip_mv = -4.5"]


def test_staircase_main_prints_nan_with_a_note(tmp_path, capsys):
    write_waves(tmp_path / "staircase", staircase_waves([-1] * len(LEVELS)))
    staircase.main([str(tmp_path), "--vdd", str(VDD)])
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("note: ")
    assert printed[1] == "trip_mv = nan"


def test_staircase_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        staircase.main([str(tmp_path), "--vdd", str(VDD)])
    assert stop.value.code != 0


def test_staircase_garbled_file_fails(tmp_path):
    write_waves(tmp_path / "staircase", staircase_waves(signs_switching_at(0)))
    lines = (tmp_path / "staircase").read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "garbage")
    (tmp_path / "staircase").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as stop:
        staircase.main([str(tmp_path), "--vdd", str(VDD)])
    assert stop.value.code != 0


def test_staircase_with_uneven_steps_fails():
    levels = LEVELS.copy()
    levels[20] += 0.5e-3
    with pytest.raises(BenchError):
        staircase.trip(staircase.decisions(staircase_waves(signs_switching_at(0), levels), VDD))


# Stage times

def history_waves(step=7e-12):
    """Two cycles, with the 1 mV phase from 1662.5 ps, where x falls first and the latch splits at 300 ps."""
    phase = 781.25e-12
    second = FIRST + 2 * phase
    time = np.arange(0.0, second + 1e-9, step)
    source = (ramp(time, FIRST - EDGE / 2, 0, VDD) - ramp(time, FIRST + phase - EDGE / 2, 0, VDD)
              + ramp(time, second - EDGE / 2, 0, VDD))
    after = [second, second + 150e-12, second + 200e-12, second + 400e-12, second + 1e-9]
    x = np.interp(time, [0.0] + after, [1.15, 1.15, 1.09, 1.04, 0.04, 0.0])
    y = np.interp(time, [0.0] + after[:3], [VDD, VDD, 1.16, 1.14])
    return {"time": time, "source": source, "x": x, "y": y}


def test_stage_times_of_a_known_waveform():
    clock, latch, notes = run.stage_times(history_waves(), VDD, 1)
    assert clock * 1e12 == pytest.approx(150, abs=1)
    assert latch * 1e12 == pytest.approx(150, abs=1)
    assert notes == []


def test_stage_times_note_a_wrong_split():
    _, _, notes = run.stage_times(history_waves(), VDD, -1)
    assert notes == ["the latch split the wrong way"]


def test_stage_times_without_a_split():
    waves = history_waves()
    waves["x"] = np.maximum(waves["x"], 0.9)
    clock, latch, notes = run.stage_times(waves, VDD, 1)
    assert clock * 1e12 == pytest.approx(150, abs=1)
    assert latch is None
    assert notes == ["x and y never came half a supply apart"]


def test_stage_times_after_a_reset_that_did_not_finish():
    waves = history_waves()
    waves["y"] = np.where(waves["time"] > 1e-9, 0.45, waves["y"])
    clock, latch, notes = run.stage_times(waves, VDD, -1)
    assert clock * 1e12 == pytest.approx(150, abs=1)
    assert latch == 0
    assert notes == ["x and y were already half a supply apart when the clock stage ended"]


@pytest.mark.parametrize("delays, expected", [({"plus": 700.0, "minus": 650.0}, "plus"),
                                              ({"plus": 650.0, "minus": 700.0}, "minus"),
                                              ({"plus": 650.0, "minus": None}, "minus"),
                                              ({"plus": None, "minus": 650.0}, "plus")])
def test_slower_side(delays, expected):
    stages = {side: {"clock": 100.0, "latch": 100.0} for side in delays}
    assert run.slower_side(delays, stages) == expected


def test_slower_side_without_delays_takes_the_later_split():
    stages = {"plus": {"clock": 100.0, "latch": 150.0}, "minus": {"clock": 100.0, "latch": 200.0}}
    assert run.slower_side({"plus": None, "minus": None}, stages) == "minus"


# post.log

def post_text(**changes):
    figures = {name: 1.5 for name in run.FIGURES} | changes
    lines = ["note: delay plus: the outputs do not hold the right decision at the end of the phase"]
    lines += [f"{name} = {value}" for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_post_log_is_read(tmp_path):
    (tmp_path / "post.log").write_text(post_text(delay_ps="nan"))
    figures, notes = run.read_figures(tmp_path / "post.log", run.FIGURES)
    assert figures["delay_ps"] is None
    assert figures["tau_ps"] == 1.5
    assert notes == ["delay plus: the outputs do not hold the right decision at the end of the phase"]


def test_post_log_with_a_figure_missing_fails(tmp_path):
    (tmp_path / "post.log").write_text(post_text(energy_fj=None))
    with pytest.raises(BenchError, match="energy_fj"):
        run.read_figures(tmp_path / "post.log", run.FIGURES)


@pytest.mark.parametrize("line", ["decision: sequence: no waveform rows", "tau_ps = fast", "tau_ps 63.2"])
def test_post_log_with_a_garbled_line_fails(tmp_path, line):
    (tmp_path / "post.log").write_text(post_text() + line + "\n")
    with pytest.raises(BenchError):
        run.read_figures(tmp_path / "post.log", run.FIGURES)


def test_post_log_that_is_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        run.read_figures(tmp_path / "post.log", run.FIGURES)


# signoff calls

def test_signoff_exit_one_is_normal(tmp_path):
    run.run_signoff([sys.executable, "-c", "import sys; sys.exit(1)"], tmp_path / "call.log")


def test_signoff_other_exit_stops(tmp_path):
    with pytest.raises(run.StudyError, match="exited with 2"):
        run.run_signoff([sys.executable, "-c", "import sys; sys.exit(2)"], tmp_path / "call.log")


def staircase_samples(folder, seeds, trips, same_waves=False):
    for index, (seed, trip) in enumerate(zip(seeds, trips), 1):
        sample = folder / "spec" / "staircase" / f"tt_27_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.sp").write_text(f"* run\n.option seed={seed} \n")
        (sample / "post.log").write_text(f"trip_mv = {trip}\n")
        (sample / "staircase").write_text("same\n" if same_waves else f"sample {index}\n")


def test_offset_over_the_samples(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "OFFSET_SAMPLES", 3)
    staircase_samples(tmp_path, [1, 2, 3], [-1.5, 0.5, 4.5])
    offset = run.measure_offset(tmp_path)
    assert offset["seeds"] == [1, 2, 3]
    assert offset["sigma_mv"] == pytest.approx(np.std([-1.5, 0.5, 4.5], ddof=1))
    assert (offset["mean_mv"], offset["min_mv"], offset["max_mv"]) == pytest.approx((7 / 6, -1.5, 4.5))


@pytest.mark.parametrize("seeds, same_waves", [([1, 1, 2], False), ([1, 2, 3], True)])
def test_offset_samples_that_do_not_differ_fail(tmp_path, monkeypatch, seeds, same_waves):
    monkeypatch.setattr(run, "OFFSET_SAMPLES", 3)
    staircase_samples(tmp_path, seeds, [-1.5, 0.5, 4.5], same_waves)
    with pytest.raises(run.StudyError):
        run.measure_offset(tmp_path)


# Summary

def result(values):
    """An attempt whose delay, energy and stale valid time take values at ss_m40 and tt_27 in that order."""
    points = []
    for (corner, vdd), role in [(point, "speed") for point in run.SPEED_POINTS] + [(run.HOT_POINTS[0], "hot")]:
        figures = {name: 0.0 for name in run.FIGURES}
        if (corner, vdd) in run.DELAY_POINTS:
            value = values[run.DELAY_POINTS.index((corner, vdd))]
            figures.update(delay_ps=value, energy_fj=value, valid_stale_ps=value)
        points.append({"corner": corner, "vdd": vdd, "role": role, "figures": figures})
    return {"attempt": "made_up", "points": points, "offset": {"sigma_mv": 2.0}}


@pytest.mark.parametrize("values", [(900.0, 500.0), (500.0, 900.0)])
def test_summary_takes_the_worst_in_either_order(values):
    row = run.summary_row(result(values))
    assert row["delay_ps"] == row["energy_fj"] == row["valid_stale_ps"] == 900.0
    assert (row["delay_ss_m40_ps"], row["delay_tt_27_ps"]) == values


def test_summary_counts_the_hot_points_for_valid_only():
    data = result((500.0, 600.0))
    data["points"][-1]["figures"].update(delay_ps=2000.0, valid_stale_ps=2000.0)
    row = run.summary_row(data)
    assert row["delay_ps"] == 600.0
    assert row["valid_stale_ps"] == 2000.0


def test_summary_worst_with_a_missing_value():
    assert run.summary_row(result((None, 500.0)))["delay_ps"] is None
