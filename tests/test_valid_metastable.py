import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("valid_metastable", ROOT / "studies/valid_metastable/run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

SUPPLY = 1.2
HALF = SUPPLY / 2
STEP = 1e-12


def waveforms(valid, x=None, y=None, outp=None, outn=None, claimp=None, claimn=None):
    """Columns on a 1 ps step, with the latch undecided and the outputs at P unless given."""
    count = len(valid)
    return {
        "time": [index * STEP for index in range(count)],
        study.CLOCK: [SUPPLY] * count,
        study.NODE_X: x or [0.66] * count,
        study.NODE_Y: y or [0.66] * count,
        study.CLAIM_P: claimp or [0.0] * count,
        study.CLAIM_N: claimn or [0.0] * count,
        study.OUTP: outp or [SUPPLY] * count,
        study.OUTN: outn or [0.0] * count,
        study.VALID: valid,
    }


def whole(data):
    return (0.0, data["time"][-1])


def write_file(path, names, rows):
    lines = [" ".join(names)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Valid against the undecided latch

def test_valid_just_above_half_supply_counts():
    data = waveforms([HALF + 1e-6] * 4 + [0.0])
    assert study.measure(data, SUPPLY, whole(data))["valid_undecided_ps"] == pytest.approx(4.0)


def test_valid_just_below_half_supply_does_not_count():
    data = waveforms([HALF - 1e-6] * 4 + [0.0])
    assert study.measure(data, SUPPLY, whole(data))["valid_undecided_ps"] == 0


def test_split_just_below_limit_is_undecided():
    count = 5
    data = waveforms([SUPPLY] * count, x=[0.6] * count, y=[0.6 + 0.0999] * count)
    figures = study.measure(data, SUPPLY, whole(data))
    assert figures["valid_undecided_ps"] == pytest.approx(4.0)
    assert figures["decision"] is None
    assert figures["valid_stale_ps"] is None


def test_split_just_past_limit_is_decided():
    count = 5
    data = waveforms([SUPPLY] * count, x=[0.6] * count, y=[0.6 + 0.1001] * count)
    figures = study.measure(data, SUPPLY, whole(data))
    assert figures["valid_undecided_ps"] == 0
    assert figures["decision"] == "P"
    assert figures["claim_peak_undecided_v"] is None


def test_only_the_window_counts():
    data = waveforms([SUPPLY] * 10)
    assert study.measure(data, SUPPLY, (2 * STEP, 5 * STEP))["valid_undecided_ps"] == pytest.approx(3.0)


def test_empty_window_fails():
    data = waveforms([0.0] * 4)
    with pytest.raises(study.StudyError):
        study.measure(data, SUPPLY, (10 * STEP, 20 * STEP))


@pytest.mark.parametrize("valid", [[0.2, 1.3, 0.4, 0.0], [0.0, 0.4, 1.3, 0.2]])
def test_valid_peak_is_the_greatest_in_either_order(valid):
    data = waveforms(valid)
    assert study.measure(data, SUPPLY, whole(data))["valid_peak_v"] == 1.3


@pytest.mark.parametrize("claimp, claimn", [([0.2, 0.9, 0.1], [0.5, 0.3, 0.0]), ([0.5, 0.3, 0.0], [0.2, 0.9, 0.1])])
def test_claim_peak_takes_either_claim(claimp, claimn):
    data = waveforms([0.0] * 4, claimp=claimp + [0.0], claimn=claimn + [0.0])
    assert study.measure(data, SUPPLY, whole(data))["claim_peak_undecided_v"] == 0.9


@pytest.mark.parametrize("valid", [[0.2, 0.9, 0.4, 1.1, 0.0, 0.0], [0.4, 0.2, 0.9, 0.0, 1.1, 0.0]])
def test_valid_peak_while_undecided_leaves_out_the_decided_part(valid):
    # Decided from the fourth sample on
    x = [0.66] * 3 + [0.2] * 3
    y = [0.66] * 3 + [1.0] * 3
    figures = study.measure(waveforms(valid, x=x, y=y), SUPPLY, (0.0, 5 * STEP))
    assert figures["valid_peak_undecided_v"] == 0.9
    assert figures["valid_peak_v"] == 1.1


# Valid against the outputs

def test_valid_with_outputs_behind_the_final_decision_is_stale():
    # The latch ends at N while the outputs still show P for the first three samples
    x = [0.66, 0.66, 1.2, 1.2, 1.2, 1.2]
    y = [0.66, 0.66, 0.0, 0.0, 0.0, 0.0]
    outp = [SUPPLY, SUPPLY, SUPPLY, 0.0, 0.0, 0.0]
    outn = [0.0, 0.0, 0.0, SUPPLY, SUPPLY, SUPPLY]
    data = waveforms([SUPPLY] * 6, x=x, y=y, outp=outp, outn=outn)
    figures = study.measure(data, SUPPLY, whole(data))
    assert figures["decision"] == "N"
    assert figures["valid_stale_ps"] == pytest.approx(3.0)
    assert figures["valid_undecided_ps"] == pytest.approx(2.0)
    assert figures["undecided_for_ps"] == pytest.approx(2.0)


def test_valid_with_both_outputs_on_one_side_counts_as_equal():
    outp = [SUPPLY, HALF - 1e-6, HALF - 1e-6, HALF + 1e-6, HALF + 1e-6, SUPPLY]
    outn = [0.0, 0.0, 0.0, HALF + 1e-6, HALF - 1e-6, 0.0]
    data = waveforms([SUPPLY] * 6, outp=outp, outn=outn)
    assert study.measure(data, SUPPLY, whole(data))["valid_outputs_equal_ps"] == pytest.approx(3.0)


def test_outputs_on_one_side_show_no_decision():
    assert study.outputs_show(0.7, 0.7, SUPPLY) is None
    assert study.outputs_show(SUPPLY, 0.0, SUPPLY) == "P"
    assert study.outputs_show(0.0, SUPPLY, SUPPLY) == "N"


@pytest.mark.parametrize("x, y, side", [(0.45, 0.6, "P"), (0.6, 0.45, "N"), (0.55, 0.6, None), (0.6, 0.55, None)])
def test_decision_in_both_orders(x, y, side):
    assert study.decision(x, y) == side


# Clock phases

def test_second_evaluate_phase_from_the_clock():
    clock = [0, 0, SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY, SUPPLY, 0]
    data = waveforms([0.0] * len(clock))
    data[study.CLOCK] = clock
    start, end = study.evaluate_phase(data, SUPPLY, 2)
    assert start == pytest.approx(5.5 * STEP)
    assert end == pytest.approx(8.5 * STEP)


def test_missing_evaluate_phase_fails():
    data = waveforms([0.0] * 4)
    data[study.CLOCK] = [0, SUPPLY, SUPPLY, 0]
    with pytest.raises(study.StudyError):
        study.evaluate_phase(data, SUPPLY, 2)


# Waveform files

def test_waveform_file_is_read_by_column_name(tmp_path):
    path = tmp_path / "waveforms.txt"
    write_file(path, study.COLUMNS, [[index * 1e-12] + [0.5] * (len(study.COLUMNS) - 1) for index in range(3)])
    data = study.read_waveforms(path)
    assert data["time"] == [0.0, 1e-12, 2e-12]
    assert data[study.VALID] == [0.5] * 3


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_waveforms(tmp_path / "waveforms.txt")


@pytest.mark.parametrize("damage", ["empty", "no_column", "short_row", "word", "nan", "time_back", "one_row"])
def test_garbled_waveform_file_fails(tmp_path, damage):
    names = list(study.COLUMNS)
    rows = [[index * 1e-12] + [0.5] * (len(names) - 1) for index in range(3)]
    if damage == "no_column":
        names.remove(study.VALID)
        rows = [row[:-1] for row in rows]
    elif damage == "short_row":
        rows[1] = rows[1][:-2]
    elif damage == "word":
        rows[1][3] = "0.5.1"
    elif damage == "nan":
        rows[1][3] = "nan"
    elif damage == "time_back":
        rows[2][0] = 0.0
    elif damage == "one_row":
        rows = rows[:1]
    path = tmp_path / "waveforms.txt"
    if damage == "empty":
        path.write_text("")
    else:
        write_file(path, names, rows)
    with pytest.raises(study.StudyError):
        study.read_waveforms(path)


# Plain claims in a copy of the netlist

NETLIST = """.SUBCKT sar_comparator_latch
+ clki inp inn x y vdd vss
.ENDS

.SUBCKT sar_comparator_claims
+ x y claimp claimn vdd vss
xclaimp_n
+ claimp x vss vss
.ENDS

.SUBCKT sar_comparator
+ clk inp inn outp outn valid vdd vss
.ENDS
"""


def test_claims_subcircuit_is_cut_out():
    text = study.without_claims(NETLIST)
    assert "sar_comparator_claims" not in text
    assert ".SUBCKT sar_comparator_latch" in text and ".SUBCKT sar_comparator\n" in text


def test_netlist_without_claims_fails():
    with pytest.raises(study.StudyError):
        study.without_claims(NETLIST.replace("sar_comparator_claims", "sar_comparator_other"))


def test_plain_claims_take_the_sizes_file_widths():
    devices = {"claim_n": {"model": "nfet_01v8", "w": 0.84, "l": 0.15, "nf": 2},
               "claim_p": {"model": "pfet_01v8_lvt", "w": 0.84, "l": 0.35, "nf": 1}}
    lines = study.claim_parameters(devices)
    assert ".param claim_n_w=0.42 claim_n_l=0.15 claim_n_m=2" in lines
    assert ".param claim_p_w=0.84 claim_p_l=0.35 claim_p_m=1" in lines


def test_plain_claims_refuse_another_model():
    devices = {"claim_n": {"model": "nfet_01v8_lvt", "w": 0.42, "l": 0.15, "nf": 1},
               "claim_p": {"model": "pfet_01v8_lvt", "w": 0.84, "l": 0.35, "nf": 1}}
    with pytest.raises(study.StudyError):
        study.claim_parameters(devices)
