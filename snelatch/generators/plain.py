"""Plain SPICE templates of the comparator, used where the Hdl21 venv is absent."""
from typing import NamedTuple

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


class Block(NamedTuple):
    cell: str
    ports: list
    text: str


def subcircuit(name, ports, body):
    return Block(name, ports, f".SUBCKT {name}\n+ {' '.join(ports)} \n* No parameters\n\n" + "\n".join(body)
                 + "\n.ENDS\n")


def instance(name, nets, cell):
    return f"x{name}\n+ {' '.join(nets)} \n+ {cell}\n* No parameters\n\n"


def clock_buffer(sizes):
    return subcircuit("sar_comparator_clock", ["clk", "clki", "vdd", "vss"], [
        device(sizes, "clock_first_n", "first_n", "clkb", "clk", "vss", "vss"),
        device(sizes, "clock_first_p", "first_p", "clkb", "clk", "vdd", "vdd"),
        device(sizes, "clock_last_n", "last_n", "clki", "clkb", "vss", "vss"),
        device(sizes, "clock_last_p", "last_p", "clki", "clkb", "vdd", "vdd"),
    ])


def strongarm(sizes, clock, equalized):
    lines = [
        device(sizes, "tail", "tail", "common", clock, "vss", "vss"),
        device(sizes, "input", "input_p", "p", "inp", "common", "vss"),
        device(sizes, "input", "input_n", "q", "inn", "common", "vss"),
        device(sizes, "latch_n", "cross_np", "x", "y", "p", "vss"),
        device(sizes, "latch_n", "cross_nn", "y", "x", "q", "vss"),
        device(sizes, "latch_p", "cross_pp", "x", "y", "vdd", "vdd"),
        device(sizes, "latch_p", "cross_pn", "y", "x", "vdd", "vdd"),
    ]
    lines += [device(sizes, "reset_drain", f"reset_{node}", node, clock, "vdd", "vdd") for node in ("p", "q")]
    lines += [device(sizes, "reset_out", f"reset_{node}", node, clock, "vdd", "vdd") for node in ("x", "y")]
    if equalized:
        lines += [
            device(sizes, "equal_out", "equal_xy", "x", clock, "y", "vdd"),
            device(sizes, "equal_drain", "equal_pq", "p", clock, "q", "vdd"),
        ]
    return subcircuit("sar_comparator_latch", [clock, "inp", "inn", "x", "y", "vdd", "vss"], lines)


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


def valid_nand(sizes):
    return [
        device(sizes, "valid_n", "valid_p_n", "valid", "productp", "valid_stack", "vss"),
        device(sizes, "valid_n", "valid_n_n", "valid_stack", "productn", "vss", "vss"),
        device(sizes, "valid_p", "valid_p_p", "valid", "productp", "vdd", "vdd"),
        device(sizes, "valid_p", "valid_n_p", "valid", "productn", "vdd", "vdd"),
    ]


def nor_outputs(sizes):
    lines = []
    for out, claim, other in (("outn", "claimp", "outp"), ("outp", "claimn", "outn")):
        lines += [
            device(sizes, "set_n", f"{out}_set", out, claim, "vss", "vss"),
            device(sizes, "keep_n", f"{out}_keep_n", out, other, "vss", "vss"),
            device(sizes, "sr_p", f"{out}_keep_p", f"{out}_stack", other, "vdd", "vdd"),
            device(sizes, "sr_p", f"{out}_cut_p", out, claim, f"{out}_stack", "vdd"),
        ]
    return subcircuit("sar_comparator_outputs", ["claimp", "claimn", "outp", "outn", "vdd", "vss"], lines)


def nand_valid(sizes):
    lines = []
    for side, claim, own in (("p", "claimp", "outp"), ("n", "claimn", "outn")):
        product = f"product{side}"
        lines += [
            device(sizes, "product_n", f"{product}_claim_n", product, claim, f"{product}_stack", "vss"),
            device(sizes, "product_n", f"{product}_own_n", f"{product}_stack", own, "vss", "vss"),
            device(sizes, "product_p", f"{product}_claim_p", product, claim, "vdd", "vdd"),
            device(sizes, "product_p", f"{product}_own_p", product, own, "vdd", "vdd"),
        ]
    return subcircuit("sar_comparator_valid", ["claimp", "claimn", "outp", "outn", "valid", "vdd", "vss"],
                      lines + valid_nand(sizes))


def buffers(sizes, clocked=False):
    lines = []
    for node in ("x", "y"):
        lines += [
            device(sizes, "buffer_n", f"buffer_{node}_n", f"{node}b", node, "vss", "vss"),
            device(sizes, "buffer_p", f"buffer_{node}_p", f"{node}b", node, "vdd", "vdd"),
        ]
    for node in ("x", "y"):
        foot = f"{node}bb_stack" if clocked else "vss"
        lines += [
            device(sizes, "second_n", f"second_{node}_n", f"{node}bb", f"{node}b", foot, "vss"),
            device(sizes, "second_p", f"second_{node}_p", f"{node}bb", f"{node}b", "vdd", "vdd"),
        ]
    if clocked:
        for node in ("x", "y"):
            lines += [
                device(sizes, "second_clock_n", f"second_{node}_clock_n", f"{node}bb_stack", "clk", "vss", "vss"),
                device(sizes, "second_reset_p", f"second_{node}_reset_p", f"{node}bb", "clk", "vdd", "vdd"),
            ]
    ports = ["clk"] * clocked + ["x", "y", "xb", "yb", "xbb", "ybb", "vdd", "vss"]
    return subcircuit("sar_comparator_buffers", ports, lines)


def push_pull_outputs(sizes):
    lines = []
    for out, pull_up, pull_down, other in (("outp", "xbb", "yb", "outn"), ("outn", "ybb", "xb", "outp")):
        lines += [
            device(sizes, "drive_p", f"{out}_drive_p", out, pull_up, "vdd", "vdd"),
            device(sizes, "drive_n", f"{out}_drive_n", out, pull_down, "vss", "vss"),
            device(sizes, "keep_p", f"{out}_keep_p", out, other, "vdd", "vdd"),
            device(sizes, "keep_n", f"{out}_keep_n", out, other, "vss", "vss"),
        ]
    return subcircuit("sar_comparator_outputs", ["xb", "yb", "xbb", "ybb", "outp", "outn", "vdd", "vss"], lines)


def loser_valid(sizes, isolated=False, precharged=False):
    lines = []
    for side, claim, loser, own in (("p", "xb", "ybb", "outp"), ("n", "yb", "xbb", "outn")):
        product = f"product{side}"
        series = [("claim", "product_n", claim), ("loser", "product_n", loser), ("own", "product_n", own)]
        clock = ("clock", "product_clock_n", "clk")
        series = [clock] + series if isolated else series + [clock]
        nodes = [product] + [f"{product}_stack{level}" for level in (1, 2, 3)] + ["vss"]
        lines += [device(sizes, size, f"{product}_{name}_n", drain, gate, source, "vss")
                  for (name, size, gate), drain, source in zip(series, nodes, nodes[1:])]
        for name, gate in (("claim", claim), ("loser", loser), ("own", own)):
            lines.append(device(sizes, "product_p", f"{product}_{name}_p", product, gate, "vdd", "vdd"))
        lines.append(device(sizes, "product_clock_p", f"{product}_clock_p", product, "clk", "vdd", "vdd"))
    ports = ["clk", "xb", "yb", "xbb", "ybb", "outp", "outn", "valid", "vdd", "vss"]
    if precharged:
        lines += [device(sizes, "product_stack_p", f"product{side}_stack_p", f"product{side}_stack1", "clk",
                         "vdd", "vdd") for side in "pn"]
    return subcircuit("sar_comparator_valid", ports, lines + valid_nand(sizes))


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
    top = subcircuit("sar_comparator", ["clk", "inp", "inn", "outp", "outn", "valid", "vdd", "vss"],
                     [instance(name, block.ports, block.cell) for name, block in blocks])
    return "\n".join([block.text for _, block in blocks] + [top.text])


def write(sizes, handle):
    handle.write("* sar_comparator, written by snelatch.generators.plain\n*\n\n")
    handle.write(comparator(sizes))
