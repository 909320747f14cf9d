import json
import re

import pytest

from snelatch import netlist as writer, sizes
from snelatch.layout import LayoutError, devices, placement, shapes
from snelatch.spice import netlist

from conftest import ROOT

Variant = devices.Variant


def block_variants():
    """Every transistor cell that the placer draws for the committed sizes."""
    text = writer.write(sizes.load(ROOT / "sizes" / "sar_comparator.json"), plain=True)
    return placement.variants(netlist.flatten(netlist.parse(text)))


# Away from the reference widths of 0.45, 0.55, 3.15 and 7.95 um, at the table's corners, on both sides of the
# pad's change at 0.33 um, and at sizes off the 10 nm grid that Magic rounds
CASES = [
    Variant("nfet_01v8_lvt", 0.42, 0.15, 1),
    Variant("nfet_01v8_lvt", 1.25, 0.3, 4),
    Variant("nfet_01v8_lvt", 1.6, 0.26, 2),
    Variant("nfet_01v8_lvt", 1.255, 0.155, 1),
    Variant("nfet_01v8_lvt", 8.0, 0.5, 16),
    Variant("pfet_01v8_lvt", 1.6, 0.35, 3),
    Variant("pfet_01v8_lvt", 0.42, 0.72, 5),
    Variant("pfet_01v8_lvt", 3.755, 0.505, 2),
    Variant("pfet_01v8_lvt", 8.0, 1.0, 16),
    Variant("nfet_03v3_nvt", 0.42, 0.5, 1),
    Variant("nfet_03v3_nvt", 3.75, 0.6, 4),
    Variant("nfet_03v3_nvt", 2.0, 0.8, 2),
    Variant("nfet_03v3_nvt", 1.6, 0.908, 16),
    Variant("nfet_03v3_nvt", 8.0, 0.75, 3),
    Variant("nfet_01v8", 1.25, 0.15, 1),
    Variant("nfet_01v8", 2.0, 0.33, 2),
    Variant("nfet_01v8", 2.0, 0.34, 2),
    Variant("nfet_01v8", 5.5, 0.18, 1),
    Variant("nfet_01v8", 1.234, 0.456, 3),
    Variant("nfet_01v8", 0.42, 1.0, 16),
    Variant("pfet_01v8", 3.75, 0.15, 1),
    Variant("pfet_01v8", 1.25, 0.26, 8),
    Variant("pfet_01v8", 1.6, 0.32, 2),
    Variant("pfet_01v8", 0.6, 0.45, 6),
    Variant("pfet_01v8", 8.0, 1.0, 1),
]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    variants = set(CASES) | set(block_variants())
    return devices.probe(variants, tmp_path_factory.mktemp("shapes"))


def compare(probed, modelled):
    assert (modelled.width, modelled.height) == (probed.width, probed.height)
    assert modelled.strips == probed.strips
    assert modelled.pads == probed.pads
    assert modelled.metal == probed.metal
    assert modelled.channels == probed.channels
    assert modelled.diffusion == probed.diffusion
    # probe orders the local interconnect by Python's string hashing, which changes from run to run
    assert sorted(modelled.local, key=corner) == sorted(probed.local, key=corner)


def corner(b):
    return b.x0, b.y0, b.x1, b.y1


def name(variant):
    return f"{variant.model}-w{variant.w:g}-l{variant.l:g}-nf{variant.nf}"


# Against Magic

@pytest.mark.parametrize("variant", CASES, ids=name)
def test_table_draws_what_magic_draws(drawn, variant):
    compare(drawn[variant], shapes.modelled([variant])[variant])


def test_table_draws_every_cell_of_the_built_block(drawn):
    found = shapes.modelled(block_variants())
    assert found
    for variant, shape in found.items():
        compare(drawn[variant], shape)


def test_cases_cover_all_five_models_and_none_is_a_reference():
    table = json.loads(shapes.TABLE.read_text())
    used = {(model, *reference) for model, entry in table["models"].items() for reference in entry["references"]}
    cases = set(CASES) | set(block_variants())
    assert len(CASES) >= 12
    assert {variant.model for variant in CASES} == set(shapes.LENGTHS)
    assert not {(v.model, v.w, v.l, v.nf) for v in cases} & used


def test_table_says_how_it_was_made():
    text = shapes.TABLE.read_text()
    first = next(iter(json.loads(text)))
    assert first == "generated"
    assert "python3 -m snelatch.layout.shapes" in json.loads(text)[first]


def test_local_interconnect_lists_gate_contacts_first():
    variant = Variant("nfet_01v8", 1.0, 0.5, 3)
    shape = shapes.modelled([variant])[variant]
    gates, contacts = shape.local[:3], shape.local[3:]
    assert all(gate.y0 > contact.y1 for gate in gates for contact in contacts)
    assert [b.x0 for b in gates] == sorted(b.x0 for b in gates)
    assert [b.x0 for b in contacts] == sorted(b.x0 for b in contacts)


# Bounds

def bound_cases():
    found = []
    for model, (low, high) in shapes.LENGTHS.items():
        below, past = round(low - 0.005, 3), round(high + 0.005, 3)
        found += [
            (Variant(model, 0.415, high, 1), "w per finger = 0.415 um is below the table's lower bound of 0.42 um"),
            (Variant(model, 8.005, high, 1), "w per finger = 8.005 um is past the table's upper bound of 8 um"),
            (Variant(model, 1.0, below, 1), f"l = {below:g} um is below the table's lower bound of {low:g} um"),
            (Variant(model, 1.0, past, 1), f"l = {past:g} um is past the table's upper bound of {high:g} um"),
            (Variant(model, 1.0, high, 17), "nf = 17 is past the table's upper bound of 16"),
            (Variant(model, 1.0, high, 0), "nf = 0 is below the table's lower bound of 1"),
        ]
    return [pytest.param(variant, f"{variant.model}: {message}", id=name(variant)) for variant, message in found]


@pytest.mark.parametrize("variant, message", bound_cases())
def test_a_variant_just_outside_the_table_is_refused(variant, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        shapes.modelled([variant])


@pytest.mark.parametrize("model", ["nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"])
def test_several_short_fingers_are_refused(model):
    with pytest.raises(LayoutError, match=re.escape(f"{model}: l = 0.25 um with nf = 2 is below 0.26 um")):
        shapes.modelled([Variant(model, 1.0, 0.25, 2)])


def test_magic_staggers_the_gate_pads_of_several_short_fingers(tmp_path):
    with pytest.raises(LayoutError, match="source and drain strips"):
        devices.probe([Variant("nfet_01v8_lvt", 1.0, 0.25, 2)], tmp_path / "devices")


@pytest.mark.parametrize("model", ["nokit", "nfet_g5v0d10v5"])
def test_an_unknown_model_is_refused(model):
    with pytest.raises(LayoutError, match=f"{model}: no such model"):
        shapes.modelled([Variant(model, 1.0, 0.5, 1)])


# Table file

def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="no shapes table"):
        shapes.modelled([Variant("nfet_01v8", 1.0, 0.5, 1)], tmp_path / "absent.json")


@pytest.mark.parametrize("text", [
    "{\"generated\": \"by hand\", \"models\": {\"nfet_01v8\": ",
    "{\"models\": {\"nfet_01v8\": {\"lengths\": [0.15, 1.0]}}}",
    "[1, 2, 3]",
    "\x00\xff garbage",
])
def test_a_garbled_table_is_refused(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(LayoutError, match=re.escape(str(path))):
        shapes.modelled([Variant("nfet_01v8", 1.0, 0.5, 1)], path)


def test_a_table_with_a_fractional_coefficient_is_refused(tmp_path):
    table = json.loads(shapes.TABLE.read_text())
    table["models"]["nfet_01v8"]["pieces"][0]["pitch"][1] = 0.5
    path = tmp_path / "fractional.json"
    path.write_text(json.dumps(table))
    with pytest.raises(LayoutError, match="not whole numbers"):
        shapes.modelled([Variant("nfet_01v8", 1.0, 0.5, 1)], path)
