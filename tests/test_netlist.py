import json

import pytest

from snelatch import netlist, sizes
from snelatch.spice import netlist as reader
from snelatch.spice.netlist import NetlistError

from conftest import ROOT

# The first cut, kept as the record of its study, exercises every option of the generators
SIZES = ROOT / "studies" / "first_cut" / "first_cut.json"
CHOSEN = ROOT / "sizes" / "sar_comparator.json"


@pytest.fixture(scope="module")
def first_cut():
    return sizes.load(SIZES)


def devices(text):
    return reader.flatten(reader.parse(text)).transistors


# Roles that only the other structures use
EXTRA_ROLES = {
    **{role: {"model": "pfet_01v8_lvt", "w": 2, "l": 0.35, "nf": 1}
       for role in ("equal_out", "equal_drain", "buffer_p", "second_p", "drive_p", "product_clock_p", "second_reset_p",
                    "product_stack_p")},
    **{role: {"model": "nfet_01v8_lvt", "w": 1, "l": 0.15, "nf": 1}
       for role in ("set_n", "keep_n", "buffer_n", "second_n", "drive_n", "product_clock_n", "second_clock_n")},
    "keep_p": {"model": "pfet_01v8_lvt", "w": 0.42, "l": 0.5, "nf": 1},
}
STRUCTURES = [dict(clock=clock, reset=reset, chain=chain) for clock in sizes.OPTIONS["clock"]
              for reset in sizes.OPTIONS["reset"] for chain in sizes.OPTIONS["chain"]]


def structure_sizes(tmp_path, without=(), **options):
    data = json.loads(SIZES.read_text())
    data.update(options)
    data["devices"].update(EXTRA_ROLES)
    for role in without:
        del data["devices"][role]
    path = tmp_path / "structure.json"
    path.write_text(json.dumps(data))
    return path


# Hdl21 and the plain templates

@pytest.mark.parametrize("options", STRUCTURES, ids=lambda options: "-".join(options.values()))
def test_hdl21_and_plain_agree_device_by_device(tmp_path, options):
    # Import outright, so a venv without Hdl21 fails here rather than skipping
    import hdl21  # noqa: F401

    chosen = sizes.load(structure_sizes(tmp_path, **options))
    from_hdl21 = devices(netlist.write(chosen))
    from_plain = devices(netlist.write(chosen, plain=True))
    count = ({"buffered": 4, "direct": 0}[options["clock"]] + {"plain": 11, "equalized": 13}[options["reset"]]
             + {"claims": 30, "nor": 24, "push_pull": 36, "push_pull_isolated": 36, "push_pull_clocked": 42}[options["chain"]])
    assert len(from_hdl21) == count
    assert sorted(from_hdl21, key=lambda d: d.name) == sorted(from_plain, key=lambda d: d.name)


def test_first_cut_keeps_its_clock_buffer_and_has_no_equalizer(first_cut):
    assert first_cut.structure == sizes.Structure("buffered", "plain", "claims")
    found = {d.name: d for d in devices(netlist.write(first_cut, plain=True))}
    assert len(found) == 45
    assert {"clock.first_n", "clock.first_p", "clock.last_n", "clock.last_p"} <= set(found)
    assert found["latch.tail"].gate == "clki"
    assert not [name for name in found if "equal" in name]


def test_built_block_is_the_speed_study_choice_with_a_clocked_reset():
    built = sizes.load(CHOSEN)
    assert built.structure == sizes.Structure("direct", "equalized", "push_pull_clocked")
    study = sizes.load(ROOT / "studies" / "speed" / "attempts" / "push_pull_layout.json")
    added = {"second_clock_n", "second_reset_p", "product_stack_p"}
    assert set(built) == set(study) | added
    assert {role: size for role, size in built.items() if role not in added | {"reset_out"}} == \
        {role: size for role, size in study.items() if role != "reset_out"}
    assert built["reset_out"].w > study["reset_out"].w
    assert sizes.evaluate_phase(CHOSEN) == "high"


def test_top_ports_in_order(first_cut):
    top = reader.parse(netlist.write(first_cut, plain=True))["sar_comparator"]
    assert top.ports == ["clk", "inp", "inn", "outp", "outn", "valid", "vdd", "vss"]


def test_fingers_are_written_as_multiplier(first_cut):
    pair = [d for d in devices(netlist.write(first_cut, plain=True)) if d.name.startswith("latch.input")]
    size = first_cut["input"]
    assert [d.model for d in pair] == ["nfet_03v3_nvt"] * 2
    assert all(d.total_width == pytest.approx(size.w) and d.count == size.nf for d in pair)


# Claims are filtered against the opposite latch node

def test_claim_pullups_are_sourced_from_the_other_node(first_cut):
    found = {d.name: d for d in devices(netlist.write(first_cut, plain=True))}
    claim_p, claim_n = found["claims.claimp_p"], found["claims.claimn_p"]
    assert (claim_p.gate, claim_p.source, claim_p.drain) == ("x", "y", "claimp")
    assert (claim_n.gate, claim_n.source, claim_n.drain) == ("y", "x", "claimn")


# Structure options

def test_direct_clock_has_no_clki(tmp_path):
    chosen = sizes.load(structure_sizes(tmp_path, clock="direct"))
    text = netlist.write(chosen, plain=True)
    found = {d.name: d for d in devices(text)}
    assert "clki" not in text
    assert found["latch.tail"].gate == "clk"
    assert not [name for name in found if name.startswith("clock.")]


@pytest.mark.parametrize("clock", sizes.OPTIONS["clock"])
def test_push_pull_products_are_clocked_by_clk(tmp_path, clock):
    chosen = sizes.load(structure_sizes(tmp_path, clock=clock, chain="push_pull"))
    found = devices(netlist.write(chosen, plain=True))
    for product in ("flag.productp", "flag.productn"):
        stack = [d for d in found if d.gate == "clk" and d.channel == "n" and d.source == "vss"
                 and d.drain.startswith(f"{product}_stack")]
        pull_up = [d for d in found if d.gate == "clk" and d.channel == "p" and d.drain == product
                   and d.source == "vdd"]
        assert len(stack) == 1 and len(pull_up) == 1


def test_isolated_products_put_the_clock_device_next_to_the_product(tmp_path):
    chosen = sizes.load(structure_sizes(tmp_path, clock="direct", chain="push_pull_isolated"))
    found = {d.name: d for d in devices(netlist.write(chosen, plain=True))}
    for side in "pn":
        product = f"flag.product{side}"
        clock, own = found[f"{product}_clock_n"], found[f"{product}_own_n"]
        assert (clock.drain, clock.gate, clock.source) == (product, "clk", f"{product}_stack1")
        assert own.source == "vss"


def test_clocked_chain_resets_its_second_inverters_and_stacks_from_clk(tmp_path):
    chosen = sizes.load(structure_sizes(tmp_path, clock="direct", chain="push_pull_clocked"))
    found = {d.name: d for d in devices(netlist.write(chosen, plain=True))}
    for node in "xy":
        second, clocked, reset = (found[f"buffers.second_{node}_{part}"] for part in ("n", "clock_n", "reset_p"))
        assert (second.drain, second.gate, second.source) == (f"{node}bb", f"{node}b", f"buffers.{node}bb_stack")
        assert (clocked.drain, clocked.gate, clocked.source) == (second.source, "clk", "vss")
        assert (reset.drain, reset.gate, reset.source, reset.channel) == (f"{node}bb", "clk", "vdd", "p")
    for side in "pn":
        product = f"flag.product{side}"
        clock, precharge = found[f"{product}_clock_n"], found[f"{product}_stack_p"]
        assert (clock.drain, clock.gate, clock.source) == (product, "clk", f"{product}_stack1")
        assert (precharge.drain, precharge.gate, precharge.source) == (f"{product}_stack1", "clk", "vdd")


@pytest.mark.parametrize("key", sizes.OPTIONS)
def test_unknown_option_value_fails_naming_the_key(tmp_path, key):
    with pytest.raises(sizes.SizesError, match=f"{key} must be one of"):
        sizes.load(structure_sizes(tmp_path, **{key: "sideways"}))


@pytest.mark.parametrize("plain", [False, True])
@pytest.mark.parametrize("options, role", [
    (dict(reset="equalized"), "equal_drain"),
    (dict(chain="nor"), "set_n"),
    (dict(chain="push_pull"), "product_clock_n"),
    (dict(chain="push_pull_clocked"), "second_clock_n"),
    (dict(chain="push_pull_clocked"), "product_stack_p"),
])
def test_structure_without_one_of_its_roles_fails(tmp_path, options, role, plain):
    chosen = sizes.load(structure_sizes(tmp_path, without=[role], **options))
    with pytest.raises(sizes.SizesError, match=f"no device {role}"):
        netlist.write(chosen, plain=plain)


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


@pytest.mark.parametrize("phase, level", [("high", 1), ("low", 0)])
def test_evaluate_phase_reaches_the_benches(tmp_path, phase, level):
    data = json.loads(SIZES.read_text())
    data["evaluate"] = phase
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    phases = tmp_path / "phases.spice"
    netlist.main([str(path), str(tmp_path / "cell.spice"), "--plain", "--phases", str(phases)])
    assert f".param evaluate_high={level}" in phases.read_text().splitlines()


@pytest.mark.parametrize("phase", [None, "rising", 1])
def test_missing_or_unknown_evaluate_phase_fails(tmp_path, phase):
    data = json.loads(SIZES.read_text())
    data.pop("evaluate")
    if phase is not None:
        data["evaluate"] = phase
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(sizes.SizesError, match="evaluate"):
        sizes.evaluate_phase(path)


# Netlist reader

SMALL = """* two levels, both record styles
.SUBCKT inverter
+ a y vdd vss
* No parameters
xn
+ y a vss vss
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' mult='2' m='2'
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 m=1
.ENDS

.SUBCKT chain in out vdd vss
xfirst
+ in middle vdd vss
+ inverter
xsecond in2 out vdd vss inverter
xtie middle in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""


def flat(text):
    return reader.flatten(reader.parse(text))


# Netlist reader

def test_small_netlist_flattens_with_local_nets_named_by_path():
    circuit = flat(SMALL)
    assert circuit.name == "chain"
    assert circuit.ports == ["in", "out", "vdd", "vss"]
    found = {t.name: t for t in circuit.transistors}
    assert sorted(found) == ["first.n", "first.p", "second.n", "second.p", "tie"]
    assert (found["first.n"].drain, found["first.n"].gate, found["first.n"].source) == ("middle", "in", "vss")
    assert (found["second.p"].drain, found["second.p"].gate) == ("out", "in2")
    assert found["tie"].body == "vss"


def test_only_m_and_nf_multiply_and_w_is_split_over_fingers():
    found = {t.name: t for t in flat(SMALL).transistors}
    assert (found["first.n"].w, found["first.n"].count) == (1.0, 2)
    assert (found["first.p"].w, found["first.p"].count) == (1.0, 3)
    assert found["first.p"].total_width == pytest.approx(3.0)
    assert found["tie"].count == 1


def test_local_nets_of_two_instances_stay_apart():
    text = SMALL.replace("xn\n+ y a vss vss", "xn\n+ y a inner vss").replace(
        "xp y a vdd vdd", "xp inner a vdd vdd")
    found = {t.name: t for t in flat(text).transistors}
    assert found["first.n"].source == "first.inner"
    assert found["second.n"].source == "second.inner"


@pytest.mark.parametrize("text, message", [
    (SMALL.replace(".ENDS\n\n.SUBCKT chain", "\n.SUBCKT chain"), "inside subcircuit"),
    (SMALL.rsplit(".ENDS", 1)[0], "has no .ENDS"),
    (SMALL.replace("+ inverter", "+ inverted"), "unknown cell inverted"),
    (SMALL.replace("w=0.42", "w=wide"), "not a number"),
    (SMALL.replace("w=0.42 l=0.15", "l=0.15"), "has no w"),
    (SMALL.replace("xtie middle in2 vss vss", "xtie middle in2 vss"), "3 terminals"),
    (SMALL.replace("xsecond in2 out vdd vss", "xsecond in2 out vdd"), "3 nets for 4 ports"),
    (SMALL.replace("xtie", "mtie"), "cannot read"),
    (SMALL.replace("w=0.42", "w = = 0.42"), "cannot read"),
    ("+ w=1\n", "continuation"),
    ("* only a comment\n", "no subcircuit"),
])
def test_garbled_netlist_fails_with_its_reason(text, message):
    with pytest.raises(NetlistError, match=message):
        flat(text)


def test_two_top_cells_are_refused():
    with pytest.raises(NetlistError, match="top cell"):
        flat(SMALL + "\n.SUBCKT other a\nxt a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ENDS\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read the netlist"):
        reader.read(tmp_path / "absent.spice")


