"""Plain SPICE templates of the comparator, used where the Hdl21 venv is absent."""
from ..sizes import SizesError

PARAMETERS = ("ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' "
              "pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' "
              "nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0'")


def number(value):
    return f"{value:g}"


def device(sizes, role, name, drain, gate, source, body):
    if role not in sizes:
        raise SizesError(f"sizes file has no device {role}")
    size = sizes[role]
    return (f"x{name}\n+ {drain} {gate} {source} {body} \n+ sky130_fd_pr__{size.model}\n"
            f"+ w='{number(round(size.finger_width, 6))}' l='{number(size.l)}' nf='1' {PARAMETERS} "
            f"mult='{size.nf}' m='{size.nf}' \n")


def subcircuit(name, ports, body):
    return f".SUBCKT {name}\n+ {' '.join(ports)} \n* No parameters\n\n" + "\n".join(body) + "\n.ENDS\n"


def instance(name, nets, cell):
    return f"x{name}\n+ {' '.join(nets)} \n+ {cell}\n* No parameters\n\n"


def clock_buffer(sizes):
    return subcircuit("sar_comparator_clock", ["clk", "clki", "vdd", "vss"], [
        device(sizes, "clock_first_n", "first_n", "clkb", "clk", "vss", "vss"),
        device(sizes, "clock_first_p", "first_p", "clkb", "clk", "vdd", "vdd"),
        device(sizes, "clock_last_n", "last_n", "clki", "clkb", "vss", "vss"),
        device(sizes, "clock_last_p", "last_p", "clki", "clkb", "vdd", "vdd"),
    ])


def strongarm(sizes):
    lines = [
        device(sizes, "tail", "tail", "common", "clki", "vss", "vss"),
        device(sizes, "input", "input_p", "p", "inp", "common", "vss"),
        device(sizes, "input", "input_n", "q", "inn", "common", "vss"),
        device(sizes, "latch_n", "cross_np", "x", "y", "p", "vss"),
        device(sizes, "latch_n", "cross_nn", "y", "x", "q", "vss"),
        device(sizes, "latch_p", "cross_pp", "x", "y", "vdd", "vdd"),
        device(sizes, "latch_p", "cross_pn", "y", "x", "vdd", "vdd"),
    ]
    lines += [device(sizes, "reset_drain", f"reset_{node}", node, "clki", "vdd", "vdd") for node in ("p", "q")]
    lines += [device(sizes, "reset_out", f"reset_{node}", node, "clki", "vdd", "vdd") for node in ("x", "y")]
    return subcircuit("sar_comparator_latch", ["clki", "inp", "inn", "x", "y", "vdd", "vss"], lines)


def claims(sizes):
    return subcircuit("sar_comparator_claims", ["x", "y", "claimp", "claimn", "vdd", "vss"], [
        device(sizes, "claim_n", "claimp_n", "claimp", "x", "vss", "vss"),
        device(sizes, "claim_p", "claimp_p", "claimp", "x", "y", "vdd"),
        device(sizes, "claim_n", "claimn_n", "claimn", "y", "vss", "vss"),
        device(sizes, "claim_p", "claimn_p", "claimn", "y", "x", "vdd"),
    ])


def sr_stage(sizes):
    lines = []
    for out, claim, other in (("outn", "claimp", "outp"), ("outp", "claimn", "outn")):
        lines += [
            device(sizes, "sr_set_n", f"{out}_claim_n", out, claim, "vss", "vss"),
            device(sizes, "sr_n", f"{out}_keep_n", out, other, "vss", "vss"),
            device(sizes, "sr_p", f"{out}_keep_p", out, other, "vdd", "vdd"),
        ]
    return subcircuit("sar_comparator_sr", ["claimp", "claimn", "outp", "outn", "vdd", "vss"], lines)


def valid_flag(sizes):
    lines = []
    for out in ("outp", "outn"):
        lines.append(device(sizes, "sense_n", f"sense_{out}_n", f"{out}b", out, "vss", "vss"))
        lines.append(device(sizes, "sense_p", f"sense_{out}_p", f"{out}b", out, "vdd", "vdd"))
    for side, claim, own, other in (("p", "claimp", "outp", "outnb"), ("n", "claimn", "outn", "outpb")):
        product, upper, lower = f"product{side}", f"stack{side}1", f"stack{side}2"
        lines += [
            device(sizes, "product_n", f"product{side}_own_n", product, own, upper, "vss"),
            device(sizes, "product_n", f"product{side}_other_n", upper, other, lower, "vss"),
            device(sizes, "product_n", f"product{side}_claim_n", lower, claim, "vss", "vss"),
        ]
        for name, gate in (("own", own), ("other", other), ("claim", claim)):
            lines.append(device(sizes, "product_p", f"product{side}_{name}_p", product, gate, "vdd", "vdd"))
    lines += [
        device(sizes, "valid_n", "valid_p_n", "valid", "productp", "lower", "vss"),
        device(sizes, "valid_n", "valid_n_n", "lower", "productn", "vss", "vss"),
        device(sizes, "valid_p", "valid_p_p", "valid", "productp", "vdd", "vdd"),
        device(sizes, "valid_p", "valid_n_p", "valid", "productn", "vdd", "vdd"),
    ]
    return subcircuit("sar_comparator_valid", ["claimp", "claimn", "outp", "outn", "valid", "vdd", "vss"], lines)


def comparator(sizes):
    blocks = [clock_buffer(sizes), strongarm(sizes), claims(sizes), sr_stage(sizes), valid_flag(sizes)]
    top = subcircuit("sar_comparator", ["clk", "inp", "inn", "outp", "outn", "valid", "vdd", "vss"], [
        instance("clock", ["clk", "clki", "vdd", "vss"], "sar_comparator_clock"),
        instance("latch", ["clki", "inp", "inn", "x", "y", "vdd", "vss"], "sar_comparator_latch"),
        instance("claims", ["x", "y", "claimp", "claimn", "vdd", "vss"], "sar_comparator_claims"),
        instance("sr", ["claimp", "claimn", "outp", "outn", "vdd", "vss"], "sar_comparator_sr"),
        instance("flag", ["claimp", "claimn", "outp", "outn", "valid", "vdd", "vss"], "sar_comparator_valid"),
    ])
    return "\n".join(blocks + [top])


def write(sizes, handle):
    handle.write("* sar_comparator, written by snelatch.generators.plain\n*\n\n")
    handle.write(comparator(sizes))
