import importlib.util

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("second_check", ROOT / "studies/second_check/check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

NETLIST = """* two blocks under the top cell
.SUBCKT inverter
+ a z vdd vss
xn
+ z a vss vss
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='int((nf+1)/2) * w/nf * 0.29' mult='1' m='1'
xp
+ z a vdd vdd
+ sky130_fd_pr__pfet_01v8
+ w='2' l='0.15' mult='1' m='1'
.ENDS

.SUBCKT sar_comparator
+ clk out vdd vss
xfirst
+ clk middle vdd vss
+ inverter
* No parameters
xsecond
+ middle out vdd vss
+ inverter
.ENDS
"""


BUILT_TOP = """.SUBCKT sar_comparator
+ clk inp inn outp outn valid vdd vss
xlatch
+ clk inp inn x y vdd vss
+ sar_comparator_latch
xbuffers
+ x y xb yb xbb ybb vdd vss
+ sar_comparator_buffers
xoutputs
+ xb yb xbb ybb outp outn vdd vss
+ sar_comparator_outputs
xflag
+ clk xb yb xbb ybb outp outn valid vdd vss
+ sar_comparator_valid
.ENDS
"""


def quantities(**given):
    values = dict.fromkeys(check.QUANTITIES, 0.0)
    values.update(given)
    return values


def test_netlist_flattens_to_named_nets():
    devices = check.transistors(check.subcircuits(NETLIST))
    assert devices["xfirst.xn"] == ("sky130_fd_pr__nfet_01v8", {"d": "middle", "g": "clk", "s": "vss", "b": "vss"})
    assert devices["xsecond.xp"][1]["d"] == "out"
    assert check.device_name("xfirst.xn", "sky130_fd_pr__nfet_01v8") == "xfirst.xn.msky130_fd_pr__nfet_01v8"


def test_metered_top_needs_the_comparator_blocks():
    with pytest.raises(check.CheckError, match="not the blocks"):
        check.metered(check.subcircuits(NETLIST))


def test_metered_top_gives_each_block_its_own_supply():
    lines = check.metered(check.subcircuits(BUILT_TOP)).splitlines()
    assert lines[0] == (".subckt sar_comparator_metered clk inp inn outp outn valid "
                        "supply_latch supply_buffers supply_outputs supply_flag vss")
    assert lines[1] == "xlatch clk inp inn x y supply_latch vss sar_comparator_latch"
    assert lines[4] == "xflag clk xb yb xbb ybb outp outn valid supply_flag vss sar_comparator_valid"


def built_devices():
    """One made-up device on each net that the check names, and the devices it reads."""
    devices = {path: ("sky130_fd_pr__nfet_01v8_lvt", {"d": "x", "g": "y", "s": "xlatch.p", "b": "vss"})
               for path in (check.CROSS_N, check.CROSS_P) + check.PAIR}
    nets = (check.CLOCK_PIN,) + tuple(net for group in check.GROUPS.values() for net in group)
    for count, net in enumerate(nets):
        devices[f"xload.x{count}"] = ("sky130_fd_pr__nfet_01v8_lvt", {"d": net, "g": net, "s": "vss", "b": "vss"})
    return devices


def test_netlist_must_hold_the_built_blocks_nodes():
    check.check_netlist(built_devices())
    lacking = {path: device for path, device in built_devices().items() if device[1]["d"] != "xb"}
    with pytest.raises(check.CheckError, match="no xb in sar_comparator"):
        check.check_netlist(lacking)
    with pytest.raises(check.CheckError, match="xlatch.xcross_np"):
        check.check_netlist(check.transistors(check.subcircuits(NETLIST)))


@pytest.mark.parametrize("text", [
    "+ clk out vdd vss\n.SUBCKT sar_comparator\n.ENDS\n",
    ".SUBCKT sar_comparator clk vdd\nxfirst\n+ inverter\n.ENDS\n",
    ".SUBCKT sar_comparator clk vdd\nr1 clk vdd 1k\n.ENDS\n",
    ".SUBCKT sar_comparator_latch clk vdd\n.ENDS\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(check.CheckError):
        check.subcircuits(text)


def test_capacitance_matrix_places_overlaps_and_junctions():
    devices = {"xn": ("sky130_fd_pr__nfet_01v8", {"d": "x", "g": "y", "s": "p", "b": "vss"})}
    values = {"xn.msky130_fd_pr__nfet_01v8": quantities(cgg=2e-15, cdd=0.5e-15, cdg=-0.6e-15, cgdo=0.8e-15,
                                                         cgso=0.8e-15, capbd=1.2e-15)}
    matrix = check.capacitance_matrix(devices, values)
    assert matrix["x", "x"] == pytest.approx(0.5e-15 + 0.8e-15 + 1.2e-15)
    assert matrix["x", "y"] == pytest.approx(-0.6e-15 - 0.8e-15)
    assert matrix["y", "y"] == pytest.approx(2e-15 + 1.6e-15)
    free = check.capacitance_matrix(devices, values, channel_free=("xn",))
    assert free["x", "x"] == pytest.approx(1.2e-15)
    assert ("y", "y") not in free


def test_tau_and_degeneration_on_the_built_block_numbers():
    tau = check.regeneration_tau(31.25e-15 + 5.35e-15, 279.3e-6 + 77.2e-6)
    assert tau == pytest.approx(102.7e-12, rel=1e-3)
    gm_n = check.degenerated(279.327e-6, 33.7282e-6, 4.31133e-3)
    assert gm_n == pytest.approx(260.4e-6, rel=1e-3)
    refined = check.regeneration_tau(36.60e-15, gm_n + 77.2189e-6 - 18.4028e-6 - 7.32908e-6)
    assert refined == pytest.approx(117.4e-12, rel=2e-3)
    with pytest.raises(check.CheckError):
        check.regeneration_tau(1e-15, -1e-6)


def test_ramp_loss_limits():
    assert check.ramp_loss(1e-12, 1e-15) == pytest.approx(1.0, rel=1e-2)
    assert check.ramp_loss(1e-12, 1e-9) == pytest.approx(2e-3, rel=1e-2)
    assert check.ramp_loss(500 * 16.83e-15, 20e-12) == pytest.approx(0.520, abs=1e-3)
    assert check.ramp_loss(500 * 72.40e-15, 20e-12) == pytest.approx(0.839, abs=1e-3)


def test_hand_sum_on_the_built_block_numbers():
    assert check.node_energy(31.25e-15, 28.40e-15, 1.202) == pytest.approx(43.02e-15, rel=1e-3)
    assert check.node_energy(19.19e-15, 20.12e-15, 1.205) == pytest.approx(28.42e-15, rel=1e-3)
    pair = 2 * (61.39e-15 - 24.95e-15) * check.SUPPLY
    assert pair == pytest.approx(87.46e-15, rel=1e-3)
    clock = (40.81e-15 + 103.98e-15) / 2 * check.SUPPLY ** 2
    assert clock == pytest.approx(104.25e-15, rel=1e-3)


def test_rise_counts_only_upward_travel_inside_the_rails():
    assert check.rise([1.2, 0.3, 1.3, 0.8, 1.2]) == pytest.approx(1.3)
    assert check.rise([0.0, -0.2, 0.0]) == 0.0


def test_transition_times_a_ramp():
    time = [0.0, 1e-12, 11e-12, 20e-12]
    values = [0.0, 0.0, 1.2, 1.2]
    assert check.transition(np.array(time), np.array(values), 0.0, 20e-12, True) == pytest.approx(8e-12)
    assert check.transition(np.array(time), np.array(values), 0.0, 20e-12, False) is None


def test_pmos_gate_charge_changes_sign():
    assert check.gate_charge("sky130_fd_pr__pfet_01v8_lvt", 5e-15) == -5e-15
    assert check.gate_charge("sky130_fd_pr__nfet_03v3_nvt", 5e-15) == 5e-15


def test_points_are_read_by_name():
    text = "noise\npoint metastable\nxdut.x = 6.6e-01\ndevice xlatch.xtail.mnfet gm 6.1E-05\n"
    points = check.read_points(text)
    assert points["metastable"]["nodes"]["xdut.x"] == pytest.approx(0.66)
    assert points["metastable"]["devices"]["xlatch.xtail.mnfet"]["gm"] == pytest.approx(6.1e-5)


@pytest.mark.parametrize("text", [
    "point metastable\ndevice xlatch.xtail.mnfet gm \n",
    "point metastable\ndevice xlatch.xtail.mnfet gm 6.1E-0x5\n",
    "point metastable\nxdut.x = nan\n",
    "device xlatch.xtail.mnfet gm 6.1E-05\n",
    "point metastable\ndifferential 2.59E-14 -4.O3E-04\n",
])
def test_garbled_points_fail(text):
    with pytest.raises(check.CheckError):
        check.read_points(text)


def complete_points(devices):
    nodes = {"metastable": {"xdut.x": 0.596, "xdut.y": 0.596, "vtie#branch": -3e-16},
             "decided": {"xdut.x": 0.0, "xdut.y": 1.2}, "reset": {"xdut.x": 1.2, "xdut.y": 1.2, "held": 0.78}}
    values = {check.device_name(path, model): quantities() for path, (model, _) in devices.items()}
    return {point: {"nodes": nodes[point], "devices": values} for point in check.POINTS}


def test_points_need_the_admittance_of_the_latch_nodes():
    devices = check.transistors(check.subcircuits(NETLIST))
    points = complete_points(devices)
    with pytest.raises(check.CheckError, match="no admittance"):
        check.check_points(points, devices)
    parsed = check.read_points("point metastable\ndifferential 2.59E-14 -4.03E-04\n")
    points["metastable"]["differential"] = parsed["metastable"]["differential"]
    check.check_points(points, devices)
    assert points["metastable"]["differential"] == pytest.approx((2.59e-14, -4.03e-4))


def test_unbalanced_tie_fails():
    devices = check.transistors(check.subcircuits(NETLIST))
    points = complete_points(devices)
    points["metastable"]["differential"] = (36.9e-15, -296e-6)
    points["metastable"]["nodes"]["vtie#branch"] = 2e-6
    with pytest.raises(check.CheckError, match="not symmetric"):
        check.check_points(points, devices)
    del points["metastable"]["nodes"]["vtie#branch"]
    with pytest.raises(check.CheckError, match="no voltage for"):
        check.check_points(points, devices)


def test_reset_that_leaves_the_latch_low_fails():
    devices = check.transistors(check.subcircuits(NETLIST))
    points = complete_points(devices)
    points["metastable"]["differential"] = (36.9e-15, -296e-6)
    points["reset"]["nodes"]["xdut.y"] = 0.9
    with pytest.raises(check.CheckError, match="not metastable, decided and reset"):
        check.check_points(points, devices)


def sequence(extra_start, extra_stop):
    """A made-up replay of four 640 MHz cycles of -FS, +1 mV, -1 mV and +FS, with 10 uA from each supply."""
    time = np.arange(0.0, 6.5e-9, 10e-12)
    phase, edge = 781.25e-12, 20e-12
    edges = 100e-12 + 2 * phase * np.arange(4)
    source = np.zeros_like(time)
    for start in edges:
        source = np.maximum(source, np.interp(time, [start - edge / 2, start + edge / 2, start + phase - edge / 2,
                                                     start + phase + edge / 2], [0, check.SUPPLY, check.SUPPLY, 0],
                                              left=0, right=0))
    difference = np.select([time < edges[1] - phase / 2, time < edges[2] - phase / 2, time < edges[3] - phase / 2],
                           [-check.SUPPLY, 1e-3, -1e-3], check.SUPPLY)
    waves = {"time": time, "v(source)": source, "i(vclock)": np.zeros_like(time), "v(difference)": difference}
    for meter in check.METERS.values():
        waves[meter] = np.full_like(time, -1e-5)
    waves["i(vlatch_supply)"] -= np.interp(time, [extra_start - 10e-12, extra_start, extra_stop, extra_stop + 10e-12],
                                           [0, 1e-5, 1e-5, 0], left=0, right=0)
    return waves, edges


def test_worst_cycle_picks_the_costlier_1mv_cycle():
    waves, edges = sequence(3.3e-9, 4.7e-9)
    total, clock, start, stop = check.worst_cycle(waves)
    period = edges[3] - edges[2]
    assert (start, stop) == (pytest.approx(edges[2]), pytest.approx(edges[3]))
    assert clock == 0.0
    assert total == pytest.approx(check.SUPPLY * 1e-5 * (4 * period + 1.41e-9), rel=1e-3)


def test_worst_cycle_needs_two_1mv_cycles():
    waves, edges = sequence(3.3e-9, 4.7e-9)
    waves["v(difference)"] = np.where(waves["v(difference)"] == -1e-3, -5e-3, waves["v(difference)"])
    with pytest.raises(check.CheckError, match="1 cycles of 1 mV"):
        check.worst_cycle(waves)


def test_reset_hold_must_match_the_replay():
    waves = {"time": np.array([0.0, 1e-9, 2e-9]), "v(xdut.xlatch.common)": np.array([0.2, 0.78, 1.03])}
    points = {"reset": {"nodes": {"held": 0.78}}}
    assert check.check_hold(points, waves, 1e-9) == (0.78, pytest.approx(0.78))
    points["reset"]["nodes"]["held"] = 0.5
    with pytest.raises(check.CheckError, match="set vheld"):
        check.check_hold(points, waves, 1e-9)
    del points["reset"]["nodes"]["held"]
    with pytest.raises(check.CheckError, match="no voltage for held"):
        check.check_hold(points, waves, 1e-9)


def test_garbled_waveforms_fail(tmp_path):
    table = tmp_path / "sequence.txt"
    table.write_text("time v(clk)\n0 0\n1e-12 0.1\n2e-12 O.2\n")
    with pytest.raises(check.BenchError, match="sequence.txt:4"):
        check.read_columns(table)
    table.write_text("time v(clk)\n0 0\n1e-12 0.1\n2e-12\n")
    with pytest.raises(check.BenchError, match="1 fields"):
        check.read_columns(table)


def test_missing_device_fails():
    devices = check.transistors(check.subcircuits(NETLIST))
    points = {point: {"nodes": {}, "devices": {}} for point in check.POINTS}
    with pytest.raises(check.CheckError, match="devices missing"):
        check.check_points(points, devices)


def test_bench_figures_must_all_be_numbers(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: something\ntau_ps = 63.2122\nenergy_fj = 510.493\nclock_energy_fj = nan\n")
    with pytest.raises(check.CheckError, match="no value for clock_energy_fj"):
        check.bench_figures(log)
    log.write_text("tau_ps = 63.2122\n")
    with pytest.raises(check.BenchError, match="no figure energy_fj, clock_energy_fj"):
        check.bench_figures(log)
    with pytest.raises(check.BenchError):
        check.bench_figures(tmp_path / "missing.log")
