import math
import subprocess
from collections import defaultdict
from types import SimpleNamespace

import pytest

from snelatch import netlist as writer, sizes
from snelatch.layout import LayoutError, devices, estimate, floorplan, placement
from snelatch.layout.devices import Box
from snelatch.layout.rules import um
from snelatch.spice import netlist

from conftest import ROOT


def layout_of(routing):
    return SimpleNamespace(routing=routing, cells=[])


def wire(net, layer, x0, y0, x1, y1):
    return net, layer, Box(um(x0), um(y0), um(x1), um(y1))


# Coefficients from the kit

def test_the_kit_gives_every_metal_its_capacitances():
    kit = estimate.coefficients()
    assert kit.area["metal3"] == pytest.approx(12.37)
    assert kit.perimeter["metal3"] == pytest.approx(40.99)
    assert (kit.sidewall["metal3"], kit.offset["metal3"]) == pytest.approx((74.0, 0.40))
    assert kit.overlap["metal3", "metal2"] == pytest.approx(86.19)
    assert kit.halo == pytest.approx(8)


def test_a_lone_wire_by_hand():
    # 0.34 um of metal3 over the substrate and its two long edges: 12.37 * 0.34 + 2 * 40.99 aF/um
    assert estimate.coefficients().per_um("metal3", 0.34) == pytest.approx(0.08619, rel=1e-3)


def test_a_wire_between_two_neighbours_by_hand():
    kit = estimate.coefficients()
    shielded = 2 / math.pi * math.atan(0.3 / estimate.FRINGE_HEIGHT["metal3"])
    hand = (12.37 * 0.34 + 2 * (40.99 * shielded + 74.0 / (0.3 + 0.40))) / 1000
    assert kit.per_um("metal3", 0.34, 0.3) == pytest.approx(hand, rel=1e-9)
    assert kit.per_um("metal3", 0.34, 0.3) > 2.4 * kit.per_um("metal3", 0.34)


def test_a_missing_technology_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="no Magic technology file"):
        estimate.coefficients(tmp_path / "none.tech")


def test_the_kit_is_needed(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        estimate.coefficients()


def trimmed_tech(tmp_path, drop=None, replace=None):
    text = estimate.coefficients.__globals__["Path"](estimate.os.environ["PDK_ROOT"]).joinpath(estimate.TECH)
    lines = text.read_text().splitlines()
    if drop:
        lines = [line for line in lines if drop not in line]
    if replace:
        lines = [line.replace(*replace) for line in lines]
    path = tmp_path / "trimmed.tech"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_technology_file_without_a_sidewall_fails(tmp_path):
    with pytest.raises(LayoutError, match="no defaultsidewall for metal4"):
        estimate.coefficients(trimmed_tech(tmp_path, drop="defaultsidewall    allm4"))


def test_a_garbled_capacitance_fails(tmp_path):
    with pytest.raises(LayoutError, match="has no number"):
        estimate.coefficients(trimmed_tech(tmp_path, replace=("defaultareacap     allm3 metal3 12.37",
                                                               "defaultareacap     allm3 metal3 twelve")))


def test_a_technology_file_without_a_halo_fails(tmp_path):
    with pytest.raises(LayoutError, match="no sidehalo"):
        estimate.coefficients(trimmed_tech(tmp_path, drop="sidehalo"))


# Lengths

def test_lengths_take_the_long_side_and_count_vias():
    layout = layout_of([wire("a", "metal3", 0, 0, 10, 0.34), wire("a", "metal2", 0, 0, 0.28, 2.5),
                        wire("a", "via2", 0, 0, 0.28, 0.28), wire("b", "metal4", 5, 0, 5.34, 7)])
    found = estimate.lengths(layout)
    assert found["a"] == pytest.approx({"metal3": 10, "metal2": 2.5, "via2": 1})
    assert found["b"] == pytest.approx({"metal4": 7})


# Coupling

def total(layout):
    return estimate.capacitance(layout, estimate.coefficients())


@pytest.mark.parametrize("reverse", [False, True])
def test_only_the_nearer_of_two_neighbours_couples(reverse):
    # b shields a from c along the whole length, in either order of the boxes
    boxes = [wire("a", "metal3", 0, 0, 10, 0.34), wire("b", "metal3", 0, 0.64, 10, 0.98),
             wire("c", "metal3", 0, 1.28, 10, 1.62)]
    found = total(layout_of(boxes[::-1] if reverse else boxes))
    alone = total(layout_of([boxes[0], boxes[1]]))
    assert found["a"] == pytest.approx(alone["a"])
    assert found["c"] == pytest.approx(alone["a"])
    assert found["b"] > found["a"]


def test_a_nets_own_wires_do_not_couple():
    apart = total(layout_of([wire("a", "metal3", 0, 0, 10, 0.34), wire("a", "metal3", 0, 0.64, 10, 0.98)]))
    other = total(layout_of([wire("a", "metal3", 0, 0, 10, 0.34), wire("b", "metal3", 0, 0.64, 10, 0.98)]))
    # apart counts both wires of a. 74 aF/um over 0.3 + 0.40 um along 10 um is 1.06 fF of coupling that a
    # wire of the same net does not give, and each wire keeps 0.50 fF to the substrate, as Magic gives it
    assert apart["a"] / 2 == pytest.approx(0.499, rel=0.01)
    assert other["a"] - apart["a"] / 2 == pytest.approx(1.057, rel=0.01)


# Against Magic's extraction of the same boxes

def extract_with_magic(tmp_path, routing):
    rcfile = estimate.Path(estimate.os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    lines = ["load wires -silent"]
    for net, layer, box in routing:
        lines += [f"box {box.x0 * 0.005:.3f}um {box.y0 * 0.005:.3f}um {box.x1 * 0.005:.3f}um {box.y1 * 0.005:.3f}um",
                  f"paint {layer}", f"label {net} c {layer}"]
    lines += ["extract all", "ext2spice cthresh 0", "ext2spice", "quit -noprompt"]
    (tmp_path / "wires.tcl").write_text("\n".join(lines) + "\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "wires.tcl"], cwd=tmp_path,
                   capture_output=True, timeout=120, stdin=subprocess.DEVNULL, check=True)
    found = defaultdict(float)
    for line in (tmp_path / "wires.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            value = float(words[3].rstrip("f")) * (1e-15 if words[3].endswith("f") else 1)
            for node in words[1:3]:
                found[node] += value * 1e15
    return found


def test_tracks_stubs_and_risers_agree_with_magic(tmp_path):
    # A metal3 track with a metal2 stub under it, a second track, and two metal4 risers over both, spaced
    # unlike the two-wire runs that set the fringe heights
    routing = [wire("a", "metal3", 0, 0, 12, 0.34), wire("b", "metal3", 0, 0.8, 12, 1.14),
               wire("c", "metal2", 3, -2, 3.28, 3), wire("d", "metal4", 6, -2, 6.34, 4),
               wire("e", "metal4", 7.1, -2, 7.44, 4)]
    magic = extract_with_magic(tmp_path, routing)
    ours = total(layout_of(routing))
    for net in "abcde":
        assert ours[net] == pytest.approx(magic[net], rel=0.12), net


# The layout without Magic

def test_the_shape_table_draws_the_same_layout_as_magic(tmp_path):
    text = writer.write(sizes.load(ROOT / "sizes" / "sar_comparator.json"), plain=True)
    circuit = netlist.flatten(netlist.parse(text))
    probed = floorplan.build(circuit, devices.probe(placement.variants(circuit), tmp_path / "devices"))
    modelled = estimate.drawn(circuit)
    assert estimate.lengths(modelled) == estimate.lengths(probed)
    def boxes(layout):
        return sorted((layer, box.x0, box.y0, box.x1, box.y1) for layer, box in layout.paint)

    assert boxes(modelled) == boxes(probed)


def test_the_command_line_stops_on_a_garbled_netlist(tmp_path, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text("this is no netlist\n")
    with pytest.raises(SystemExit) as stop:
        estimate.main([str(broken)])
    assert str(stop.value.code).startswith("snelatch estimate:")
