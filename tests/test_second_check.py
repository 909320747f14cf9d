import importlib.util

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


def test_tau_and_degeneration_on_the_first_cut_numbers():
    tau = check.regeneration_tau(21.57e-15 + 4.77e-15, 345.2e-6 + 132.6e-6)
    assert tau == pytest.approx(55.1e-12, rel=1e-3)
    assert check.degenerated(345e-6, 39e-6, 4.28e-3) == pytest.approx(345e-6 / (1 + 384e-6 / 4.28e-3))
    with pytest.raises(check.CheckError):
        check.regeneration_tau(1e-15, -1e-6)


def test_ramp_loss_limits():
    assert check.ramp_loss(1e-12, 1e-15) == pytest.approx(1.0, rel=1e-2)
    assert check.ramp_loss(1e-12, 1e-9) == pytest.approx(2e-3, rel=1e-2)
    assert check.ramp_loss(500 * 16.83e-15, 20e-12) == pytest.approx(0.520, abs=1e-3)


def test_rise_counts_only_upward_travel_inside_the_rails():
    assert check.rise([1.2, 0.3, 1.3, 0.8, 1.2]) == pytest.approx(1.3)
    assert check.rise([0.0, -0.2, 0.0]) == 0.0


def test_transition_times_a_ramp():
    time = [0.0, 1e-12, 11e-12, 20e-12]
    values = [0.0, 0.0, 1.2, 1.2]
    assert check.transition(check.np.array(time), check.np.array(values), 0.0, 20e-12, True) == pytest.approx(8e-12)
    assert check.transition(check.np.array(time), check.np.array(values), 0.0, 20e-12, False) is None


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
    nodes = {"metastable": {"xdut.x": 0.66, "xdut.y": 0.66}, "decided": {"xdut.x": 0.0, "xdut.y": 1.2},
             "reset": {"xdut.clki": 0.0}}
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


def test_missing_device_fails():
    devices = check.transistors(check.subcircuits(NETLIST))
    points = {point: {"nodes": {}, "devices": {}} for point in check.POINTS}
    with pytest.raises(check.CheckError, match="devices missing"):
        check.check_points(points, devices)


def test_bench_figures_must_all_be_numbers(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: something\ntau_ps = 63.2122\nenergy_fj = 510.493\nclock_energy_fj = nan\n")
    with pytest.raises(check.CheckError, match="not finite"):
        check.read_figures(log, ("tau_ps", "energy_fj", "clock_energy_fj"))
    log.write_text("tau_ps = 63.2122\n")
    with pytest.raises(check.CheckError, match="no figure energy_fj"):
        check.read_figures(log, ("tau_ps", "energy_fj"))
    with pytest.raises(check.CheckError):
        check.read_figures(tmp_path / "missing.log", ("tau_ps",))
