import json

import pytest

from snelatch import netlist, sizes
from snelatch.spice.netlist import NetlistError, flatten, parse

from conftest import ROOT

SIZES = ROOT / "sizes" / "sar_comparator.json"


@pytest.fixture(scope="module")
def first_cut():
    return sizes.load(SIZES)


def devices(text):
    return flatten(parse(text), "sar_comparator")


# Hdl21 and the plain templates

def test_hdl21_and_plain_agree_device_by_device(first_cut):
    # Import outright, so a venv without Hdl21 fails here rather than skipping
    import hdl21  # noqa: F401

    from_hdl21 = devices(netlist.write(first_cut))
    from_plain = devices(netlist.write(first_cut, plain=True))
    assert len(from_hdl21) == 47
    assert sorted(from_hdl21, key=lambda d: d.path) == sorted(from_plain, key=lambda d: d.path)


def test_top_ports_in_order(first_cut):
    top = parse(netlist.write(first_cut, plain=True))["sar_comparator"]
    assert top.ports == ["clk", "inp", "inn", "outp", "outn", "valid", "vdd", "vss"]


def test_fingers_are_written_as_multiplier(first_cut):
    pair = [d for d in devices(netlist.write(first_cut, plain=True)) if d.path.startswith("xlatch/xinput")]
    size = first_cut["input"]
    assert [d.model for d in pair] == ["nfet_03v3_nvt"] * 2
    assert all(d.w * d.fingers == pytest.approx(size.w) for d in pair)


# Claims are filtered against the opposite latch node

def test_claim_pullups_are_sourced_from_the_other_node(first_cut):
    found = {d.path: d for d in devices(netlist.write(first_cut, plain=True))}
    claim_p, claim_n = found["xclaims/xclaimp_p"], found["xclaims/xclaimn_p"]
    assert (claim_p.gate, claim_p.source, claim_p.drain) == ("x", "y", "claimp")
    assert (claim_n.gate, claim_n.source, claim_n.drain) == ("y", "x", "claimn")


# Sizes file

def write_sizes(tmp_path, **changes):
    data = json.loads(SIZES.read_text())
    for role, entry in changes.items():
        data["devices"][role] = entry
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("length, fails", [(0.908, False), (0.91, True), (0.5, False), (0.49, True)])
def test_native_length_bins(tmp_path, length, fails):
    path = write_sizes(tmp_path, input={"model": "nfet_03v3_nvt", "w": 30, "l": length, "nf": 8})
    if fails:
        with pytest.raises(sizes.SizesError, match="no model bin"):
            sizes.load(path)
    else:
        assert sizes.load(path)["input"].l == length


@pytest.mark.parametrize("width, fails", [(0.42, False), (0.41, True)])
def test_lvt_finger_width(tmp_path, width, fails):
    path = write_sizes(tmp_path, tail={"model": "nfet_01v8_lvt", "w": 2 * width, "l": 0.15, "nf": 2})
    if fails:
        with pytest.raises(sizes.SizesError, match="finger width"):
            sizes.load(path)
    else:
        sizes.load(path)


def test_lvt_pmos_length(tmp_path):
    path = write_sizes(tmp_path, latch_p={"model": "pfet_01v8_lvt", "w": 1, "l": 0.34, "nf": 1})
    with pytest.raises(sizes.SizesError, match="no model bin"):
        sizes.load(path)


def test_missing_role_fails(tmp_path):
    data = json.loads(SIZES.read_text())
    del data["devices"]["tail"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(sizes.SizesError, match="no device tail"):
        netlist.write(sizes.load(path), plain=True)


def test_missing_and_garbled_sizes_fail(tmp_path):
    with pytest.raises(sizes.SizesError):
        sizes.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"topology": "strongarm", "devices": {"tail": {"model": "nfet_01v8", "w": "wide"')
    with pytest.raises(sizes.SizesError):
        sizes.load(garbled)


def test_unknown_device_fails(tmp_path):
    path = write_sizes(tmp_path, tail={"model": "nfet_nokit", "w": 1, "l": 0.15, "nf": 1})
    with pytest.raises(sizes.SizesError, match="unknown device"):
        sizes.load(path)


# Netlist reader

@pytest.mark.parametrize("text, message", [
    ("+ a b\n", "continuation"),
    (".SUBCKT top a b\nx1 a b c cell\n", "no .ENDS"),
    (".SUBCKT top a\nxm a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2\n.ENDS\n", "nf = 1"),
    (".SUBCKT top a\nxm a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ENDS\n", "four nets"),
    (".SUBCKT top a\nxm a a a a sky130_fd_pr__nfet_01v8 l=0.15\n.ENDS\n", "parameter w"),
    (".SUBCKT top a\nxm a a mystery\n.ENDS\n", "unknown cell"),
    ("", "no subcircuit"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        flatten(parse(text), "top")
