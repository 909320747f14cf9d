import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("repeatability_run", ROOT / "studies/repeatability/run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

TRIP = 0.4
TAU = 60.0


def runs(**changes):
    """Three equal runs of a point, with changes given as run_figure=value."""
    found = {name: {"trip_mv": TRIP, "tau_plus_ps": TAU, "tau_minus_ps": TAU, "tau_ps": TAU}
             for name in ("first", "second", "reversed")}
    for key, value in changes.items():
        name, figure = key.split("_", 1)
        found[name][figure] = value
    return found


def spread(found, figure):
    return next(one for one in run.compare(found) if one.figure == figure)


# Comparison

def test_equal_runs_meet_every_limit():
    assert all(one.met and one.spread == 0 for one in run.compare(runs()))


@pytest.mark.parametrize("offset_uv, met", [(0.99, True), (1.01, False)])
def test_trip_limit(offset_uv, met):
    found = spread(runs(second_trip_mv=TRIP + offset_uv * 1e-3), "trip_mv")
    assert found.met is met
    assert found.spread == pytest.approx(offset_uv * 1e-3)


@pytest.mark.parametrize("figure", ["tau_plus_ps", "tau_minus_ps", "tau_ps"])
@pytest.mark.parametrize("percent, met", [(1.99, True), (2.01, False)])
def test_tau_limit(figure, percent, met):
    found = spread(runs(**{f"reversed_{figure}": TAU * (1 + percent / 100)}), figure)
    assert found.met is met
    assert found.spread == pytest.approx(percent / 100)


def test_tau_is_relative_to_the_smaller_run():
    # 61.2 against 60 is 2 percent of 60, but only 1.96 percent of 61.2
    found = spread(runs(first_tau_ps=61.2 + 1e-6), "tau_ps")
    assert not found.met


@pytest.mark.parametrize("changes, pair", [
    ({"first_trip_mv": TRIP - 0.8e-3, "reversed_trip_mv": TRIP + 0.5e-3}, ("first", "reversed")),
    ({"first_trip_mv": TRIP + 0.5e-3, "reversed_trip_mv": TRIP - 0.8e-3}, ("first", "reversed")),
    ({"first_trip_mv": TRIP - 1.3e-3, "reversed_trip_mv": TRIP - 0.2e-3}, ("first", "second")),
    ({"second_trip_mv": TRIP + 1.3e-3, "first_trip_mv": TRIP + 0.2e-3}, ("second", "reversed")),
    ({"reversed_trip_mv": TRIP + 1.3e-3, "second_trip_mv": TRIP + 0.2e-3}, ("first", "reversed")),
])
def test_trip_worst_pair_in_either_order(changes, pair):
    found = spread(runs(**changes), "trip_mv")
    assert found.pair == pair
    assert found.spread == pytest.approx(1.3e-3)
    assert not found.met


@pytest.mark.parametrize("changes", [
    {"first_tau_minus_ps": 59.0, "second_tau_minus_ps": 61.0},
    {"first_tau_minus_ps": 61.0, "second_tau_minus_ps": 59.0},
])
def test_tau_worst_pair_in_either_order(changes):
    found = spread(runs(**changes), "tau_minus_ps")
    assert found.pair == ("first", "second")
    assert found.spread == pytest.approx(2 / 59)
    assert not found.met


def test_nan_is_a_miss_that_names_the_run():
    found = run.compare(runs(second_tau_plus_ps=None))
    tau_plus = next(one for one in found if one.figure == "tau_plus_ps")
    assert not tau_plus.met
    assert tau_plus.missing == ("second",)
    assert "second" in run.spread_text(tau_plus)
    assert all(one.met for one in found if one.figure != "tau_plus_ps")


# post.log

def test_missing_post_log_stops_the_study(tmp_path):
    with pytest.raises(run.StudyError, match="post.log"):
        run.read_run(tmp_path)


def test_unparsable_post_log_stops_the_study(tmp_path):
    (tmp_path / "post.log").write_text("trip_mv = 0.4\ntau_ps is 60\n")
    with pytest.raises(run.StudyError, match="not a figure"):
        run.read_run(tmp_path)


def test_post_log_nan_reads_as_none(tmp_path):
    (tmp_path / "post.log").write_text("note: tau plus: no trip point\ntrip_mv = nan\n"
                                       "tau_plus_ps = nan\ntau_minus_ps = 60\ntau_ps = nan\n")
    figures, notes = run.read_run(tmp_path)
    assert figures["trip_mv"] is None and figures["tau_minus_ps"] == 60
    assert notes == ["tau plus: no trip point"]


# Deck rewrite

DECK = "* bench\nlet index = 0\nforeach step 10m 1m 100u 10u\n  let index = index + 1\nend\n.endc\n"


def test_reverse_changes_only_the_step_line():
    reversed_deck = run.reverse_steps(DECK)
    before, after = DECK.splitlines(keepends=True), reversed_deck.splitlines(keepends=True)
    assert len(before) == len(after)
    assert [index for index, (one, other) in enumerate(zip(before, after)) if one != other] == [2]
    assert after[2] == "foreach step 10u 100u 1m 10m\n"


def test_reverse_keeps_line_ends_and_the_real_deck():
    assert run.reverse_steps(DECK.replace("\n", "\r\n")).count("\r\n") == DECK.count("\n")
    text = (ROOT / "benches/decision.sp").read_text()
    assert run.reverse_steps(text) == text.replace("foreach step 10m 1m 100u 10u", "foreach step 10u 100u 1m 10m")


@pytest.mark.parametrize("deck", [
    DECK.replace("foreach step 10m 1m 100u 10u\n", ""),
    DECK.replace("foreach step", "* foreach step"),
    DECK + "foreach step 1m 10m\nend\n",
])
def test_reverse_needs_exactly_one_step_line(deck):
    with pytest.raises(run.StudyError, match="'foreach step' lines"):
        run.reverse_steps(deck)
