import dataclasses

import pytest

from snelatch import netlist as writer, sizes
from snelatch.layout import LayoutError, centroid, devices, floorplan, magic, placement, ring, routing, symmetry
from snelatch.spice import netlist
from snelatch.layout.__main__ import main
from snelatch.layout import rules

from conftest import ROOT

def flat(text):
    return netlist.flatten(netlist.parse(text))


def test_netlist_holds_the_pair_and_55_entries():
    text = writer.write(sizes.load(ROOT / "sizes" / "sar_comparator.json"), plain=True)
    circuit = flat(text)
    assert circuit.ports == ["clk", "inp", "inn", "outp", "outn", "valid", "vdd", "vss"]
    assert len(circuit.transistors) == 55
    plus, minus = placement.input_pair(circuit)
    assert (plus.gate, minus.gate, plus.source) == ("inp", "inn", minus.source)


def test_command_line_stops_on_a_garbled_netlist(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text("this is no netlist\n")
    with pytest.raises(SystemExit) as stop:
        main([str(broken), str(tmp_path / "layout")])
    assert str(stop.value.code).startswith("snelatch layout:")
    assert not list((tmp_path / "layout").glob("*.tcl"))


def test_transistors_cannot_be_drawn_without_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        devices.probe([devices.Variant("nfet_01v8", 1.0, 0.15, 1)], tmp_path / "devices")


# Common centroid

@pytest.mark.parametrize("number", [4, 8, 12, 16])
def test_each_side_of_the_pair_has_one_centroid(number):
    rows = centroid.pattern(number)
    where = centroid.centroids(rows)
    assert where["A"] == pytest.approx(where["B"])
    assert all(row[0] == row[-1] == centroid.DUMMY for row in rows)
    assert all(row.count("A") == row.count("B") == number // 2 for row in rows)


def test_eight_units_are_abba_over_baab():
    assert ["".join(row) for row in centroid.pattern(8)] == ["DABBAABBAD", "DBAABBAABD"]


def test_centroid_means_are_taken_per_device():
    assert centroid.centroids([["A", "B", "B"], ["B", "A", "A"]]) == {"A": (1, 2 / 3), "B": (1, 1 / 3)}
    assert centroid.centroids([["B", "A"]]) == {"B": (0, 0), "A": (1, 0)}


@pytest.mark.parametrize("number", [2, 6, 10])
def test_unit_counts_off_a_multiple_of_four_are_refused(number):
    with pytest.raises(LayoutError, match="multiple of four"):
        centroid.pattern(number)


def test_fingers_are_regrouped_into_four_equal_units_of_the_same_width():
    assert centroid.units(8, 3.75) == (8, 3.75)
    assert centroid.units(6, 1.0) == (8, 0.75)
    assert centroid.units(3, 0.56) == (4, 0.42)


def test_units_just_below_the_narrowest_finger_are_refused():
    with pytest.raises(LayoutError, match="at least 0.42"):
        centroid.units(3, 0.55)


# Placement

def fake_shape(fingers, pitch):
    """Strips 0.23 um wide at `pitch`, with a pad over each gate between them."""
    strips = tuple(devices.Box(10 + index * pitch, 20, 56 + index * pitch, 100) for index in range(fingers + 1))
    pads = tuple(devices.Box(strip.x1 + 4, 130, strip.x1 + pitch - 50, 176) for strip in strips[:-1])
    width = strips[-1].x1 + 10
    channels = tuple(devices.Box(left.x1 + 4, 10, right.x0 - 4, 110) for left, right in zip(strips, strips[1:]))
    return devices.Shape(devices.Variant("nfet_01v8", 1.0, 0.15, fingers), width, 190, strips, pads, strips + pads,
                         channels, devices.Box(0, 10, width, 110), strips)


@pytest.mark.parametrize("pitch, direct", [(rules.um(0.44), False), (rules.um(1.19), True)])
def test_no_two_stub_columns_of_a_row_come_closer_than_the_gap(pitch, direct):
    cells = [placement.Cell(f"c{index}", fake_shape(fingers, pitch), ["a"] * (fingers + 1), ["g"] * fingers,
                            ["t"] * fingers) for index, fingers in enumerate([1, 3, 2, 1])]
    assert all(cell.direct == direct for cell in cells)
    placement.place_row(cells, 0, -rules.COLUMN_GAP)
    columns = sorted(pin.x for cell in cells for pin in placement.cell_pins(cell, 0))
    assert len(columns) == sum(len(cell.strips) + (len(cell.gates) if direct else 1) for cell in cells)
    assert min(right - left for left, right in zip(columns, columns[1:])) >= rules.COLUMN_GAP


def test_a_gate_pad_just_too_close_to_a_strip_takes_a_bar():
    near = fake_shape(1, 2 * rules.COLUMN_GAP - 1)
    far = fake_shape(1, 2 * rules.COLUMN_GAP + 60)
    assert not placement.direct_gates(near)
    assert placement.direct_gates(far)


def test_tracks_share_a_row_only_when_their_spans_are_apart():
    band = routing.Band("test", "n", [])
    far = rules.METAL3_SPACE + 2 * rules.STUB_END
    band.pins = [routing.Pin("a", 0), routing.Pin("a", 400), routing.Pin("b", 400 + far),
                 routing.Pin("b", 800 + far), routing.Pin("c", 400 + far - 1), routing.Pin("c", 500 + far)]
    routing.pack_tracks(band, {})
    assert band.tracks["a"] == band.tracks["b"] == 0
    assert band.tracks["c"] == 1


# The drawn pair, from Magic's own cells

@pytest.fixture(scope="module")
def first_cut_layout(tmp_path_factory):
    text = writer.write(sizes.load(ROOT / "sizes" / "sar_comparator.json"), plain=True)
    circuit = flat(text)
    shapes = devices.probe(placement.variants(circuit), tmp_path_factory.mktemp("devices"))
    return circuit, floorplan.build(circuit, shapes)


def test_drawn_pair_has_one_centroid_and_its_full_width(first_cut_layout):
    circuit, layout = first_cut_layout
    plus, minus = placement.input_pair(circuit)
    middles = {}
    for side in (plus, minus):
        fingers = [finger for finger in layout.fingers if finger.owner == side.name]
        assert sum(finger.w for finger in fingers) == pytest.approx(side.total_width, rel=0.01)
        middles[side.leaf] = (sum(f.x for f in fingers) / len(fingers), sum(f.y for f in fingers) / len(fingers))
    assert middles["input_p"] == pytest.approx(middles["input_n"])


def test_every_transistor_is_drawn_at_its_full_width(first_cut_layout):
    circuit, layout = first_cut_layout
    for transistor in circuit.transistors:
        drawn = sum(finger.w for finger in layout.fingers if finger.owner == transistor.name)
        assert drawn == pytest.approx(transistor.total_width, rel=0.01), transistor.name


def test_pair_rows_end_in_dummies_tied_to_ground(first_cut_layout):
    _, layout = first_cut_layout
    for band in layout.bands[:2]:
        first, last = band.cells[0], band.cells[-1]
        assert first.owners == last.owners == ["dummy"]
        assert set(first.strips + first.gates + last.strips + last.gates) == {"vss"}


def test_every_port_is_labelled_once_in_netlist_order(first_cut_layout):
    circuit, layout = first_cut_layout
    assert [net for net, _ in layout.labels] == circuit.ports


# Probe labels

def script_labels(layout):
    """Each label of the layout's Magic script, and whether a port is made of it."""
    lines = magic.script(layout, "sar_comparator.gds").splitlines()
    return [(line.split()[1], after.startswith("port make"))
            for line, after in zip(lines, lines[1:] + [""]) if line.startswith("label ")]


def check_probes(circuit, layout):
    labels = script_labels(layout)
    assert [net for net, port in labels if port] == circuit.ports
    assert {"x", "y"} <= {net for net, port in labels if not port}
    for net, label in layout.probes:
        assert any(name == net and layer == "metal4" and riser.x0 <= label.x0 and label.x1 <= riser.x1
                   and riser.y0 <= label.y0 and label.y1 <= riser.y1 for name, layer, riser in layout.routing), net


def test_latch_nodes_are_labelled_on_their_risers_without_ports(first_cut_layout):
    check_probes(*first_cut_layout)


@pytest.mark.parametrize("net", ["x", "y"])
def test_a_missing_probe_label_fails_the_check(first_cut_layout, net):
    circuit, layout = first_cut_layout
    fewer = [(name, box) for name, box in layout.probes if name != net]
    with pytest.raises(AssertionError):
        check_probes(circuit, dataclasses.replace(layout, probes=fewer))


def test_dummies_keep_the_pair_length_and_are_tied_to_the_ring_alone(first_cut_layout):
    circuit, layout = first_cut_layout
    plus, _ = placement.input_pair(circuit)
    for band in layout.bands[:2]:
        first, last = band.cells[0], band.cells[-1]
        assert first.shape.variant.l == last.shape.variant.l == plus.l
        assert (first.butted, last.butted) == ("left", "right")
        assert placement.cell_pins(first, 0) == placement.cell_pins(last, 0) == []
        for dummy in (first, last):
            diffusion = dummy.shape.diffusion.moved(dummy.x, dummy.y)
            gaps = [max(tap.x0 - diffusion.x1, diffusion.x0 - tap.x1) for tap in layout.taps
                    if tap.y0 <= diffusion.y0 and diffusion.y1 <= tap.y1]
            assert 0 <= min(gaps) < rules.BUTTED_TAP_TO_GATE


def test_every_input_finger_is_within_reach_of_the_guard_ring(first_cut_layout):
    circuit, layout = first_cut_layout
    names = {side.name for side in placement.input_pair(circuit)}
    diffusions = [finger.diffusion for finger in layout.fingers if finger.owner in names]
    reach = ring.guard_reach(layout.taps, diffusions)
    assert reach == layout.reach
    assert set(reach) == {"left", "right", "bottom", "top"}
    assert max(reach.values()) < rules.GUARD_REACH


# Guard ring reach, in 5 nm steps around fingers 1 um wide and 4 um tall

def ring_taps(x0, y0, x1, y1):
    """The four sides of a ring 0.5 um wide whose inner edge is the box given."""
    return ring.ring_sides(devices.Box(x0 - 100, y0 - 100, x1 + 100, y1 + 100), 100)


def finger(x, y, width=200):
    return devices.Box(x, y, x + width, y + 800)


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_a_finger_at_the_reach_passes_and_one_step_further_fails(side):
    for gap, passes in ((rules.GUARD_REACH, True), (rules.GUARD_REACH + 1, False)):
        gaps = {"left": 100, "bottom": 100, "right": 100, "top": 100, side: gap}
        taps = ring_taps(-gaps["left"], -gaps["bottom"], 200 + gaps["right"], 800 + gaps["top"])
        if passes:
            assert ring.guard_reach(taps, [finger(0, 0)])[side] == rules.GUARD_REACH
        else:
            with pytest.raises(LayoutError, match=f"from the {side} side"):
                ring.guard_reach(taps, [finger(0, 0)])


@pytest.mark.parametrize("flip", [False, True])
def test_the_farthest_outer_finger_sets_the_reach_in_either_order(flip):
    fingers = [finger(300, 100, 600), finger(350, 1000, 600)]
    reach = ring.guard_reach(ring_taps(0, 0, 1000, 1900), fingers[::-1] if flip else fingers)
    assert reach == {"left": 350, "bottom": 100, "right": 100, "top": 100}


def test_a_finger_behind_another_does_not_count():
    fingers = [finger(100, 100, 500), finger(600, 100, 500), finger(1100, 100, 500)]
    reach = ring.guard_reach(ring_taps(0, 0, 1700, 1000), fingers)
    assert reach == {"left": 100, "bottom": 100, "right": 100, "top": 100}


def test_a_tongue_of_the_ring_counts_as_ring():
    taps = ring_taps(0, 0, 1000, 1000) + [devices.Box(0, 100, 200, 900)]
    assert ring.guard_reach(taps, [finger(500, 100, 400)])["left"] == 300
    with pytest.raises(LayoutError, match="from the left side"):
        ring.guard_reach(taps[:-1], [finger(500, 100, 400)])


def test_the_reach_fails_without_fingers_or_with_an_open_ring():
    taps = ring_taps(0, 0, 400, 1000)
    with pytest.raises(LayoutError, match="no input finger"):
        ring.guard_reach(taps, [])
    left_open = [box for box in taps if box.x1 != 0]
    assert len(left_open) == 3
    with pytest.raises(LayoutError, match="no guard ring on its left"):
        ring.guard_reach(left_open, [finger(100, 100)])
    with pytest.raises(LayoutError, match="has no guard ring"):
        ring.guard_reach(taps, [finger(600, 100)])


# Mirror symmetry of the latch and the logic after it

LATCH_PAIRS = {("latch.p", "latch.q"), ("x", "y"), ("inp", "inn"), ("xb", "yb"), ("xbb", "ybb"), ("outp", "outn")}


def test_twins_are_found_from_the_input_pair_outwards():
    circuit = flat(writer.write(sizes.load(ROOT / "sizes" / "sar_comparator.json"), plain=True))
    plus, minus = placement.input_pair(circuit)
    mirror = symmetry.find(circuit, plus, minus, {"vdd", "vss"})
    twins = {one.name: other.name for one, other in mirror.twins.items()}
    assert twins["latch.cross_np"] == "latch.cross_nn"
    assert twins["buffers.second_x_p"] == "buffers.second_y_p"
    assert twins["latch.tail"] == "latch.tail"
    assert twins["latch.equal_xy"] == "latch.equal_xy"
    assert LATCH_PAIRS <= set(mirror.pairs())


def mirrored_pairs(layout):
    """Mirror-image nets that stay out of the plain rows, where the clock buffer and the valid stack sit."""
    plain = {pin.net for band in layout.bands if band.kind in ("n", "p") and not band.mirrored for pin in band.pins}
    return [pair for pair in layout.pairs if not set(pair) & plain]


def check_balanced(layout):
    pairs = mirrored_pairs(layout)
    assert LATCH_PAIRS <= set(pairs)
    assert symmetry.unbalanced(layout.routing, pairs) == []


def test_mirror_images_have_equal_routing_on_every_layer(first_cut_layout):
    check_balanced(first_cut_layout[1])


def test_a_track_one_step_longer_on_one_side_fails_the_balance(first_cut_layout):
    _, layout = first_cut_layout
    index = next(place for place, (net, layer, _) in enumerate(layout.routing)
                 if net == "latch.q" and layer == "metal3")
    net, layer, box = layout.routing[index]
    longer = list(layout.routing)
    longer[index] = (net, layer, devices.Box(box.x0, box.y0, box.x1 + 1, box.y1))
    with pytest.raises(AssertionError):
        check_balanced(dataclasses.replace(layout, routing=longer))


def test_mirror_images_sit_at_mirrored_places(first_cut_layout):
    _, layout = first_cut_layout
    width = 2 * layout.centre
    image = dict(layout.pairs) | {other: one for one, other in layout.pairs}

    def mirrored(wire):
        net, _, part = wire.partition(":")
        part = {"left": "right", "right": "left"}.get(part, part)
        return image.get(net, net) + (f":{part}" if part else "")

    bands = [band for band in layout.bands if band.mirrored]
    assert len(bands) >= 2
    for band in bands:
        for cell, twin in zip(band.cells, band.images):
            assert twin.x == width - cell.x - cell.shape.width
        for wire, row in band.tracks.items():
            low, high = band.spans[wire]
            assert band.tracks[mirrored(wire)] == row
            assert band.spans[mirrored(wire)] == (width - high, width - low)

    # The pair's upper row is its lower row turned through a half turn
    lower, upper = layout.bands[:2]
    for wire, row in upper.tracks.items():
        low, high = upper.spans[wire]
        assert lower.tracks[mirrored(wire)] == row
        assert lower.spans[mirrored(wire)] == (width - high, width - low)


def test_equalizers_sit_on_the_centre_line(first_cut_layout):
    _, layout = first_cut_layout
    middle = {cell.name: cell for band in layout.bands for cell in band.middle}
    assert set(middle) == {"latch_equal_xy", "latch_equal_pq"}
    for cell in middle.values():
        assert 2 * cell.x + cell.shape.width == 2 * layout.centre
    assert middle["latch_equal_xy"].strips == ["x", "y"]


def test_a_centred_cell_taller_than_its_row_stays_inside_its_band(tmp_path):
    chosen = sizes.load(ROOT / "sizes" / "sar_comparator.json")
    chosen["equal_out"] = dataclasses.replace(chosen["equal_out"], w=10.0)
    circuit = flat(writer.write(chosen, plain=True))
    layout = floorplan.build(circuit, devices.probe(placement.variants(circuit), tmp_path / "devices"))
    middle = [(band, cell) for band in layout.bands for cell in band.middle]
    assert any(cell.shape.height > max(other.shape.height for other in band.cells) for band, cell in middle)
    for band, cell in middle:
        assert band.y0 <= cell.y and cell.y + cell.shape.height <= band.top, cell.name


def test_every_cell_on_the_pair_nodes_sits_in_the_two_rows_above_the_pair(first_cut_layout):
    circuit, layout = first_cut_layout
    plus, minus = placement.input_pair(circuit)
    rows = [band for band in layout.bands if band.kind in ("n", "p")]
    for position, band in enumerate(rows):
        for cell in band.cells + band.images + band.middle:
            if {plus.drain, minus.drain, plus.source} & set(cell.strips + cell.gates):
                assert position < 2, cell.name


def test_every_cell_on_the_latch_nodes_sits_within_four_rows_of_the_pair(first_cut_layout):
    _, layout = first_cut_layout
    rows = [band for band in layout.bands if band.kind in ("n", "p")]
    for position, band in enumerate(rows):
        for cell in band.cells + band.images + band.middle:
            if {"x", "y"} & set(cell.strips + cell.gates):
                assert position < 4, cell.name
