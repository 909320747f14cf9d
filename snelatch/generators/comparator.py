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


def strongarm(sizes):
    m = block("sar_comparator_latch", ["clki", "inp", "inn", "x>", "y>", "vdd", "vss"], ["common", "p", "q"])
    transistor(m, "tail", role(sizes, "tail"), "common", "clki", "vss", "vss")
    transistor(m, "input_p", role(sizes, "input"), "p", "inp", "common", "vss")
    transistor(m, "input_n", role(sizes, "input"), "q", "inn", "common", "vss")
    transistor(m, "cross_np", role(sizes, "latch_n"), "x", "y", "p", "vss")
    transistor(m, "cross_nn", role(sizes, "latch_n"), "y", "x", "q", "vss")
    transistor(m, "cross_pp", role(sizes, "latch_p"), "x", "y", "vdd", "vdd")
    transistor(m, "cross_pn", role(sizes, "latch_p"), "y", "x", "vdd", "vdd")
    for node in ("p", "q"):
        transistor(m, f"reset_{node}", role(sizes, "reset_drain"), node, "clki", "vdd", "vdd")
    for node in ("x", "y"):
        transistor(m, f"reset_{node}", role(sizes, "reset_out"), node, "clki", "vdd", "vdd")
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


def comparator(sizes):
    clock, latch, claim, sr, valid = clock_buffer(sizes), strongarm(sizes), claims(sizes), sr_stage(sizes), valid_flag(sizes)
    top = block("sar_comparator", ["clk", "inp", "inn", "outp>", "outn>", "valid>", "vdd", "vss"],
                ["clki", "x", "y", "claimp", "claimn"])
    supplies = dict(vdd=top.vdd, vss=top.vss)
    top.add(clock(clk=top.clk, clki=top.clki, **supplies), name="clock")
    top.add(latch(clki=top.clki, inp=top.inp, inn=top.inn, x=top.x, y=top.y, **supplies), name="latch")
    top.add(claim(x=top.x, y=top.y, claimp=top.claimp, claimn=top.claimn, **supplies), name="claims")
    top.add(sr(claimp=top.claimp, claimn=top.claimn, outp=top.outp, outn=top.outn, **supplies), name="sr")
    top.add(valid(claimp=top.claimp, claimn=top.claimn, outp=top.outp, outn=top.outn, valid=top.valid, **supplies),
            name="flag")
    return top


def write(sizes, handle):
    h.netlist(comparator(sizes), handle, fmt="spice")
