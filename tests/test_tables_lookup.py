import numpy as np
import pytest

from snelatch.devices import plots, tables
from snelatch.devices.tables import BoundError, Mismatch, Table, TableError

DEVICE = "nfet_03v3_nvt"
CORNER = "tt"
NAME = f"{DEVICE}_{CORNER}.npz"

THIN_AXES = {
    "temperature": np.array([-40.0, 27.0, 125.0]),
    "length": np.array([0.5, 0.6, 0.9]),
    "vsb": np.array([0.0, 0.3, 0.6]),
    "vds": np.array([0.05, 0.6, 1.2]),
    "vgs": np.round(np.linspace(0.0, 1.25, 26), 12),
}
THICK_AXES = dict(THIN_AXES, vds=np.array([0.05, 1.2, 2.6]), vgs=np.round(np.linspace(0.0, 2.6, 27), 12))


def multilinear(temperature, length, vsb, vds, vgs):
    return (1.0 + 0.01 * temperature + 2.0 * length - 0.5 * vsb + 0.3 * vds + 4.0 * vgs
            + 0.7 * length * vgs + 0.2 * vds * vgs * vsb + 1e-3 * temperature * length * vsb * vds * vgs)


def grid(axes):
    return np.meshgrid(*axes.values(), indexing="ij")


def square_law(axes):
    """A smooth long-channel device, enough for gm/ID to fall and ID/W to rise with vgs."""
    temperature, length, vsb, vds, vgs = grid(axes)
    thermal = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
    slope = 1.3
    threshold = 0.45 + 0.2 * vsb - 1e-3 * (temperature - 27.0)
    overdrive = (vgs - threshold) / (2 * slope * thermal)
    smooth = np.logaddexp(0.0, overdrive)
    onset = 1.0 / (1.0 + np.exp(-overdrive))
    saturation = (1.0 + 0.1 * vds) * (1.0 - np.exp(-vds / thermal))
    id_w = 2 * slope * 3e-5 * thermal**2 / length * smooth**2 * saturation
    gm_id = onset / (smooth * slope * thermal)
    gm_w = gm_id * id_w
    gds_w = 0.05 * id_w / length
    cgg_w = 8e-15 * length * (0.3 + 0.7 * onset)
    return {
        "id_w": id_w, "gm_w": gm_w, "gds_w": gds_w, "gm_id": gm_id, "gm_cgg": gm_w / cgg_w,
        "gm_gds": gm_w / gds_w, "cgg_w": cgg_w, "cdd_w": 0.4 * cgg_w,
        "qg_w": cgg_w * vgs, "qd_w": -0.4 * cgg_w * vgs, "qs_w": -0.6 * cgg_w * vgs,
    }


def gamma_of(vgs):
    return 0.6 + 0.1 * vgs


def sweep(axes=THIN_AXES, device=DEVICE, corner=CORNER):
    arrays = {"device": np.array(device), "corner": np.array(corner), "width": np.array(5.0),
              "deck": np.array(f"build/tables/run/{corner}.sp")}
    arrays.update(axes)
    arrays.update(square_law(axes))

    noise_axes = dict(axes, vsb=axes["vsb"][::2], vds=axes["vds"][1:], vgs=axes["vgs"][::5])
    arrays.update(noise_vsb=noise_axes["vsb"], noise_vds=noise_axes["vds"], noise_vgs=noise_axes["vgs"])
    temperature, length, vsb, vds, vgs = grid(noise_axes)
    gamma = gamma_of(vgs)
    gm_w = square_law(noise_axes)["gm_w"]
    arrays.update(noise_frequency=np.array(1e6), gamma=gamma,
                  sid_w=gamma * 4 * 1.380649e-23 * (temperature + 273.15) * gm_w)
    return arrays


def save(path, arrays):
    np.savez(path, **arrays)
    return path


@pytest.fixture
def table_path(tmp_path):
    return save(tmp_path / NAME, sweep())


@pytest.fixture
def table(table_path):
    return Table.load(table_path)


# Interpolation

def test_multilinear_function_is_exact(tmp_path):
    arrays = sweep()
    arrays["qg_w"] = multilinear(*grid(THIN_AXES))
    table = Table.load(save(tmp_path / NAME, arrays))

    random = np.random.default_rng(7)
    point = [random.uniform(axis[0], axis[-1], 200) for axis in THIN_AXES.values()]
    temperature, length, vsb, vds, vgs = point
    found = table.lookup("qg_w", length, vgs, vds, vsb, temperature)
    assert np.allclose(found, multilinear(*point), rtol=1e-12, atol=1e-12)

    single = table.lookup("qg_w", 0.55, 0.333, 0.7, 0.1, 60.0)
    assert isinstance(single, float)
    assert single == pytest.approx(multilinear(60.0, 0.55, 0.1, 0.7, 0.333), rel=1e-12)


def test_grid_points_come_back_unchanged(table):
    arrays = sweep()
    assert table.lookup("gm_id", 0.6, THIN_AXES["vgs"][13], 0.6, 0.3, 125.0) == arrays["gm_id"][2, 1, 1, 1, 13]


BOUNDS = [(axis, side) for axis in THIN_AXES for side in (0, -1)]


def ask(table, axis, value):
    point = {"length": 0.6, "vgs": 0.5, "vds": 0.6, "vsb": 0.3, "temperature": 27.0}
    point[axis] = value
    return table.lookup("gm_id", **point)


@pytest.mark.parametrize("axis, side", BOUNDS)
def test_just_outside_a_bound_fails(table, axis, side):
    bound = THIN_AXES[axis][side]
    outside = bound + (1e-4 if side else -1e-4)
    with pytest.raises(BoundError) as caught:
        ask(table, axis, outside)
    assert caught.value.axis == axis
    assert f"{NAME}: {axis} " in str(caught.value)
    assert f"{THIN_AXES[axis][0]:g} to {THIN_AXES[axis][-1]:g}" in str(caught.value)


@pytest.mark.parametrize("axis, side", BOUNDS)
def test_on_a_bound_passes(table, axis, side):
    assert np.isfinite(ask(table, axis, THIN_AXES[axis][side]))


def test_bound_message(table):
    with pytest.raises(BoundError, match=r"^nfet_03v3_nvt_tt\.npz: length 0\.95 um is outside 0\.5 to 0\.9 um$"):
        table.lookup("id_w", 0.95, 0.5, 0.6)


def test_unknown_quantity(table):
    with pytest.raises(TableError, match="no quantity gm_vt"):
        table.lookup("gm_vt", 0.6, 0.5, 0.6)
    with pytest.raises(TableError, match="noise grid"):
        table.lookup("gamma", 0.6, 0.5, 0.6)


# Damaged archives

def test_missing_file(tmp_path):
    with pytest.raises(TableError, match="absent.npz"):
        Table.load(tmp_path / "absent.npz")


def test_truncated_file(table_path):
    data = table_path.read_bytes()
    table_path.write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError, match=NAME):
        Table.load(table_path)


def test_missing_key(tmp_path):
    arrays = sweep()
    del arrays["gm_cgg"]
    with pytest.raises(TableError, match="missing gm_cgg"):
        Table.load(save(tmp_path / NAME, arrays))


def test_garbled_files(tmp_path):
    wrong_shape = sweep()
    wrong_shape["cdd_w"] = wrong_shape["cdd_w"][:, :, :, :, :-1]
    descending = sweep()
    descending["vds"] = descending["vds"][::-1]
    not_a_number = sweep()
    not_a_number["gm_gds"][1, 1, 1, 1, 1] = np.nan
    cases = {"shape": wrong_shape, "not ascending": descending, "NaN": not_a_number}
    for message, arrays in cases.items():
        with pytest.raises(TableError, match=message):
            Table.load(save(tmp_path / NAME, arrays))

    (tmp_path / "text.npz").write_text("not an archive\n")
    with pytest.raises(TableError, match="text.npz"):
        Table.load(tmp_path / "text.npz")


def test_load_by_device_and_corner(tmp_path, table_path):
    assert tables.load(tmp_path, DEVICE, CORNER).device == DEVICE
    with pytest.raises(TableError, match="nfet_01v8_ff.npz"):
        tables.load(tmp_path, "nfet_01v8", "ff")


# Noise

def test_noise_by_hand(table):
    arrays = sweep()
    gm_w = arrays["gm_w"][1, 1, 1, 1, 12]
    expected = gamma_of(0.6) * 4 * 1.380649e-23 * (27.0 + 273.15) * gm_w
    assert table.noise(0.6, 0.6, 0.6, 0.3, 27.0) == pytest.approx(expected, rel=1e-12)


def test_noise_keeps_to_its_own_grid(table):
    table.lookup("gm_w", 0.6, 0.5, 0.05)
    with pytest.raises(BoundError, match="vds 0.05 V is outside the noise grid's 0.6 to 1.2 V"):
        table.noise(0.6, 0.5, 0.05)


# Inverse lookup

def test_vgs_at_rising_and_falling_curves(table):
    for quantity, value in (("id_w", 1e-6), ("gm_id", 12.0)):
        vgs = table.vgs_at(quantity, value, 0.6, 0.6)
        assert 0.0 < vgs < 1.25
        assert table.lookup(quantity, 0.6, vgs, 0.6) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("quantity", ["id_w", "gm_id"])
def test_vgs_at_out_of_reach(table, quantity):
    curve = table.lookup(quantity, 0.6, THIN_AXES["vgs"], 0.6)
    for value in (curve.min() * 0.5, curve.max() * 2.0):
        with pytest.raises(BoundError, match=f"{NAME}: {quantity} .* is not reached"):
            table.vgs_at(quantity, value, 0.6, 0.6)


def test_vgs_at_takes_the_widest_branch(tmp_path):
    arrays = sweep()
    vgs = grid(THIN_AXES)[4]
    arrays["gm_gds"] = np.where(vgs < 0.3, vgs, 0.3 - 0.2 * (vgs - 0.3))
    table = Table.load(save(tmp_path / NAME, arrays))
    assert table.vgs_at("gm_gds", 0.2, 0.6, 0.6) == pytest.approx(0.8)


# Mismatch

def mismatch_archive(path):
    arrays = {"corner": np.array(CORNER), "devices": np.array([DEVICE, "pfet_01v8_lvt"])}
    for index, device in enumerate(arrays["devices"]):
        arrays.update({
            f"{device}/a_vt": np.array(5e-3 + index * 1e-3), f"{device}/a_vt_error": np.array(2e-4),
            f"{device}/a_beta": np.array(0.01), f"{device}/a_beta_error": np.array(1e-3),
            f"{device}/width": np.array([1.0, 2.0, 5.0, 10.0]), f"{device}/length": np.array([0.5, 0.6, 0.75, 0.9]),
            f"{device}/sigma_vt": np.array([5e-3, 3e-3, 2e-3, 1e-3]),
            f"{device}/sigma_beta": np.array([1e-2, 7e-3, 4e-3, 3e-3]),
        })
    return save(path, arrays)


def test_mismatch_figures(tmp_path):
    mismatch_archive(tmp_path / "mismatch_tt.npz")
    mismatch = tables.load_mismatch(tmp_path, CORNER)
    assert mismatch.a_vt(DEVICE) == pytest.approx(5e-3)
    assert mismatch.a_vt("pfet_01v8_lvt") == pytest.approx(6e-3)
    assert mismatch.a_beta_error(DEVICE) == pytest.approx(1e-3)
    with pytest.raises(TableError, match="no mismatch figures for nfet_01v8"):
        mismatch.a_vt("nfet_01v8")


def test_mismatch_missing_point(tmp_path):
    path = mismatch_archive(tmp_path / "mismatch_tt.npz")
    with np.load(path) as archive:
        arrays = dict(archive)
    del arrays["pfet_01v8_lvt/sigma_beta"]
    with pytest.raises(TableError, match="missing pfet_01v8_lvt/sigma_beta"):
        Mismatch.load(save(path, arrays))


# Plots

def test_plots_are_written(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    save(folder / NAME, sweep())
    save(folder / "nfet_g5v0d10v5_ss.npz", sweep(THICK_AXES, "nfet_g5v0d10v5", "ss"))
    mismatch_archive(folder / "mismatch_tt.npz")

    written = plots.write(folder, tmp_path / "plots")
    assert sorted(path.name for path in written) == ["nfet_03v3_nvt_tt.png", "nfet_g5v0d10v5_ss.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plots_need_tables(tmp_path):
    with pytest.raises(TableError, match="no tables folder"):
        plots.write(tmp_path / "absent", tmp_path / "plots")
    (tmp_path / "tables").mkdir()
    mismatch_archive(tmp_path / "tables" / "mismatch_tt.npz")
    with pytest.raises(TableError, match="no sweep archives"):
        plots.write(tmp_path / "tables", tmp_path / "plots")
    assert not (tmp_path / "plots").exists()
