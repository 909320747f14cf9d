"""Transistor shapes without Magic, from a table fitted to what Magic's SKY130 device generator draws.

Every coordinate of a drawn transistor is a + b * W + c * L in 5 nm steps, where W and L are the drawn width per
finger and length in 10 nm steps, finger k sits k pitches to the right of the first, and the cell grows by one pitch
a finger. The coefficients change at a few lengths, so the table holds them per piece of the length range.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from fractions import Fraction
from functools import lru_cache
from pathlib import Path

from . import LayoutError, devices, rules
from .devices import Box, Shape, Variant

TABLE = Path(__file__).with_name("shapes.json")
NOTICE = ("by python3 -m snelatch.layout.shapes from Magic's SKY130 device generator; do not edit by hand, "
          "run the generator again")

# Coverage of the table, in um
LENGTHS = {
    "nfet_01v8_lvt": (0.15, 0.5),
    "pfet_01v8_lvt": (0.35, 1.0),
    "nfet_03v3_nvt": (0.5, 0.908),
    "nfet_01v8": (0.15, 1.0),
    "pfet_01v8": (0.15, 1.0),
}
# The nvt device has no narrower model bin than 0.415 to 0.425 um, and Magic's generator has the same wmin of 0.42
WIDTHS = (0.42, 8.0)
FINGERS = (1, 16)

# Reference variants, in um
SWEEP_WIDTH = 0.55
REFERENCE_WIDTHS = (0.45, 3.15, 7.95)
REFERENCE_FINGERS = ((2, 0.55), (5, 3.15))

ROWS = ("strip", "pad", "channel", "gate_contact", "strip_contact")
SLOTS = ("width", "height", "pitch", "diffusion") + ROWS
TOLERANCE = 1e-9


def steps(value):
    """Magic draws a size as whole 10 nm steps, because it grows each box by half the size on its 5 nm grid and
    rounds a half step up."""
    return math.floor(value * 100 + 0.5 + 1e-6)


# Table

@lru_cache(maxsize=8)
def load(path=TABLE):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"{path}: no shapes table, write it with python3 -m snelatch.layout.shapes {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LayoutError(f"{path}: unreadable shapes table: {error}") from None
    try:
        models = {}
        for model, entry in table["models"].items():
            pieces = []
            for piece in entry["pieces"]:
                first, last = (int(step) for step in piece["lengths"])
                coefficients = []
                for slot in SLOTS:
                    numbers = piece[slot]
                    if slot in ("width", "height", "pitch"):
                        coefficients.append(line(numbers))
                    elif len(numbers) == 4:
                        coefficients += [line(numbers) for numbers in numbers]
                    else:
                        raise ValueError(f"{slot} has {len(numbers)} coordinates")
                pieces.append((first, last, coefficients))
            models[model] = {
                "lengths": bounds(entry["lengths"]),
                "widths": bounds(entry["widths"]),
                "fingers": tuple(int(number) for number in bounds(entry["fingers"])),
                "several_fingers_from": float(entry["several_fingers_from"]),
                "pieces": pieces,
            }
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise LayoutError(f"{path}: garbled shapes table ({type(error).__name__}: {error})") from None
    return models


def line(numbers):
    a, b, c = (int(number) for number in numbers)
    if [a, b, c] != list(numbers):
        raise ValueError(f"coefficients {numbers} are not whole numbers")
    return a, b, c


def bounds(pair):
    low, high = pair
    return float(low), float(high)


# Shapes from the table

def modelled(variants, table=TABLE):
    """The Shape of each variant as devices.probe would read it back from Magic, from the table alone.

    Note that probe returns the local interconnect in an order that depends on Python's string hashing, so the
    gate contacts come first here, left to right, then the source and drain contacts."""
    models = load(Path(table))
    return {variant: shape_of(variant, models, table) for variant in set(variants)}


def shape_of(variant, models, table):
    entry = models.get(variant.model)
    if entry is None:
        raise LayoutError(f"{variant.model}: no such model in {table}, which covers {', '.join(sorted(models))}")
    check(variant.model, "w per finger", variant.w, entry["widths"], " um")
    check(variant.model, "l", variant.l, entry["lengths"], " um")
    if variant.nf != int(variant.nf):
        raise LayoutError(f"{variant.model}: nf = {variant.nf} is not a whole number of fingers")
    check(variant.model, "nf", variant.nf, entry["fingers"], "")
    lowest = entry["several_fingers_from"]
    if variant.nf > 1 and variant.l < lowest - TOLERANCE:
        raise LayoutError(f"{variant.model}: l = {variant.l:g} um with nf = {variant.nf} is below {lowest:g} um, the "
                          "table's lower bound for more than one finger, because Magic staggers the gate contacts "
                          "of shorter gates")
    w, l, nf = steps(variant.w), steps(variant.l), int(variant.nf)
    for first, last, coefficients in entry["pieces"]:
        if first <= l <= last:
            break
    else:
        raise LayoutError(f"{table}: no piece of {variant.model} holds l = {variant.l:g} um")
    numbers = [a + b * w + c * l for a, b, c in coefficients]
    width, height, pitch = numbers[:3]
    if pitch <= 0:
        raise LayoutError(f"{table}: the finger pitch of {variant.model} at l = {variant.l:g} um is not positive")
    x0, y0, x1, y1 = numbers[3:7]
    shifts = range(0, (nf + 1) * pitch, pitch)
    fingers = shifts[:-1]
    strips = row(numbers, 7, shifts)
    pads = row(numbers, 11, fingers)
    return Shape(variant, width + fingers[-1], height, strips, pads, pads + strips, row(numbers, 15, fingers),
                 Box(x0, y0, x1 + fingers[-1], y1), row(numbers, 19, fingers) + row(numbers, 23, shifts))


def row(numbers, index, shifts):
    x0, y0, x1, y1 = numbers[index:index + 4]
    return tuple([Box(x0 + shift, y0, x1 + shift, y1) for shift in shifts])


def check(model, quantity, number, limits, unit):
    low, high = limits
    if number < low - TOLERANCE:
        raise LayoutError(f"{model}: {quantity} = {number:g}{unit} is below the table's lower bound of {low:g}{unit}")
    if number > high + TOLERANCE:
        raise LayoutError(f"{model}: {quantity} = {number:g}{unit} is past the table's upper bound of {high:g}{unit}")


def differences(probed, modelled):
    """Where a modelled shape differs from the probed one, as lines of text. Local interconnect is compared
    without its order, which probe takes from Python's string hashing."""
    found = []
    for name in ("width", "height", "strips", "pads", "metal", "channels", "diffusion", "local"):
        a, b = getattr(probed, name), getattr(modelled, name)
        if name == "local":
            a, b = sorted(a, key=corner), sorted(b, key=corner)
        if a != b:
            found.append(f"{name}: Magic {a}, table {b}")
    return found


def corner(b):
    return b.x0, b.y0, b.x1, b.y1


# Fitting

def measured(shape):
    """The first finger's boxes and the finger pitch of a one-finger shape."""
    top = max(b.y1 for b in shape.channels)
    gates = sorted((b for b in shape.local if b.y0 >= top), key=corner)
    contacts = sorted((b for b in shape.local if b.y0 < top), key=corner)
    if len(gates) != 1 or len(contacts) != 2:
        raise LayoutError(f"{shape.variant}: found {len(gates)} gate contacts and {len(contacts)} source and drain "
                          "contacts in the local interconnect, where one and two were expected")
    return {
        "width": shape.width, "height": shape.height, "pitch": shape.strips[1].x0 - shape.strips[0].x0,
        "diffusion": shape.diffusion, "strip": shape.strips[0], "pad": shape.pads[0], "channel": shape.channels[0],
        "gate_contact": gates[0], "strip_contact": contacts[0],
    }


def flat(found):
    numbers = []
    for slot in SLOTS:
        numbers += [found[slot]] if isinstance(found[slot], int) else list(corner(found[slot]))
    return numbers


def sweep_lengths(model):
    low, high = LENGTHS[model]
    return [low] + [step / 100 for step in range(steps(low) + 1, steps(high))] + [high]


def pieces(sweep):
    """Split a sweep of one-finger shapes, sorted by length, where any coordinate leaves its straight line."""
    points = [(steps(shape.variant.l), flat(measured(shape))) for shape in sweep]
    found, start = [], 0
    for end in range(1, len(points) + 1):
        if end == len(points) or (end - start >= 2 and slope(points[end - 1], points[end]) !=
                                  slope(points[start], points[start + 1])):
            found.append((points[start][0], points[end - 1][0]))
            start = end
    return found


def slope(one, other):
    return [Fraction(b - a, other[0] - one[0]) for a, b in zip(one[1], other[1])]


def fit(model, piece, shapes):
    """Whole-number coefficients of each coordinate over one piece, exact at every one-finger reference in it."""
    first, last = piece
    inside = [(steps(s.variant.w), steps(s.variant.l), flat(measured(s))) for s in shapes
              if s.variant.model == model and s.variant.nf == 1 and first <= steps(s.variant.l) <= last]
    numbers = []
    for index in range(len(inside[0][2])):
        points = [(w, l, found[index]) for w, l, found in inside]
        numbers.append(solve(points, model, piece, index))
    lines, index = {}, 0
    for slot in SLOTS:
        count = 1 if slot in ("width", "height", "pitch") else 4
        lines[slot] = numbers[index] if count == 1 else numbers[index:index + count]
        index += count
    return lines


def solve(points, model, piece, index):
    w0, l0, v0 = points[0]
    across = [p for p in points if p[1] == l0 and p[0] != w0]
    along = [p for p in points if p[0] == w0 and p[1] != l0]
    b = Fraction(across[0][2] - v0, across[0][0] - w0) if across else Fraction(0)
    c = Fraction(along[0][2] - v0, along[0][1] - l0) if along else Fraction(0)
    a = v0 - b * w0 - c * l0
    if any(x.denominator != 1 for x in (a, b, c)) or any(a + b * w + c * l != v for w, l, v in points):
        raise LayoutError(f"{model}: coordinate {index} is not a whole-step affine function of W and L for L from "
                          f"{piece[0] / 100:g} to {piece[1] / 100:g} um: {points}")
    return [int(a), int(b), int(c)]


def references(model, found):
    """Other widths and finger counts at both ends of each piece."""
    lengths = {steps(l): l for l in sweep_lengths(model)}
    lowest = steps(max(rules.GATE_CONTACT_SPLIT, LENGTHS[model][0]))
    chosen = set()
    for first, last in found:
        chosen.update(Variant(model, w, lengths[step], 1) for step in (first, last) for w in REFERENCE_WIDTHS)
        if last >= lowest:
            chosen.update(Variant(model, w, lengths[step], nf) for step in (max(first, lowest), last)
                          for nf, w in REFERENCE_FINGERS)
    return chosen


def provenance():
    magic = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    version = magic.stdout.strip() if magic.returncode == 0 else None
    info = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / ".config" / "nodeinfo.json"
    try:
        kit = json.loads(info.read_text())["commit"]["open_pdks"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError):
        kit = None
    return {"magic": version, "open_pdks": kit}


def generate(folder):
    folder = Path(folder)
    sweep = [Variant(model, SWEEP_WIDTH, l, 1) for model in LENGTHS for l in sweep_lengths(model)]
    probed = devices.probe(sweep, folder / "sweep")
    split = {model: pieces([probed[v] for v in sweep if v.model == model]) for model in LENGTHS}
    chosen = set().union(*(references(model, split[model]) for model in LENGTHS)) - set(sweep)
    probed.update(devices.probe(chosen, folder / "references"))
    shapes = list(probed.values())
    models = {}
    for model, (low, high) in LENGTHS.items():
        models[model] = {
            "lengths": [low, high],
            "widths": list(WIDTHS),
            "fingers": list(FINGERS),
            "several_fingers_from": rules.GATE_CONTACT_SPLIT,
            "pieces": [{"lengths": list(piece), **fit(model, piece, shapes)} for piece in split[model]],
            "references": sorted([v.w, v.l, v.nf] for v in probed if v.model == model),
        }
    table = {
        "generated": NOTICE,
        "drawn with": provenance(),
        "units": ("coordinates in 5 nm steps are a + b * W + c * L, where W and L are the drawn width per finger and "
                  "length in 10 nm steps; the boxes of finger k move k pitches right, and the width and the "
                  "diffusion's right edge grow by nf - 1 pitches"),
        "models": models,
    }
    return table, probed


def write(table, path):
    text = json.dumps(table, indent=2)
    # one line for each list of numbers, and for each short list of such lists
    text = re.sub(r"\[([^\[\]{}\"]*)\]", numbers, text)
    text = re.sub(r"\[\s*(\[[^\[\]]*\](?:,\s*\[[^\[\]]*\])*)\s*\]", short, text)
    Path(path).write_text(text + "\n")


def numbers(match):
    return "[" + ", ".join(part.strip() for part in match.group(1).split(",")) + "]"


def short(match):
    joined = "[" + " ".join(match.group(1).split()) + "]"
    return joined if len(joined) <= 100 else match.group(0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snelatch.layout.shapes",
                                     description="Draw the reference transistors in Magic and write the shapes table.")
    parser.add_argument("table", help="JSON file to write, normally snelatch/layout/shapes.json")
    parser.add_argument("--folder", help="scratch folder for Magic's files, emptied first; a temporary one by default")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="shapes-") as scratch:
        try:
            table, probed = generate(args.folder or scratch)
            # check the table as written before it replaces the old one
            draft = Path(scratch) / "shapes.json"
            write(table, draft)
            again = modelled(probed, draft)
        except LayoutError as error:
            sys.exit(f"snelatch shapes: {error}")
        wrong = {variant: differences(probed[variant], again[variant]) for variant in probed}
        wrong = {variant: found for variant, found in wrong.items() if found}
        if wrong:
            for variant, found in list(wrong.items())[:5]:
                print(f"{variant}: " + "; ".join(found), file=sys.stderr)
            sys.exit(f"snelatch shapes: {len(wrong)} of {len(probed)} reference variants differ from the table")
        Path(args.table).write_text(draft.read_text())
    load.cache_clear()
    count = sum(len(entry["pieces"]) for entry in table["models"].values())
    print(f"{args.table}: {len(table['models'])} models in {count} length pieces, "
          f"exact at all {len(probed)} reference variants")


if __name__ == "__main__":
    main()
