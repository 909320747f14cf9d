import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from snelatch.devices import __main__ as devices_command
from snelatch.devices import decks, grid, mismatch, raw, run, sweep, tables
from snelatch.devices.decks import DeckError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def built(name):
    path = TABLES / name
    assert path.is_file(), f"{path} is missing; make tables builds it"
    return path


# Decks

def test_hdl21_and_plain_write_the_same_decks(tmp_path):
    for plain, folder in ((False, tmp_path / "hdl21"), (True, tmp_path / "plain")):
        devices_command.write_decks(folder, ("tt",), grid.KIT, plain=plain, instances=3)
    for name in ("sweep_block.spice", "sweep_tt.sp", "mismatch_block.spice", "mismatch_tt.sp"):
        first = (tmp_path / "hdl21" / "decks" / name).read_text().replace(str(tmp_path / "hdl21"), "OUT")
        second = (tmp_path / "plain" / "decks" / name).read_text().replace(str(tmp_path / "plain"), "OUT")
        assert first == second, name


def test_sweep_deck_holds_every_device_and_point():
    devices = decks.sweep_devices()
    assert len(devices) == sum(len(lengths) for _, lengths in grid.DEVICES.values())
    deck = decks.sweep_deck("tt", LIBRARY, "block.spice", devices)
    assert deck.count("\ndc ") == len(grid.TEMPERATURES) * sum(len(axes["vds"]) for axes in grid.GROUPS.values())
    runs = len(grid.THICK["noise_vsb"]) * len(grid.THICK["noise_vds"]) * len(grid.THICK["noise_vgs"])
    assert deck.count("\nnoise ") == len(grid.TEMPERATURES) * runs
    assert "set num_threads=1" in deck


def test_mismatch_deck_is_seeded_and_flat():
    devices = decks.mismatch_devices(2)
    block = decks.block_text("mismatch", devices, plain=True)
    assert f".SUBCKT {decks.MISMATCH_BLOCK}" not in block
    assert " vss" not in block
    assert len(re.findall(r"^xm\d+$", block, re.MULTILINE)) == len(devices) == 2 * 4 * len(grid.MISMATCH_POINTS)
    deck = decks.mismatch_deck("ss", LIBRARY, "block.spice", devices)
    assert f".option seed={grid.MISMATCH_SEED}" in deck and " ss_mm" in deck


def test_numbers_are_written_bare():
    assert decks.unquote("w='4' l='0.15' ad='int((nf+1)/2) * w/nf * 0.29' x='1e-06'") == \
        "w=4 l=0.15 ad='int((nf+1)/2) * w/nf * 0.29' x=1e-06"


# Failures

def test_a_kit_that_does_not_exist_fails_clearly(tmp_path):
    with pytest.raises(DeckError, match="no kit nokit under PDK_ROOT"):
        devices_command.library("nokit")
    with pytest.raises(SystemExit, match="no kit nokit"):
        devices_command.main(["tables", str(tmp_path), "--kit", "nokit"])


def test_a_deck_with_an_ngspice_error_fails_and_names_the_deck(tmp_path):
    deck = tmp_path / "broken_sweep.sp"
    deck.write_text("* broken\nx1 a b no_such_cell\nv1 a 0 1\n.control\nop\nwrite out.raw\n.endc\n.end\n")
    with pytest.raises(DeckError, match="broken_sweep.sp: ngspice failed"):
        run.ngspice(deck, tmp_path / "run", ["out.raw"])


def test_a_deck_that_writes_no_output_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(DeckError, match="quiet.sp: ngspice wrote no out.raw"):
        run.ngspice(deck, tmp_path / "run", ["out.raw"])


def write_raw(path, names, rows):
    header = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_reader_reads_and_refuses_damage(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["v(a)", "v(b)"], [[1.0, 2.0], [3.0, 4.0]])
    data = raw.read(path)
    assert list(data["v(b)"]) == [2.0, 4.0]

    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.RawError, match="bytes of data"):
        raw.read(truncated)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Points: many\nBinary:\n")
    with pytest.raises(raw.RawError, match="header"):
        raw.read(garbled)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "missing.raw")


def test_a_sweep_file_off_the_grid_fails(tmp_path):
    devices = [device for device in decks.sweep_devices() if device.group == "thin"][:1]
    axes = grid.THIN
    gates = np.tile(axes["vgs"], len(axes["vsb"]))
    bodies = -np.repeat(axes["vsb"], len(axes["vgs"]))
    names = ["v(thin_gate_n)", "v(thin_body_n)"] + [devices[0].vector(quantity) for quantity in decks.QUANTITIES]
    rows = np.column_stack([gates, bodies] + [np.ones_like(gates)] * len(decks.QUANTITIES))
    write_raw(tmp_path / decks.sweep_file(27.0, "thin", 0), names, rows)
    assert sweep.read_group(tmp_path, 27.0, "thin", 0, devices)[1]["gm"].shape == (3, len(axes["vgs"]))

    rows[:, 0] = np.roll(rows[:, 0], 1)
    write_raw(tmp_path / decks.sweep_file(27.0, "thin", 0), names, rows)
    with pytest.raises(DeckError, match="gate voltages do not follow"):
        sweep.read_group(tmp_path, 27.0, "thin", 0, devices)


def test_noise_log_with_a_missing_device_or_garbled_value_fails(tmp_path):
    devices = decks.sweep_devices()[:2]
    log = tmp_path / "sweep_tt.log"
    good = ["noise point t27 vsb0 vds0 vgs0",
            "onoise.m.xdevices.xm1.msky130_fd_pr__nfet_01v8_lvt = 1.0e-24",
            "onoise.m.xdevices.xm2.msky130_fd_pr__nfet_01v8_lvt = 2.0e-24"]
    log.write_text("\n".join(good))
    assert sweep.read_noise(log, devices)[(27.0, 0, 0, 0)]["m2"] == 2.0e-24
    log.write_text("\n".join(good[:2]))
    with pytest.raises(DeckError, match="1 of 2 devices"):
        sweep.read_noise(log, devices)
    log.write_text("\n".join(good[:2] + [good[2].replace("2.0e-24", "2.0e-2x4")]))
    with pytest.raises(DeckError):
        sweep.read_noise(log, devices)


# Mismatch arithmetic

def synthetic_instances(threshold, beta, slope_low=20.0, slope_high=4.0):
    """Log currents of instances with known shifts, on the linearised model the fit assumes."""
    step = grid.MISMATCH_STEP
    low = np.log(1e-7) + beta - slope_low * threshold
    high = np.log(1e-4) + beta - slope_high * threshold
    return np.column_stack([low, low + slope_low * step, high, high + slope_high * step])


def test_shifts_recover_known_threshold_and_beta():
    generator = np.random.default_rng(3)
    threshold = generator.normal(0, 5e-3, 200)
    beta = generator.normal(0, 1e-2, 200)
    found_threshold, found_beta = mismatch.shifts(synthetic_instances(threshold, beta))
    assert np.allclose(found_threshold, threshold - threshold.mean(), atol=1e-12)
    assert np.allclose(found_beta, beta - beta.mean(), atol=1e-12)


def test_shifts_refuse_points_that_do_not_separate():
    with pytest.raises(DeckError, match="do not separate"):
        mismatch.shifts(synthetic_instances(np.zeros(4), np.zeros(4), slope_low=4.0, slope_high=20.0))


def test_pelgrom_fit_of_an_exact_law():
    widths, lengths = [0.5, 1, 2, 4], [0.35, 0.5, 1, 2]
    sigmas = [5e-3 / math.sqrt(2 * w * l) for w, l in zip(widths, lengths)]
    coefficient, error = mismatch.pelgrom(widths, lengths, sigmas)
    assert coefficient == pytest.approx(5e-3, rel=1e-12)
    assert error == pytest.approx(0, abs=1e-15)


def test_a_zero_mismatch_current_fails(tmp_path):
    devices = decks.mismatch_devices(1)[:2]
    for name in mismatch.FILES:
        write_raw(tmp_path / name, ["v(ramp)", "i(vsense1)", "i(vsense2)"], [[0, 1e-6, 0.0], [0.01, 2e-6, 1e-6]])
    with pytest.raises(DeckError, match="zero or not finite"):
        mismatch.currents(tmp_path, devices)


# Against separate simulations and hand calculations

def operating_point(tmp_path, model, length, vgs, vds, vsb, temperature):
    """One device at one bias, in a deck of its own without bypass."""
    sign = -1 if model.startswith("pfet") else 1
    path = f"@m.x1.msky130_fd_pr__{model}"
    names = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "cdd", "capbd", "qg")
    deck = tmp_path / "point.sp"
    deck.write_text("\n".join([
        "* one operating point",
        f".lib {LIBRARY} tt",
        f".temp {temperature}",
        f"x1 d g 0 b sky130_fd_pr__{model} w=4 l={length} nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725",
        f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}", f"vb b 0 {-sign * vsb}",
        ".control", "set num_threads=1", "op",
        *[f"print {path}[{name}]" for name in names],
        ".endc", ".end", ""]))
    output = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True).stdout
    values = {}
    for name in names:
        match = re.search(rf"\[{name}\] = (\S+)", output)
        assert match, f"no {name} in the operating point"
        values[name] = float(match.group(1))
    return values


@pytest.mark.parametrize("model, length, vgs, vds, vsb, temperature", [
    ("nfet_03v3_nvt", 0.9, 0.6, 0.6, 0.3, 125.0),
    ("pfet_01v8_lvt", 0.35, 0.8, 0.4, 0.0, -40.0),
])
def test_table_point_against_a_separate_operating_point(tmp_path, model, length, vgs, vds, vsb, temperature):
    table = tables.Table.load(built(f"{model}_tt.npz"))
    point = operating_point(tmp_path, model, length, vgs, vds, vsb, temperature)
    cgg = point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]
    expected = {
        "id_w": abs(point["id"]) / 4, "gm_w": abs(point["gm"]) / 4, "gds_w": abs(point["gds"]) / 4,
        "cgg_w": cgg / 4, "cdd_w": (point["cdd"] + point["cgdo"] + point["capbd"]) / 4,
        "gm_cgg": abs(point["gm"]) / cgg, "qg_w": point["qg"] / 4,
    }
    for quantity, value in expected.items():
        assert table.lookup(quantity, length, vgs, vds, vsb, temperature) == pytest.approx(value, rel=0.01), quantity


def test_noise_point_against_a_separate_noise_run(tmp_path):
    table = tables.Table.load(built("nfet_03v3_nvt_tt.npz"))
    deck = tmp_path / "noise.sp"
    deck.write_text("\n".join([
        "* one noise point",
        f".lib {LIBRARY} tt",
        "x1 d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725",
        "vd d 0 0.6", "vg g 0 0.6 ac 1",
        "* The drain current's noise flows in vd; a 1 ohm transresistance makes it a voltage",
        "hsense out 0 vd 1", "rload out 0 1",
        ".control", "set num_threads=1", "set sqrnoise", "noise v(out) vg lin 1 1e9 1e9", "print onoise_spectrum",
        ".endc", ".end", ""]))
    output = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True).stdout
    match = re.search(r"onoise_spectrum = (\S+)", output)
    assert match, output[-2000:]
    assert table.noise(0.9, 0.6, 0.6) * 4 == pytest.approx(float(match.group(1)), rel=0.01)


# Listed miss: the kit's channel noise at this point is 1.76 times the shot noise of its current
# (tables notes, Checks), so this case fails and is kept as it was written
@pytest.mark.xfail(strict=True, reason="the kit's weak-inversion channel noise is 1.76 times 2 q ID")
def test_gamma_by_hand_in_weak_inversion():
    # A weakly inverted channel carries shot noise, 2 q ID, so gamma is q ID / (2 k T gm), about n / 2
    table = tables.Table.load(built("nfet_01v8_lvt_tt.npz"))
    current = table.lookup("id_w", 0.5, 0.3, 0.6)
    gm = table.lookup("gm_w", 0.5, 0.3, 0.6)
    hand = 2 * 1.602176634e-19 * current / (4 * 1.380649e-23 * 300.15 * gm)
    assert table.noise(0.5, 0.3, 0.6) / (4 * 1.380649e-23 * 300.15 * gm) == pytest.approx(hand, rel=0.1)


def test_a_vt_against_a_hand_fit_of_the_same_instances():
    archive = np.load(built("mismatch_tt.npz"))
    model = "nfet_03v3_nvt"
    x, y = [], []
    for (w, l), logs in zip(grid.MISMATCH_POINTS[model], archive[f"{model}/log_current"]):
        # The kit varies only the threshold, so the current near threshold alone gives it
        slope = sum(row[1] - row[0] for row in logs) / len(logs) / grid.MISMATCH_STEP
        shifts = [-(row[0] - sum(other[0] for other in logs) / len(logs)) / slope for row in logs]
        mean = sum(shifts) / len(shifts)
        sigma = math.sqrt(sum((shift - mean) ** 2 for shift in shifts) / (len(shifts) - 1))
        x.append(1 / math.sqrt(w * l))
        y.append(math.sqrt(2) * sigma)
    hand = sum(a * b for a, b in zip(x, y)) / sum(a * a for a in x)
    assert float(archive[f"{model}/a_vt"]) == pytest.approx(hand, rel=0.05)


def test_a_vt_against_the_kit_mismatch_parameter():
    # The lvt device's threshold mismatch is 5.456 mV um over sqrt(W L) for one device in the
    # kit's models, with no width or length terms, so a pair has the square root of two times that
    kit = float(re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = (\S+)",
                          (LIBRARY.parent / "continuous/models_global.spice").read_text()).group(1))
    archive = np.load(built("mismatch_tt.npz"))
    assert float(archive["nfet_01v8_lvt/a_vt"]) == pytest.approx(math.sqrt(2) * kit, rel=0.1)
