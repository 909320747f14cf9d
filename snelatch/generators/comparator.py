"""Hdl21 generators of the SAR comparator and its blocks."""
import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21.primitives import primitives

from ..sizes import SizesError

DEVICES = {
    "nfet_01v8": primitives.NMOS_1p8V_STD,
    "nfet_01v8_lvt": primitives.NMOS_1p8V_LOW,
    "pfet_01v8": primitives.PMOS_1p8V_STD,
    "pfet_01v8_lvt": primitives.PMOS_1p8V_LOW,
    "nfet_03v3_nvt": primitives.NMOS_3p3V_NAT,
    "nfet_g5v0d10v5": primitives.NMOS_5p5V_D10_STD,
    "pfet_g5v0d10v5": primitives.PMOS_5p5V_D10_STD,
}


def block(name, ports, signals=()):
    """Ports are written as 'name' for an input and 'name>' for an output, in netlist order."""
    module = h.Module(name=name)
    for port in ports:
        if port.endswith(">"):
            module.add(h.Output(name=port[:-1]))
        else:
            module.add(h.Input(name=port))
    for signal in signals:
        module.add(h.Signal(name=signal))
    return module


def transistor(module, name, size, drain, gate, source, body):
    if size.model not in DEVICES:
        raise SizesError(f"{name}: no Hdl21 device for {size.model}")
    # Fingers are written as a multiplier of one-finger devices, because the kit's
    # models can give far too little current for nf above 1 in ngspice 45.
    # mult scales the kit's mismatch draw, m the instance.
    params = sky130.MosParams(w=round(size.finger_width, 6), l=size.l, nf=1, mult=size.nf, m=size.nf)
    nets = {port: getattr(module, net) for port, net in
            (("d", drain), ("g", gate), ("s", source), ("b", body))}
    module.add(DEVICES[size.model](params)(**nets), name=name)


def role(sizes, name):
    try:
        return sizes[name]
    except KeyError:
        raise SizesError(f"sizes file has no device {name}") from None


def clock_buffer(sizes):
    m = block("sar_comparator_clock", ["clk", "clki>", "vdd", "vss"], ["clkb"])
    transistor(m, "first_n", role(sizes, "clock_first_n"), "clkb", "clk", "vss", "vss")
    transistor(m, "first_p", role(sizes, "clock_first_p"), "clkb", "clk", "vdd", "vdd")
    transistor(m, "last_n", role(sizes, "clock_last_n"), "clki", "clkb", "vss", "vss")
    transistor(m, "last_p", role(sizes, "clock_last_p"), "clki", "clkb", "vdd", "vdd")
    return m


def strongarm(sizes, clock, equalized):
    m = block("sar_comparator_latch", [clock, "inp", "inn", "x>", "y>", "vdd", "vss"], ["common", "p", "q"])
    transistor(m, "tail", role(sizes, "tail"), "common", clock, "vss", "vss")
    transistor(m, "input_p", role(sizes, "input"), "p", "inp", "common", "vss")
    transistor(m, "input_n", role(sizes, "input"), "q", "inn", "common", "vss")
    transistor(m, "cross_np", role(sizes, "latch_n"), "x", "y", "p", "vss")
    transistor(m, "cross_nn", role(sizes, "latch_n"), "y", "x", "q", "vss")
    transistor(m, "cross_pp", role(sizes, "latch_p"), "x", "y", "vdd", "vdd")
    transistor(m, "cross_pn", role(sizes, "latch_p"), "y", "x", "vdd", "vdd")
    for node in ("p", "q"):
        transistor(m, f"reset_{node}", role(sizes, "reset_drain"), node, clock, "vdd", "vdd")
    for node in ("x", "y"):
        transistor(m, f"reset_{node}", role(sizes, "reset_out"), node, clock, "vdd", "vdd")
    if equalized:
        transistor(m, "equal_xy", role(sizes, "equal_out"), "x", clock, "y", "vdd")
        transistor(m, "equal_pq", role(sizes, "equal_drain"), "p", clock, "q", "vdd")
    return m


def claims(sizes):
    # The pull-up of each claim is sourced from the opposite latch node, so a claim
    # rises only once the two nodes are a PMOS threshold apart.
    m = block("sar_comparator_claims", ["x", "y", "claimp>", "claimn>", "vdd", "vss"])
    transistor(m, "claimp_n", role(sizes, "claim_n"), "claimp", "x", "vss", "vss")
    transistor(m, "claimp_p", role(sizes, "claim_p"), "claimp", "x", "y", "vdd")
    transistor(m, "claimn_n", role(sizes, "claim_n"), "claimn", "y", "vss", "vss")
    transistor(m, "claimn_p", role(sizes, "claim_p"), "claimn", "y", "x", "vdd")
    return m


def sr_stage(sizes):
    # A claim pulls its opposite output low against the keeper, and the keeper's other
    # inverter then raises the decided output through a single PMOS.
    m = block("sar_comparator_sr", ["claimp", "claimn", "outp>", "outn>", "vdd", "vss"])
    set_n, keep_n, keep_p = role(sizes, "sr_set_n"), role(sizes, "sr_n"), role(sizes, "sr_p")
    for out, claim, other in (("outn", "claimp", "outp"), ("outp", "claimn", "outn")):
        transistor(m, f"{out}_claim_n", set_n, out, claim, "vss", "vss")
        transistor(m, f"{out}_keep_n", keep_n, out, other, "vss", "vss")
        transistor(m, f"{out}_keep_p", keep_p, out, other, "vdd", "vdd")
    return m


def valid_flag(sizes):
    m = block("sar_comparator_valid", ["claimp", "claimn", "outp", "outn", "valid>", "vdd", "vss"],
              ["outpb", "outnb", "productp", "productn", "stackp1", "stackp2", "stackn1", "stackn2", "lower"])
    sense_n, sense_p = role(sizes, "sense_n"), role(sizes, "sense_p")
    for out in ("outp", "outn"):
        transistor(m, f"sense_{out}_n", sense_n, f"{out}b", out, "vss", "vss")
        transistor(m, f"sense_{out}_p", sense_p, f"{out}b", out, "vdd", "vdd")

    # Each product is claim and own output high and other output low
    product_n, product_p = role(sizes, "product_n"), role(sizes, "product_p")
    for side, claim, own, other in (("p", "claimp", "outp", "outnb"), ("n", "claimn", "outn", "outpb")):
        product, upper, lower = f"product{side}", f"stack{side}1", f"stack{side}2"
        transistor(m, f"product{side}_own_n", product_n, product, own, upper, "vss")
        transistor(m, f"product{side}_other_n", product_n, upper, other, lower, "vss")
        transistor(m, f"product{side}_claim_n", product_n, lower, claim, "vss", "vss")
        for gate in (own, other, claim):
            name = {own: "own", other: "other", claim: "claim"}[gate]
            transistor(m, f"product{side}_{name}_p", product_p, product, gate, "vdd", "vdd")

    valid_n, valid_p = role(sizes, "valid_n"), role(sizes, "valid_p")
    transistor(m, "valid_p_n", valid_n, "valid", "productp", "lower", "vss")
    transistor(m, "valid_n_n", valid_n, "lower", "productn", "vss", "vss")
    transistor(m, "valid_p_p", valid_p, "valid", "productp", "vdd", "vdd")
    transistor(m, "valid_n_p", valid_p, "valid", "productn", "vdd", "vdd")
    return m


def valid_nand(m, sizes):
    valid_n, valid_p = role(sizes, "valid_n"), role(sizes, "valid_p")
    transistor(m, "valid_p_n", valid_n, "valid", "productp", "valid_stack", "vss")
    transistor(m, "valid_n_n", valid_n, "valid_stack", "productn", "vss", "vss")
    transistor(m, "valid_p_p", valid_p, "valid", "productp", "vdd", "vdd")
    transistor(m, "valid_n_p", valid_p, "valid", "productn", "vdd", "vdd")


def nor_outputs(sizes):
    # A claim both pulls its opposite output low and cuts that output's keeper pull-up
    m = block("sar_comparator_outputs", ["claimp", "claimn", "outp>", "outn>", "vdd", "vss"],
              ["outp_stack", "outn_stack"])
    set_n, keep_n, keep_p = role(sizes, "set_n"), role(sizes, "keep_n"), role(sizes, "sr_p")
    for out, claim, other in (("outn", "claimp", "outp"), ("outp", "claimn", "outn")):
        transistor(m, f"{out}_set", set_n, out, claim, "vss", "vss")
        transistor(m, f"{out}_keep_n", keep_n, out, other, "vss", "vss")
        transistor(m, f"{out}_keep_p", keep_p, f"{out}_stack", other, "vdd", "vdd")
        transistor(m, f"{out}_cut_p", keep_p, out, claim, f"{out}_stack", "vdd")
    return m


def nand_valid(sizes):
    m = block("sar_comparator_valid", ["claimp", "claimn", "outp", "outn", "valid>", "vdd", "vss"],
              ["productp", "productn", "productp_stack", "productn_stack", "valid_stack"])
    product_n, product_p = role(sizes, "product_n"), role(sizes, "product_p")
    for side, claim, own in (("p", "claimp", "outp"), ("n", "claimn", "outn")):
        product = f"product{side}"
        transistor(m, f"{product}_claim_n", product_n, product, claim, f"{product}_stack", "vss")
        transistor(m, f"{product}_own_n", product_n, f"{product}_stack", own, "vss", "vss")
        transistor(m, f"{product}_claim_p", product_p, product, claim, "vdd", "vdd")
        transistor(m, f"{product}_own_p", product_p, product, own, "vdd", "vdd")
    valid_nand(m, sizes)
    return m


def buffers(sizes, clocked=False):
    ports = ["x", "y", "xb>", "yb>", "xbb>", "ybb>", "vdd", "vss"]
    m = block("sar_comparator_buffers", ["clk"] * clocked + ports, ["xbb_stack", "ybb_stack"] if clocked else [])
    buffer_n, buffer_p = role(sizes, "buffer_n"), role(sizes, "buffer_p")
    second_n, second_p = role(sizes, "second_n"), role(sizes, "second_p")
    for node in ("x", "y"):
        transistor(m, f"buffer_{node}_n", buffer_n, f"{node}b", node, "vss", "vss")
        transistor(m, f"buffer_{node}_p", buffer_p, f"{node}b", node, "vdd", "vdd")
    for node in ("x", "y"):
        foot = f"{node}bb_stack" if clocked else "vss"
        transistor(m, f"second_{node}_n", second_n, f"{node}bb", f"{node}b", foot, "vss")
        transistor(m, f"second_{node}_p", second_p, f"{node}bb", f"{node}b", "vdd", "vdd")

    # Clocked second inverters rise in reset without waiting for the latch node and the first inverter
    if clocked:
        clock_n, reset_p = role(sizes, "second_clock_n"), role(sizes, "second_reset_p")
        for node in ("x", "y"):
            transistor(m, f"second_{node}_clock_n", clock_n, f"{node}bb_stack", "clk", "vss", "vss")
            transistor(m, f"second_{node}_reset_p", reset_p, f"{node}bb", "clk", "vdd", "vdd")
    return m


def push_pull_outputs(sizes):
    # An output is pulled up through its own node's second inverter and down through the other node's first
    m = block("sar_comparator_outputs", ["xb", "yb", "xbb", "ybb", "outp>", "outn>", "vdd", "vss"])
    drive_p, drive_n = role(sizes, "drive_p"), role(sizes, "drive_n")
    keep_p, keep_n = role(sizes, "keep_p"), role(sizes, "keep_n")
    for out, pull_up, pull_down, other in (("outp", "xbb", "yb", "outn"), ("outn", "ybb", "xb", "outp")):
        transistor(m, f"{out}_drive_p", drive_p, out, pull_up, "vdd", "vdd")
        transistor(m, f"{out}_drive_n", drive_n, out, pull_down, "vss", "vss")
        transistor(m, f"{out}_keep_p", keep_p, out, other, "vdd", "vdd")
        transistor(m, f"{out}_keep_n", keep_n, out, other, "vss", "vss")
    return m


def loser_valid(sizes, isolated=False, precharged=False):
    m = block("sar_comparator_valid", ["clk", "xb", "yb", "xbb", "ybb", "outp", "outn", "valid>", "vdd", "vss"],
              ["productp", "productn", "valid_stack"]
              + [f"product{side}_stack{level}" for side in "pn" for level in (1, 2, 3)])
    product_n, product_p = role(sizes, "product_n"), role(sizes, "product_p")
    clock_n, clock_p = role(sizes, "product_clock_n"), role(sizes, "product_clock_p")

    # Each product falls once its claim and own output are high and the other node still is
    for side, claim, loser, own in (("p", "xb", "ybb", "outp"), ("n", "yb", "xbb", "outn")):
        product = f"product{side}"
        series = [("claim", product_n, claim), ("loser", product_n, loser), ("own", product_n, own)]
        # The stacks take clk itself, also where the latch has a clock buffer. Isolated stacks put the
        # clock device next to the product, so in reset its pull-up charges the product node alone.
        clock = ("clock", clock_n, "clk")
        series = [clock] + series if isolated else series + [clock]
        nodes = [product] + [f"{product}_stack{level}" for level in (1, 2, 3)] + ["vss"]
        for (name, size, gate), drain, source in zip(series, nodes, nodes[1:]):
            transistor(m, f"{product}_{name}_n", size, drain, gate, source, "vss")
        for name, gate in (("claim", claim), ("loser", loser), ("own", own)):
            transistor(m, f"{product}_{name}_p", product_p, product, gate, "vdd", "vdd")
        transistor(m, f"{product}_clock_p", clock_p, product, "clk", "vdd", "vdd")

    # A precharged stack node holds no trace of the last decision at the next evaluate edge
    if precharged:
        for side in "pn":
            transistor(m, f"product{side}_stack_p", role(sizes, "product_stack_p"), f"product{side}_stack1",
                       "clk", "vdd", "vdd")

    valid_nand(m, sizes)
    return m


def chain(sizes, kind):
    if kind == "nor":
        return [("claims", claims(sizes)), ("outputs", nor_outputs(sizes)), ("flag", nand_valid(sizes))]
    if kind == "push_pull_clocked":
        return [("buffers", buffers(sizes, clocked=True)), ("outputs", push_pull_outputs(sizes)),
                ("flag", loser_valid(sizes, isolated=True, precharged=True))]
    if kind in ("push_pull", "push_pull_isolated"):
        return [("buffers", buffers(sizes)), ("outputs", push_pull_outputs(sizes)),
                ("flag", loser_valid(sizes, kind == "push_pull_isolated"))]
    return [("claims", claims(sizes)), ("sr", sr_stage(sizes)), ("flag", valid_flag(sizes))]


def comparator(sizes):
    structure = sizes.structure
    buffered = structure.clock == "buffered"
    blocks = [("clock", clock_buffer(sizes))] if buffered else []
    blocks.append(("latch", strongarm(sizes, "clki" if buffered else "clk", structure.reset == "equalized")))
    blocks += chain(sizes, structure.chain)

    # Every block port meets the top net of its own name
    top = block("sar_comparator", ["clk", "inp", "inn", "outp>", "outn>", "valid>", "vdd", "vss"])
    for name, module in blocks:
        for port in module.ports:
            if port not in top.ports and port not in top.signals:
                top.add(h.Signal(name=port))
        top.add(module(**{port: getattr(top, port) for port in module.ports}), name=name)
    return top


def write(sizes, handle):
    h.netlist(comparator(sizes), handle, fmt="spice")
