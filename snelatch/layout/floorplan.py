"""Rows of transistors, the input pair's array and its guard ring, and the wiring between them.

Every row is a band. Each terminal drops a metal2 stub to a metal3 track of its net that runs inside
the band, and metal4 risers join a net's tracks in different bands. Stubs never share a column: a long
gate takes its via on its own pad, and short gates are joined by a metal1 bar over their pads that ends
in a via just left of the transistor.

The latch and the logic after it are mirror images about the centre line of the input pair, each transistor
opposite its twin. A net that reaches both halves, as the cross-coupled nodes and the outputs do, runs as one
leg in each half, and its legs meet in a crossing band between shield tracks. A transistor between a net and its
mirror image, as an equalizer is, sits on the centre line. The latch and the cells on its nodes take the rows
next to the pair. Other transistors without a twin sit in plain rows at the top.
"""
from dataclasses import dataclass, field

from . import LayoutError, centroid, symmetry
from . import rules as r
from .devices import Box, Variant, upside_down

TOP = 10 ** 6
SIDES = ("left", "right")
# Latch nodes labelled without a port. An extraction that no longer matches the schematic keeps only the names
# labelled in the top cell, and the benches probe these two
PROBES = ("x", "y")
# Steps from the input pair to the cells that drive or load the latch nodes
LATCH_STEPS = 2
# Riser crowding, per band, in track steps
CROWDING = 4 * r.RISER_PITCH


@dataclass
class Cell:
    name: str
    shape: object
    strips: list
    gates: list
    owners: list
    x: int = 0
    y: int = 0
    via: int = None
    butted: str = None
    flipped: bool = False
    upside: bool = False

    @property
    def direct(self):
        return direct_gates(self.shape)


@dataclass
class Pin:
    """A terminal's via, with y above the band's bottom; a via with no y sits on its net's track.

    `part` splits a net into wires of its own in one band: a leg on one side of the centre line, or a shield."""
    net: str
    x: int
    y: int = None
    along: str = "x"
    part: str = ""

    @property
    def wire(self):
        return f"{self.net}:{self.part}" if self.part else self.net


def wire_net(wire):
    return wire.partition(":")[0]


def wire_part(wire):
    return wire.partition(":")[2]


@dataclass
class Band:
    name: str
    kind: str
    cells: list
    pins: list = field(default_factory=list)
    y0: int = 0
    top: int = 0
    right: int = 0
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    count: int = 0
    offset: int = 0
    images: list = field(default_factory=list)
    middle: list = field(default_factory=list)
    crossings: list = field(default_factory=list)
    columns: dict = field(default_factory=dict)
    shield: str = None
    upside: bool = False

    @property
    def mirrored(self):
        return bool(self.images)

    @property
    def wires(self):
        found = {pin.wire for pin in self.pins}
        for index, (one, other) in enumerate(self.crossings):
            found |= {one, other, f"{self.shield}:shield{index}", f"{self.shield}:shield{index + 1}"}
        return found

    def track_y(self, net):
        if self.upside:
            return self.top - r.TRACK // 2 - self.tracks[net] * r.TRACK_PITCH
        return self.y0 + r.TRACK // 2 + self.tracks[net] * r.TRACK_PITCH


@dataclass
class Riser:
    """A metal4 column of one net between bands `low` and `high`. A riser on one side joins that side's legs."""
    net: str
    side: str = ""
    column: int = None
    low: int = 0
    high: int = 0
    label: bool = False

    def attaches(self, wire):
        part = wire_part(wire)
        return wire_net(wire) == self.net and (part not in SIDES or part == self.side)


@dataclass
class Unit:
    """Risers that are placed together: a net and its mirror image, or a net that is its own image.

    A `fed` net is driven from the plain rows, so it must reach the halves through one riser on the centre line."""
    kind: str
    risers: list
    low: int = 0
    high: int = 0
    fed: bool = False
    quiet: bool = False


@dataclass
class Finger:
    owner: str
    x: int
    y: int
    w: float
    diffusion: Box


@dataclass
class Layout:
    name: str
    ports: list
    cells: list
    paint: list
    labels: list
    width: int
    height: int
    fingers: list
    bands: list
    taps: list
    reach: dict
    centre: int = 0
    routing: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    probes: list = field(default_factory=list)


def supplies(circuit):
    """The substrate and n-well nets, taken from the transistors' bodies."""
    bodies = {channel: {t.body for t in circuit.transistors if t.channel == channel} for channel in "np"}
    for channel, nets in bodies.items():
        if len(nets) > 1:
            raise LayoutError(f"{channel}-channel bodies sit on several nets {sorted(nets)}; "
                              "the layout draws one net for each")
    if not bodies["n"]:
        raise LayoutError("no n-channel transistor, so the substrate net is unknown")
    return next(iter(bodies["n"])), next(iter(bodies["p"]), None)


def input_pair(circuit):
    found = {t.leaf: t for t in circuit.transistors if t.leaf in ("input_p", "input_n")}
    if set(found) != {"input_p", "input_n"}:
        raise LayoutError("the netlist has no input pair named input_p and input_n")
    plus, minus = found["input_p"], found["input_n"]
    if (plus.model, plus.w, plus.l, plus.count) != (minus.model, minus.w, minus.l, minus.count):
        raise LayoutError("input_p and input_n differ in size")
    if plus.source != minus.source or plus.drain == minus.drain:
        raise LayoutError("input_p and input_n must share their source and nothing else")
    return plus, minus


def finger_cells(transistor):
    """One cell with all fingers, or one cell a finger where the kit staggers the contacts of short gates."""
    if transistor.count > 1 and transistor.l < r.GATE_CONTACT_SPLIT:
        return [Variant(transistor.model, transistor.w, transistor.l, 1)] * transistor.count
    return [Variant(transistor.model, transistor.w, transistor.l, transistor.count)]


def pair_variants(plus):
    """The single finger, and the whole row as one cell where the kit keeps all gate contacts on top."""
    number, width = centroid.units(plus.count, plus.w)
    single = Variant(plus.model, width, plus.l, 1)
    if plus.l < r.GATE_CONTACT_SPLIT:
        return [single]
    return [single, Variant(plus.model, width, plus.l, number)]


def variants(circuit):
    """Every distinct transistor cell that the layout draws."""
    plus, minus = input_pair(circuit)
    found = set(pair_variants(plus))
    for transistor in circuit.transistors:
        if transistor not in (plus, minus):
            found.update(finger_cells(transistor))
    return found


def direct_gates(shape):
    """True where each gate pad can carry its own via clear of the source and drain stubs."""
    wide = all(pad.x1 - pad.x0 >= r.VIA1 + 2 * r.VIA1_METAL for pad in shape.pads)
    clear = all(abs(pad.cx - strip.cx) >= r.COLUMN_GAP for pad in shape.pads for strip in shape.strips)
    return wide and clear


def place_row(cells, left, column, before=None):
    """Set x of each cell left to right and return the right edge of the last.

    `left` bounds the first cell's metal, `column` is the last stub column already taken and `before`
    is a cell already placed to the left of the row."""
    bbox_right = metal_right = -TOP
    if before is not None:
        bbox_right = before.x + before.shape.width
        metal_right = before.x + max(box.x1 for box in before.shape.metal) + r.VIA1_WIDENING
    for cell in cells:
        shape = cell.shape
        first_metal = min(box.x0 for box in shape.metal)
        if cell.direct:
            cell.via = None
            cell.x = max(column + r.COLUMN_GAP - shape.strips[0].cx, left - first_metal)
        else:
            cell.via = max(column + r.COLUMN_GAP, left + r.VIA1 // 2 + r.VIA1_METAL,
                           metal_right + r.METAL1_SPACE + r.VIA1 // 2 + r.VIA1_METAL)
            cell.x = max(cell.via + r.COLUMN_GAP - shape.strips[0].cx,
                         cell.via + r.VIA1 // 2 + r.METAL1_SPACE - first_metal)
        cell.x = max(cell.x, bbox_right + r.DIFFUSION_SPACE, metal_right + r.METAL1_SPACE - first_metal)
        column = cell.x + shape.strips[-1].cx
        # A via on a strip widens its metal1 a little
        metal_right = cell.x + max(box.x1 for box in shape.metal) + r.VIA1_WIDENING
        bbox_right = cell.x + shape.width
        left = -TOP
    return bbox_right


def cell_pins(cell, offset):
    """Terminal stubs, with y above the band's bottom."""
    if cell.butted:
        return []
    shape = cell.shape
    pins = [Pin(net, cell.x + strip.cx, offset + strip.cy, "y") for net, strip in zip(cell.strips, shape.strips)]
    if cell.direct:
        pins += [Pin(net, cell.x + pad.cx, offset + pad.cy) for net, pad in zip(cell.gates, shape.pads)]
    else:
        pins.append(Pin(cell.gates[0], cell.via, offset + shape.pads[0].cy))
    return pins


def pair_rows(plus, minus, ground, shapes):
    """Each row is ABBA between two dummies, as one multi-finger cell with shared diffusion where each
    gate can take its own via, else as one cell a finger. The dummies are butted against the ring and tied to it.

    The lower row is drawn upside down, so that a half turn about the array's centre maps the whole array onto
    itself with the two sides exchanged."""
    single, *array = pair_variants(plus)
    units, _ = centroid.units(plus.count, plus.w)
    sides = {"A": plus, "B": minus}
    rows = []
    for number, letters in enumerate(centroid.pattern(units)):
        upside = number == 0
        drawn = {variant: upside_down(shapes[variant]) if upside else shapes[variant] for variant in (single, *array)}
        inner = letters[1:-1]
        row = [Cell(f"pair_dummy{number}_left", drawn[single], [ground] * 2, [ground], ["dummy"], butted="left")]
        if array and direct_gates(drawn[array[0]]):
            row.append(Cell(f"pair_row{number}", drawn[array[0]], shared_strips(inner, sides, number),
                            [sides[letter].gate for letter in inner], [sides[letter].name for letter in inner]))
        else:
            for index, letter in enumerate(inner):
                side = sides[letter]
                row.append(Cell(f"pair_row{number}_{index}", drawn[single], [side.source, side.drain],
                                [side.gate], [side.name]))
        row.append(Cell(f"pair_dummy{number}_right", drawn[single], [ground] * 2, [ground], ["dummy"],
                        butted="right"))
        for cell in row:
            cell.upside = upside
        rows.append(row)
    return rows


def shared_strips(letters, sides, number):
    """Strip nets of one row of fingers that share diffusion: the source between each pair of fingers."""
    source = sides["A"].source
    drains = [sides[letter].drain for letter in letters]
    strips = []
    for index in range(len(letters) + 1):
        if index % 2:
            strips.append(source)
            continue
        touching = {drains[finger] for finger in (index - 1, index) if 0 <= finger < len(letters)}
        if len(touching) != 1:
            raise LayoutError(f"row {number} of the pair cannot share a drain between fingers {index - 1} and {index}")
        strips.append(touching.pop())
    return strips


def butt_filler(shape, left):
    """Width of n-diffusion between a dummy and the ring's tap that keeps the butted tap far enough from its gate."""
    if left:
        extension = shape.channels[0].x0 - shape.diffusion.x0
    else:
        extension = shape.diffusion.x1 - shape.channels[-1].x1
    return max(0, r.BUTTED_TAP_TO_GATE - extension)


def metal_edge(cell):
    """Right edge of a placed cell's metal1, where a via on a strip widens it a little."""
    return cell.x + max(box.x1 for box in cell.shape.metal) + r.VIA1_WIDENING


def place_pair_row(cells, edge):
    """Butt the first dummy against the ring's tongue, with the ring's inner edge at x = `edge`, place the pair's
    fingers and the last dummy to its right and return where the ring's other inner edge must be."""
    first, *middle, last = cells
    first.x = edge + r.TONGUE + butt_filler(first.shape, True) - first.shape.diffusion.x0
    place_row(middle, -TOP, -TOP, first)
    before = middle[-1]
    last.x = max(before.x + before.shape.width + r.DIFFUSION_SPACE,
                 metal_edge(before) + r.METAL1_SPACE - min(box.x0 for box in last.shape.metal))
    return last.x + last.shape.diffusion.x1 + butt_filler(last.shape, False) + r.TONGUE


def tie_to_ring(cell, edge, thick, paint):
    """Join a butted dummy to the ring whose inner edge is at x = `edge` and return the tap tongue between them.

    n-diffusion fills what the tongue leaves, local interconnect and metal1 join the outer strip to the ring,
    and a metal1 bar takes the gate pad and the inner strip to the ring as well. The bar keeps off the contacts."""
    shape = cell.shape
    left = cell.butted == "left"
    outer, inner = (shape.strips[0], shape.strips[-1]) if left else (shape.strips[-1], shape.strips[0])
    local = [box for box in shape.local if box.x0 <= outer.cx <= box.x1 and box.y0 < outer.y1 and outer.y0 < box.y1]
    if len(local) != 1:
        raise LayoutError(f"{cell.name}: found {len(local)} local interconnect strips over its outer diffusion")
    if len(shape.pads) != 1:
        raise LayoutError(f"{cell.name}: a dummy butted against the ring must have one finger")
    diffusion = shape.diffusion.moved(cell.x, cell.y)
    if left:
        tongue = Box(edge, diffusion.y0, edge + r.TONGUE, diffusion.y1)
        filler = Box(tongue.x1, diffusion.y0, diffusion.x0, diffusion.y1)
    else:
        tongue = Box(edge - r.TONGUE, diffusion.y0, edge, diffusion.y1)
        filler = Box(diffusion.x1, diffusion.y0, tongue.x0, diffusion.y1)
    if filler.x0 > filler.x1:
        raise LayoutError(f"{cell.name} overlaps the guard ring")
    paint.append(("mvpsubdiff" if thick else "psubdiff", tongue))
    if filler.x0 < filler.x1:
        paint.append(("mvndiff" if thick else "ndiff", filler))

    ring = edge - r.RING_LOCAL_INSET if left else edge + r.RING_LOCAL_INSET
    local, outer, inner, pad = (box.moved(cell.x, cell.y) for box in (local[0], outer, inner, shape.pads[0]))
    if left:
        paint += [("locali", Box(ring, local.y0, local.x0, local.y1)),
                  ("metal1", Box(ring, outer.y0, outer.x0, outer.y1)),
                  ("metal1", Box(ring, pad.y0, pad.x0, pad.y1)),
                  ("metal1", Box(pad.x1, pad.y0, inner.x1, pad.y1))]
    else:
        paint += [("locali", Box(local.x1, local.y0, ring, local.y1)),
                  ("metal1", Box(outer.x1, outer.y0, ring, outer.y1)),
                  ("metal1", Box(pad.x1, pad.y0, ring, pad.y1)),
                  ("metal1", Box(inner.x0, pad.y0, pad.x0, pad.y1))]
    if pad.cy > inner.cy:
        paint.append(("metal1", Box(inner.x0, inner.y1, inner.x1, pad.y1)))
    else:
        paint.append(("metal1", Box(inner.x0, pad.y0, inner.x1, inner.y0)))
    return tongue


def finger_diffusion(shape, index):
    """A finger's channel with the source and drain on either side of it."""
    channels, diffusion = shape.channels, shape.diffusion
    x0 = channels[index - 1].x1 if index else diffusion.x0
    x1 = channels[index + 1].x0 if index + 1 < len(channels) else diffusion.x1
    return Box(x0, diffusion.y0, x1, diffusion.y1)


def guard_reach(taps, diffusions, limit=r.GUARD_REACH):
    """Largest distance from the input fingers' diffusion to the guard ring's tap, on each side of the pair.

    A finger counts towards a side when no other finger reaches further that way, and its distance is taken to
    the nearest tap beyond it that overlaps it across. Fails on no fingers, on a side where a finger sees no tap
    and on a distance over `limit`."""
    if not diffusions:
        raise LayoutError("no input finger to measure against the guard ring")
    boxes = [(b.x0, b.y0, b.x1, b.y1) for b in diffusions]
    rings = [(b.x0, b.y0, b.x1, b.y1) for b in taps]

    def across(a, b, axis):
        return min(a[axis + 2], b[axis + 2]) > max(a[axis], b[axis])

    reach = {}
    for side, axis, sign in (("left", 0, -1), ("bottom", 1, -1), ("right", 0, 1), ("top", 1, 1)):
        near, far = (axis + 2, axis) if sign > 0 else (axis, axis + 2)
        gaps = []
        for box in boxes:
            if any(sign * (other[near] - box[near]) > 0 and across(box, other, 1 - axis) for other in boxes):
                continue
            beyond = [sign * (tap[far] - box[near]) for tap in rings
                      if sign * (tap[far] - box[near]) >= 0 and across(box, tap, 1 - axis)]
            if not beyond:
                raise LayoutError(f"the input finger at {r.text(box[0])} {r.text(box[1])} has no guard ring "
                                  f"on its {side}")
            gaps.append(min(beyond))
        reach[side] = max(gaps)
    side = max(reach, key=reach.get)
    if reach[side] > limit:
        raise LayoutError(f"an input finger is {r.text(reach[side])} from the {side} side of the guard ring, "
                          f"more than {r.text(limit)}")
    return reach



def transistor_cells(transistor, shapes):
    if transistor.thick:
        raise LayoutError(f"{transistor.name}: only the input pair may be a thick-oxide device")
    drawn = finger_cells(transistor)
    cells = []
    for index, variant in enumerate(drawn):
        suffix = f"_{index + 1}" if len(drawn) > 1 else ""
        strips = [transistor.source if place % 2 == 0 else transistor.drain for place in range(variant.nf + 1)]
        cells.append(Cell((transistor.name + suffix).replace(".", "_"), shapes[variant], strips,
                          [transistor.gate] * variant.nf, [transistor.name] * variant.nf))
    return cells


def symmetric(shape):
    """True where a drawn transistor is its own mirror image, so that its twin needs no flip."""
    def same(boxes):
        return (sorted((shape.width - b.x1, b.y0, shape.width - b.x0, b.y1) for b in boxes)
                == sorted((b.x0, b.y0, b.x1, b.y1) for b in boxes))
    return all(same(boxes) for boxes in (shape.strips, shape.pads, shape.metal, shape.channels, shape.local,
                                         (shape.diffusion,)))


def reflect(cell, image, mirror):
    """Give `image` the strips and gates of `cell` seen in the mirror, with the other side's nets."""
    image.strips = [mirror.net(net) for net in reversed(cell.strips)]
    image.gates = [mirror.net(net) for net in reversed(cell.gates)]
    image.flipped = True
    return image


def logic_groups(circuit, mirror, shapes, skip, supplies):
    """Twin cells for either side of the centre line, centred cells and plain cells, by channel.

    A transistor that is its own twin is split across the line when it has an even number of cells and
    carries a net of the pair's side, as the tail does. One drawn as a single cell between a net and its mirror
    image, as an equalizer is, sits on the line. The others are plain."""
    drawn = {t: transistor_cells(t, shapes) for t in circuit.transistors if t not in skip}
    paired = [t for t, other in mirror.twins.items() if other is not t]
    sided = {net for t in paired for net in (t.drain, t.source)} - set(supplies)
    twins, centred, plain = {"n": [], "p": []}, {"n": [], "p": []}, {"n": [], "p": []}
    for transistor, cells in drawn.items():
        other = mirror.twins.get(transistor)
        whole = all(symmetric(cell.shape) for cell in cells)
        if other is not None and other is not transistor and whole:
            if transistor in mirror.left:
                twins[transistor.channel] += [(cell, reflect(cell, image, mirror))
                                              for cell, image in zip(cells, drawn[other])]
        elif other is transistor and whole and len(cells) % 2 == 0 and {transistor.drain, transistor.source} & sided:
            half = len(cells) // 2
            twins[transistor.channel] += [(cell, reflect(cell, image, mirror))
                                          for cell, image in zip(cells[:half], reversed(cells[half:]))]
        elif (other is transistor and whole and len(cells) == 1 and len(cells[0].strips) == 2
              and transistor.drain != transistor.source and mirror.net(transistor.drain) == transistor.source):
            cell = cells[0]
            # One finger's source and drain are alike, so the net of the left side can take the left strip
            if mirror.sides.get(cell.strips[0]) == "right":
                cell.strips.reverse()
            centred[transistor.channel].append(cell)
        else:
            plain[transistor.channel] += cells
    return twins, centred, plain


def split(cells, count, column):
    """Cut a list of cells into `count` rows of about equal width, keeping their order."""
    widths = [place_row([cell], -TOP, column) for cell in cells]
    total, rows, used = sum(widths), [[] for _ in range(count)], 0
    for cell, width in zip(cells, widths):
        rows[min(count - 1, int(count * (used + width / 2) / total))].append(cell)
        used += width
    return rows


def density(cells, column, extra, centre=()):
    """Most nets that cross one x, and their summed spans, for a row in this order.

    Nets in `centre` also reach just past the row's right end, where the centre line will be."""
    right = place_row(cells, -TOP, column)
    pins = extra + [pin for cell in cells for pin in cell_pins(cell, 0)]
    pins += [Pin(net, right + r.COLUMN_GAP) for net in sorted({pin.net for pin in pins} & set(centre))]
    reach = {}
    for pin in pins:
        low, high = reach.get(pin.net, (pin.x, pin.x))
        reach[pin.net] = (min(low, pin.x), max(high, pin.x))
    edges = sorted([(low, 1) for low, _ in reach.values()] + [(high, -1) for _, high in reach.values()],
                   key=lambda edge: (edge[0], -edge[1]))
    most = crossing = 0
    for _, step in edges:
        crossing += step
        most = max(most, crossing)
    return most, sum(high - low for low, high in reach.values())


def order(cells, column, extra, centre=()):
    """Move cells one at a time while that lowers the row's track density or its wire length."""
    best = density(cells, column, extra, centre)
    improved = True
    while improved:
        improved = False
        for index in range(len(cells)):
            for place in range(len(cells)):
                if place == index:
                    continue
                trial = cells[:index] + cells[index + 1:]
                trial.insert(place, cells[index])
                cost = density(trial, column, extra, centre)
                if cost < best:
                    cells, best, improved = trial, cost, True
    return cells


def fill(cells, target, column):
    """Cut a list of cells into rows in their order, each row as full as `target` allows."""
    rows = [[]]
    for cell in cells:
        if rows[-1] and place_row(rows[-1] + [cell], -TOP, column) > target:
            rows.append([])
        rows[-1].append(cell)
    return rows


def nearness(circuit, plus, minus, supplies):
    """Steps from the input pair to each transistor, through the nets that they share.

    A net that only drives gates, as the clock does, is driven from outside and counts as no link."""
    supplies = set(supplies) | gate_only(circuit)
    reach = {net: 0 for net in (plus.drain, minus.drain, plus.source)}
    steps = {}
    changed = True
    while changed:
        changed = False
        for transistor in circuit.transistors:
            nets = [net for net in (transistor.drain, transistor.gate, transistor.source) if net not in supplies]
            known = [reach[net] for net in nets if net in reach]
            if not known or steps.get(transistor.name, TOP) <= min(known) + 1:
                continue
            steps[transistor.name] = min(known) + 1
            for net in nets:
                if reach.get(net, TOP) > steps[transistor.name]:
                    reach[net] = steps[transistor.name]
            changed = True
    return {transistor.name: steps.get(transistor.name, TOP) for transistor in circuit.transistors}


def rows_needed(cells, target, column):
    count = 1
    while any(place_row(row, -TOP, column) > target for row in split(cells, count, column) if row):
        count += 1
    return count


def inner_half(band):
    """How far a left half reaches towards the centre line, with half of each spacing to its mirror image."""
    last = band.cells[-1]
    column = max(pin.x for cell in band.cells for pin in cell_pins(cell, 0))
    return max(last.x + last.shape.width + (r.DIFFUSION_SPACE + 1) // 2,
               metal_edge(last) + (r.METAL1_SPACE + 1) // 2,
               column + r.TRACK_END + (r.METAL3_SPACE + 1) // 2,
               column + (r.COLUMN_GAP + 1) // 2)


def signals(cell, quiet):
    return set(cell.strips + cell.gates) - quiet


def by_probes(cells):
    return sorted(cells, key=lambda cell: not set(cell.strips) & set(PROBES))


def place_centred(rows, centred, plain, quiet):
    """Put each centred cell in a free mirrored row of its channel, the row whose cells share most signals with it
    and then the lowest. The latch nodes' cell chooses first.

    A centred cell that finds no free row is drawn in the plain rows."""
    for channel in "np":
        for cell in by_probes(centred[channel]):
            free = [band for band in rows if band.mirrored and band.kind == channel and not band.middle]
            if not free:
                plain[channel].append(cell)
                continue
            band = max(free, key=lambda band: (sum(len(signals(cell, quiet) & signals(other, quiet))
                                                   for other in band.cells), -rows.index(band)))
            band.middle.append(cell)


def centre_cell(band, cell):
    """Place a centred cell just right of a left half placed from x = 0 and return where the centre line falls.

    The cell then moves right onto that line, and its gate via, if it has one, stays next to it."""
    column = max(pin.x for left in band.cells for pin in cell_pins(left, 0))
    place_row([cell], -TOP, column, band.cells[-1])
    shape = cell.shape
    centre = max(inner_half(band), cell.x + shape.width // 2)
    cell.x = centre - shape.width // 2
    if cell.via is not None:
        cell.via = min(cell.x + shape.strips[0].cx - r.COLUMN_GAP,
                       cell.x + min(box.x0 for box in shape.metal) - r.VIA1 // 2 - r.METAL1_SPACE)
    return centre


def gate_only(circuit):
    """Nets that reach no source or drain, the inputs and the clock."""
    channels = {net for t in circuit.transistors for net in (t.drain, t.source)}
    return {t.gate for t in circuit.transistors if t.gate not in channels}


def weights(circuit):
    """What a unit of wire on each net costs: the latch nodes most, then the clock, then the pair's drains and
    common source. The supplies cost nothing and every other net one."""
    plus, minus = input_pair(circuit)
    found = {net: 0 for net in supplies(circuit) if net}
    found.update({net: 2 for net in (plus.drain, minus.drain, plus.source)})
    found.update({net: 4 for net in gate_only(circuit) - {plus.gate, minus.gate}})
    found.update({net: 8 for net in PROBES})
    return found


def wiring(layout, weight):
    """Weighted length of the tracks and risers."""
    return sum(weight.get(net, 1) * max(box.x1 - box.x0, box.y1 - box.y0)
               for net, layer, box in layout.routing if layer in ("metal3", "metal4"))


def build(circuit, shapes):
    """Draw the logic rows at a few widths from the pair's width up and keep the layout with the least weighted
    wire, the smaller one of equal wire."""
    weight = weights(circuit)
    layouts = [draw(circuit, shapes, step * r.ROW_STEP) for step in range(r.ROW_STEPS)]
    return min(layouts, key=lambda layout: (wiring(layout, weight), layout.width * layout.height, layout.width))


def draw(circuit, shapes, extra):
    ground, supply = supplies(circuit)
    plus, minus = input_pair(circuit)
    mirror = symmetry.find(circuit, plus, minus, {net for net in (ground, supply) if net})

    # Input pair inside its ring, with the end dummies butted against the ring's tap
    pair = []
    for number, cells in enumerate(pair_rows(plus, minus, ground, shapes)):
        pair.append(Band(f"pair{number}", "pair", cells, right=place_pair_row(cells, r.RING), upside=cells[0].upside))
    inner_right = max(band.right for band in pair)
    # The centre line must fall on the grid, so an odd ring takes one more step on its right
    inner_right += (inner_right + r.RING) % 2
    for band in pair:
        band.cells[-1].x += inner_right - band.right
        band.right = inner_right
    ring_right = inner_right + r.RING

    # Logic rows, twins as left halves
    tap_column = r.TAP_METAL_INSET + r.VIA1_METAL + r.VIA1 // 2
    target = max(ring_right, r.um(12)) + extra
    twins, centred, plain = logic_groups(circuit, mirror, shapes, (plus, minus), (ground, supply))
    weight = weights(circuit)
    quiet = {ground, supply} | gate_only(circuit)
    near = nearness(circuit, plus, minus, (ground, supply))
    for channel in "np":
        twins[channel].sort(key=lambda twin: near[twin[0].owners[0]])
    images = {cell.name: image for channel in "np" for cell, image in twins[channel]}
    # Nets drawn towards the centre line
    left_nets = {net for channel in "np" for cell, _ in twins[channel] for net in cell.strips + cell.gates}
    shared = {net for net, image in mirror.nets.items() if net == image} - {ground, supply}
    shared |= {net for net in left_nets if mirror.net(net) != net and mirror.net(net) in left_nets}
    rows = []
    for mirrored, groups, width in ((True, twins, target // 2), (False, plain, target - r.RING)):
        found = []
        for channel in "np":
            cells = [cell for cell, _ in groups[channel]] if mirrored else groups[channel]
            if not cells:
                continue
            tap_pin = Pin(ground if channel == "n" else supply, tap_column)
            if mirrored:
                # The latch and whatever its nodes drive take the rows next to the pair
                latch = [cell for cell in cells if near[cell.owners[0]] <= LATCH_STEPS]
                parts = [fill(part, width, tap_column) if part else []
                         for part in (latch, [cell for cell in cells if cell not in latch])]
            else:
                parts = [[], split(cells, rows_needed(cells, width, tap_column), tap_column)]
            for later, cut in enumerate(parts):
                for index, row in enumerate(cut):
                    found.append((later, index / len(cut), channel,
                                  order(row, tap_column, [tap_pin], shared if mirrored else ())))
        # Rows begin with the channel that the rows below end with, so that the two share a well
        for later in (0, 1):
            first = rows[-1].kind if rows else "n"
            for *_, channel, row in sorted((item for item in found if item[0] == later),
                                           key=lambda item: (item[1], item[2] != first)):
                rows.append(Band(f"{channel}{len(rows)}", channel, row,
                                 images=[images[cell.name] for cell in row] if mirrored else []))
        if mirrored:
            place_centred(rows, centred, plain, quiet)
    # Tracks along the top of a row keep the gates' stubs short, and the lowest row's tracks stay next to the pair
    for band in rows:
        band.offset = r.TAP_HEIGHT + r.TAP_TO_DEVICE
        band.upside = band is not rows[0]
        band.right = place_row(band.cells, -TOP, tap_column)

    # Crossing bands between shields
    bands = pair + rows
    held = [{net for cell in band.cells for net in cell.strips + cell.gates} for band in bands]
    crossing = []
    for one, other in mirror.pairs():
        holding = [position for position, band in enumerate(bands)
                   if band.mirrored and one in held[position] and other in held[position]]
        # A net held on the left in one row and on the right in another crosses just above the lower row
        ones = [position for position, band in enumerate(bands) if band.mirrored and one in held[position]]
        others = [position for position, band in enumerate(bands) if band.mirrored and other in held[position]]
        if holding:
            crossing.append((min(holding), one, other))
        elif ones and others:
            crossing.append((min(ones + others), one, other))
    for lowest, one, other in sorted(crossing, reverse=True):
        if bands[lowest + 1].kind != "cross":
            bands.insert(lowest + 1, Band("cross", "cross", [], shield=ground))
        bands[lowest + 1].crossings.insert(0, (one, other))
    crossing = {net for _, one, other in crossing for net in (one, other)}

    halves = {band.name: inner_half(band) for band in rows if band.mirrored}
    for band in rows:
        for cell in band.middle:
            halves[band.name] = max(halves[band.name], centre_cell(band, cell))
    base = {cell.name: (cell.x, cell.via) for band in bands for cell in band.cells + band.middle}
    width = max([ring_right] + [2 * half for half in halves.values()]
                + [band.right + r.RING for band in rows if not band.mirrored])
    width += width % 2
    # Widen until the risers fit
    while True:
        shift = place(bands, width, base, halves, ring_right, mirror, crossing, (ground, supply), tap_column)
        units, where = riser_units(bands, mirror, circuit.ports, (ground, supply))
        if assign_columns(units, bands, width, weight):
            break
        width += 2 * r.RISER_PITCH
    for port in circuit.ports:
        if port not in where:
            raise LayoutError(f"port {port} reaches no transistor")
    risers = [riser for unit in units for riser in unit.risers]
    for position, band in enumerate(bands):
        band.columns = {}
        for riser in risers:
            if riser.low <= position <= riser.high:
                for wire in band.wires:
                    if riser.attaches(wire):
                        band.columns.setdefault(wire, []).append(riser.column)
    pack_pair(pair[-1], pair[0], mirror)
    for band in bands[len(pair):]:
        if band.kind == "cross":
            pack_crossing(band)
        elif band.mirrored:
            pack_mirrored(band, mirror)
        else:
            pack_tracks(band, band.columns, width)

    # The upper row of the pair sits at the top of its band, close to the ring, when its tracks need more height
    upper = pair[-1]
    lift = max(0, upper.count * r.TRACK_PITCH - r.METAL3_SPACE - max(cell.shape.height for cell in upper.cells))
    upper.offset += lift
    for pin in upper.pins:
        if pin.y is not None:
            pin.y += lift

    # Heights, bottom up
    y = r.RING + r.RING_CLEARANCE
    ring_top = below = None
    for position, band in enumerate(bands):
        if band.kind == "pair":
            if position and plus.thick:
                top = below.y0 + below.offset + max(cell.shape.diffusion.y1 for cell in below.cells)
                y = max(y, top + r.PAIR_ROW_GAP - band.offset - min(cell.shape.diffusion.y0 for cell in band.cells))
        else:
            if ring_top is None:
                ring_top = bands[position - 1].top + r.RING_CLEARANCE + r.RING
                y = ring_top + r.BAND_GAP
            if band.kind == "cross":
                pass
            elif below.kind == "pair":
                y = max(y, ring_top + (r.THICK_OXIDE_GAP if band.kind == "n"
                                       else r.WELL_OVER_TAP + r.THICK_OXIDE_TO_WELL))
            elif band.kind == "p" and below.kind != "p":
                y = max(y, below.top + r.WELL_OVER_TAP + r.WELL_TO_DIFFUSION)
            elif band.kind == "n" and below.kind == "p":
                y = max(y, below.top + max(r.BAND_GAP, r.WELL_OVER_DEVICE + r.WELL_TO_TAP))
        band.y0 = y
        cell_top = max((y + band.offset + cell.shape.height for cell in band.cells + band.middle), default=y)
        band.top = max(cell_top, y + band.count * r.TRACK_PITCH - r.METAL3_SPACE)
        y = band.top + r.BAND_GAP
        if band.kind != "cross":
            below = band
    height = y - r.BAND_GAP

    # Cells, gate bars, stubs and tracks
    paint, labels, placed, fingers, routing = [], [], [], [], []
    for band in bands:
        base_y = band.y0 + band.offset
        for cell in band.cells + band.images + band.middle:
            cell.y = base_y
            placed.append(cell)
            pads = cell.shape.pads
            for index, (owner, pad) in enumerate(zip(cell.owners, pads)):
                fingers.append(Finger(owner, cell.x + pad.cx, base_y + cell.shape.height // 2, cell.shape.variant.w,
                                      finger_diffusion(cell.shape, index).moved(cell.x, base_y)))
            if not cell.direct and not cell.butted:
                if cell.flipped:
                    x0, x1 = cell.x + pads[0].x0, cell.via + r.VIA1 // 2 + r.VIA1_METAL
                else:
                    x0, x1 = cell.via - r.VIA1 // 2 - r.VIA1_METAL, cell.x + pads[-1].x1
                if cell in band.middle:
                    x1 = width - x0
                paint.append(("metal1", Box(x0, base_y + pads[0].y0, x1, base_y + pads[0].y1)))
        route_band(band, paint, routing)

    # Risers, port labels and probe labels
    pair_ys = [band.track_y(wire) for band in pair for wire in band.tracks]
    probes = {}
    for unit in units:
        ends = []
        for riser in unit.risers:
            ys = [band.track_y(wire) for position, band in enumerate(bands) if riser.low <= position <= riser.high
                  for wire in band.tracks if riser.attaches(wire)]
            ends.append((0 if riser.low == -TOP else min(ys) - r.TRACK // 2,
                         height if riser.high == TOP else max(ys) + r.TRACK // 2, ys))
        # A riser and its image run over the same height, so that neither crosses more tracks
        low, high = min(end[0] for end in ends), max(end[1] for end in ends)
        if unit.low <= 0:
            low, high = min(low, min(pair_ys) - r.TRACK // 2), max(high, max(pair_ys) + r.TRACK // 2)
        for riser, (_, _, ys) in zip(unit.risers, ends):
            column = riser.column
            routing.append((riser.net, "metal4", Box(column - r.RISER // 2, low, column + r.RISER // 2, high)))
            routing += [(riser.net, "via3", square(column, track, r.VIA3)) for track in ys]
            if riser.label:
                end = low if riser.low == -TOP else high - r.RISER
                labels.append((riser.net, Box(column - r.RISER // 2, end, column + r.RISER // 2, end + r.RISER)))
            own = riser.side in ("", mirror.sides.get(riser.net, "left"))
            if riser.net in PROBES and own and riser.net not in probes:
                end = high - r.RISER
                probes[riser.net] = Box(column - r.RISER // 2, end, column + r.RISER // 2, end + r.RISER)
    paint += [(layer, box) for _, layer, box in routing if layer in ("metal4", "via3")]
    for net in PROBES:
        if net not in probes:
            raise LayoutError(f"net {net} has no riser to carry its probe label")

    # Guard ring, taps and the n-well
    taps = guard_ring(Box(shift, 0, shift + ring_right, ring_top), paint, plus.thick)
    for band in pair:
        taps.append(tie_to_ring(band.cells[0], shift + r.RING, plus.thick, paint))
        taps.append(tie_to_ring(band.cells[-1], shift + inner_right, plus.thick, paint))
    reach = guard_reach(taps, [finger.diffusion for finger in fingers if finger.owner in (plus.name, minus.name)])
    for band in bands:
        if band.kind in ("n", "p"):
            tap(band, width, paint)
    # One n-well over each run of p rows
    for position, band in enumerate(bands):
        if band.kind != "p":
            continue
        below = bands[position - 1].kind == "p"
        above = position + 1 < len(bands) and bands[position + 1].kind == "p"
        paint.append(("nwell", Box(-r.WELL_OVER_TAP, band.y0 - (r.BAND_GAP if below else r.WELL_OVER_TAP),
                                   width + r.WELL_OVER_TAP, band.top + (0 if above else r.WELL_OVER_DEVICE))))
    labels.sort(key=lambda item: circuit.ports.index(item[0]))
    return Layout(circuit.name, circuit.ports, placed, paint, labels, max([width] + [box.x1 for _, box in paint]),
                  height, fingers, bands, taps, reach, width // 2, routing, mirror.pairs(),
                  [(net, probes[net]) for net in PROBES])


def place(bands, width, base, halves, ring_right, mirror, crossing, supplies, tap_column):
    """Set every cell's x for a layout `width` wide, mirror the left halves and collect each band's pins.

    Returns how far the pair and its ring move right to sit on the centre line."""
    ground, supply = supplies
    centre = width // 2
    shift = (width - ring_right) // 2
    for band in bands:
        if band.kind == "pair":
            delta = shift
        elif band.mirrored:
            delta = centre - halves[band.name]
        else:
            delta = (width - r.RING - band.right) // 2
        for cell in band.cells + band.middle:
            x, via = base[cell.name]
            cell.x, cell.via = x + delta, None if via is None else via + delta
        if band.kind == "pair":
            ring_column = shift + r.RING // 2
            band.pins = [pin for cell in band.cells for pin in cell_pins(cell, band.offset)]
            band.pins += [Pin(ground, ring_column, part="left"), Pin(ground, width - ring_column, part="right")]
            continue
        if band.kind == "cross":
            continue
        tap_net = ground if band.kind == "n" else supply
        pins = [pin for cell in band.cells for pin in cell_pins(cell, band.offset)]
        if band.mirrored:
            for cell, image in zip(band.cells, band.images):
                image.x = width - cell.x - cell.shape.width
                image.via = None if cell.via is None else width - cell.via
            pins += [Pin(mirror.net(pin.net), width - pin.x, pin.y, pin.along) for pin in pins]
            for cell in band.middle:
                pins += cell_pins(cell, band.offset)
                # A centred cell's gate takes a via on either side, so that its net stays its own mirror image
                if cell.via is not None:
                    pins.append(Pin(cell.gates[0], width - cell.via, band.offset + cell.shape.pads[0].cy))
            for pin in pins:
                if pin.net in crossing:
                    pin.part = "left" if pin.x < centre else "right"
        band.pins = [Pin(tap_net, tap_column, r.TAP_HEIGHT // 2), Pin(tap_net, width - tap_column, r.TAP_HEIGHT // 2)]
        band.pins += pins
    return shift


def riser_units(bands, mirror, ports, supplies):
    """Risers of every net that spans bands or is a port, grouped with their mirror images.

    A net and its image take mirrored columns, a crossing net takes one riser for each leg, and a net that is its
    own image takes the centre column or a mirrored pair."""
    where = {}
    for position, band in enumerate(bands):
        for wire in band.wires:
            where.setdefault(wire_net(wire), set()).add(position)
    legs = {wire_net(wire) for band in bands for wire in band.wires if wire_part(wire) in SIDES}
    crossing = {net for band in bands for pair in band.crossings for net in pair}
    last_pair = max(position for position, band in enumerate(bands) if band.kind == "pair")
    # Nets fed from the plain rows
    driven, gated, plain = set(), set(), set()
    for band in bands:
        for cell in band.cells + band.images + band.middle:
            if band.mirrored:
                gated.update(cell.gates)
            if band.mirrored or band.kind == "pair":
                driven.update(cell.strips)
            elif band.kind in ("n", "p"):
                plain.update(cell.strips)
    fed = (gated & plain) - driven - set(supplies)
    units, done = [], set()
    for net in sorted(where):
        other = mirror.net(net)
        if net in done:
            continue
        done |= {net, other}
        if not any(len(where.get(name, ())) > 1 or name in ports or name in legs for name in (net, other)):
            continue
        if other != net:
            one, two = (net, other) if mirror.sides.get(net, "left") == "left" else (other, net)
            units.append(Unit("pair", [Riser(one, "left"), Riser(two, "right")]))
            if net in crossing:
                units.append(Unit("pair", [Riser(two, "left"), Riser(one, "right")]))
        elif net in legs:
            units.append(Unit("self", [Riser(net, "left"), Riser(net, "right")], quiet=net in supplies))
        else:
            units.append(Unit("self", [Riser(net)], fed=net in fed, quiet=net in supplies))

    for unit in units:
        for riser in unit.risers:
            found = [position for position, band in enumerate(bands) if any(map(riser.attaches, band.wires))]
            riser.low, riser.high = min(found), max(found)
            names = {riser.net, mirror.net(riser.net)}
            own = unit.kind != "pair" or mirror.sides.get(riser.net) == riser.side
            if names & set(ports) and own:
                if all(bands[position].kind == "pair" for position in where[riser.net]):
                    riser.low = -TOP
                else:
                    riser.high = TOP
                riser.label = riser.net in ports and (unit.kind == "pair" or riser.side != "right")
        unit.low = min(riser.low for riser in unit.risers)
        unit.high = max(riser.high for riser in unit.risers)
        # A riser through the pair runs its whole height, so that the half turn maps it onto its image
        if unit.low <= last_pair:
            unit.low, unit.high = min(unit.low, 0), max(unit.high, last_pair)
        for riser in unit.risers:
            riser.low, riser.high = unit.low, unit.high
    return units, where


def assign_columns(units, bands, width, weight):
    """Give each unit metal4 columns where its tracks grow least; units in separate bands may share a column.

    Columns lie at whole riser pitches from the centre line. Returns False when some unit finds no room."""
    centre = width // 2
    limit = (centre - r.RISER // 2) // r.RISER_PITCH
    reach = {}
    for position, band in enumerate(bands):
        for pin in band.pins:
            low, high = reach.get((pin.wire, position), (pin.x, pin.x))
            reach[pin.wire, position] = (min(low, pin.x), max(high, pin.x))
    taken = {}

    def column(slot):
        return centre + slot * r.RISER_PITCH

    def free(slot, unit):
        return all(high < unit.low or low > unit.high for low, high in taken.get(slot, []))

    def growth(riser, x):
        return sum(max(0, low - x) + max(0, x - high) for (wire, position), (low, high) in reach.items()
                   if riser.low <= position <= riser.high and riser.attaches(wire))

    def crowding(slot, unit):
        """Bands over which the columns either side of `slot` already carry a riser."""
        low, high = max(unit.low, 0), min(unit.high, len(bands) - 1)
        return sum(max(0, min(high, other_high) - max(low, other_low) + 1)
                   for side in (slot - 1, slot + 1) for other_low, other_high in taken.get(side, []))

    def middle(riser):
        xs = sorted(pin.x for position, band in enumerate(bands) if riser.low <= position <= riser.high
                    for pin in band.pins if riser.attaches(pin.wire))
        return xs[len(xs) // 2] if xs else centre

    # The fed clock takes the centre line first, then the costly nets and short nets take the columns nearest their
    # pins, and the supplies, whose tracks run the full width, take what is left
    for unit in sorted(units, key=lambda u: (not u.fed, u.quiet, -weight.get(u.risers[0].net, 1), u.high - u.low,
                                             u.risers[0].net, u.risers[0].side)):
        options = []
        if len(unit.risers) == 1:
            single = unit.risers[0]
            if free(0, unit):
                options.append(((growth(single, centre) + CROWDING * crowding(0, unit), 1, 0), [(single, 0)]))
            if unit.fed and options:
                unit.risers = [single]
                single.column = centre
                taken.setdefault(0, []).append((unit.low, unit.high))
                continue
            one, two = (Riser(single.net, side, None, single.low, single.high, single.label and side == "left")
                        for side in SIDES)
        else:
            one, two = unit.risers
        for s in range(-limit, 0):
            if free(s, unit) and free(-s, unit):
                cost = growth(one, column(s)) + growth(two, column(-s)) + CROWDING * crowding(s, unit)
                options.append(((cost, 2, abs(column(s) - middle(one))), [(one, s), (two, -s)]))
        if not options:
            return False
        _, chosen = min(options, key=lambda option: option[0])
        unit.risers = [riser for riser, _ in chosen]
        for riser, slot in chosen:
            riser.column = column(slot)
            taken.setdefault(slot, []).append((unit.low, unit.high))
    return True


def square(x, y, size):
    return Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def image_wire(wire, mirror):
    part = wire_part(wire)
    part = {"left": "right", "right": "left"}.get(part, part)
    net = mirror.net(wire_net(wire))
    return f"{net}:{part}" if part else net


def gather(band, columns):
    """Every wire's stub and riser columns in one band, each with how far the track must run past it."""
    found = {}
    for pin in band.pins:
        found.setdefault(pin.wire, []).append((pin.x, r.STUB_END))
    for wire, xs in columns.items():
        found.setdefault(wire, []).extend((x, r.TRACK_END) for x in xs)
    return found


def wire_interval(ends, toward=0):
    """A track's extent over its columns, lengthened to the metal3 area rule away from the centre line."""
    low, high = min(x - end for x, end in ends), max(x + end for x, end in ends)
    short = int(r.METAL3_AREA / (r.TRACK * r.STEP) / r.STEP) + 1 - (high - low)
    if short > 0:
        if toward < 0:
            low -= short
        elif toward > 0:
            high += short
        else:
            low, high = low - (short + 1) // 2, high + (short + 1) // 2
    return low, high


def apart(one, other):
    return one[1] + r.METAL3_SPACE <= other[0] or other[1] + r.METAL3_SPACE <= one[0]


def pack_tracks(band, columns, width=None):
    """Left-edge packing: nets whose spans stay apart share a track.

    Given the layout's `width`, each span is widened to its mirror image, so that a track crosses a riser and its
    image alike."""
    intervals = []
    for wire, xs in gather(band, columns).items():
        low, high = wire_interval(xs)
        if width is not None:
            low, high = min(low, width - high), max(high, width - low)
        intervals.append((low, high, wire))
    ends = []
    for low, high, wire in sorted(intervals):
        for row, end in enumerate(ends):
            if end + r.METAL3_SPACE <= low:
                ends[row] = high
                break
        else:
            row = len(ends)
            ends.append(high)
        band.tracks[wire] = row
        band.spans[wire] = (low, high)
    band.count = len(ends)


def pack_mirrored(band, mirror):
    """Left-edge packing in which a wire and its mirror image share a track."""
    intervals = {}
    for wire, xs in gather(band, band.columns).items():
        part = wire_part(wire)
        side = part if part in SIDES else mirror.sides.get(wire_net(wire))
        intervals[wire] = wire_interval(xs, {"left": -1, "right": 1}.get(side, 0))
    rows = []
    for wire in sorted(intervals, key=lambda w: (intervals[w], w)):
        if wire in band.tracks:
            continue
        image = image_wire(wire, mirror)
        if image not in intervals:
            raise LayoutError(f"{band.name}: {wire} has no mirror image {image}")
        spans = sorted({intervals[wire], intervals[image]})
        if len(spans) == 2 and not apart(*spans):
            raise LayoutError(f"{band.name}: {wire} and its image {image} meet at the centre line")
        for row, taken in enumerate(rows):
            if all(apart(span, other) for span in spans for other in taken):
                break
        else:
            row = len(rows)
            rows.append([])
        rows[row] += spans
        for one in (wire, image):
            band.tracks[one] = row
            band.spans[one] = intervals[one]
    band.count = len(rows)


def pack_pair(upper, lower, mirror):
    """Pack the pair's lower row and give the upper row the same tracks turned through a half turn.

    The rows are ABBA over BAAB, so a half turn about the array's centre maps each side onto the other, and a
    wire of the upper row takes the track that its image has in the lower row."""
    pack_tracks(lower, lower.columns)
    rows = {}
    for wire, xs in gather(upper, upper.columns).items():
        image = image_wire(wire, mirror)
        if image not in lower.tracks:
            raise LayoutError(f"{upper.name}: {wire} has no image {image} in {lower.name}")
        upper.tracks[wire] = lower.tracks[image]
        upper.spans[wire] = wire_interval(xs)
        rows.setdefault(upper.tracks[wire], []).append(upper.spans[wire])
    if any(not apart(one, other) for spans in rows.values() for index, one in enumerate(spans)
           for other in spans[index + 1:]):
        raise LayoutError(f"{upper.name} cannot take the tracks of {lower.name} turned through a half turn")
    upper.count = lower.count


def pack_crossing(band):
    """Each crossing net and its image on adjacent tracks, with a shield track below and above each pair."""
    order = []
    for index, pair in enumerate(band.crossings):
        order += [f"{band.shield}:shield{index}", *pair]
    order.append(f"{band.shield}:shield{len(band.crossings)}")
    reach = [x for pair in band.crossings for wire in pair for x in band.columns.get(wire, [])]
    for row, wire in enumerate(order):
        xs = band.columns.get(wire)
        if not xs:
            raise LayoutError(f"{band.name}: no riser reaches {wire}")
        band.tracks[wire] = row
        xs = xs + reach if wire_part(wire).startswith("shield") else xs
        band.spans[wire] = wire_interval([(x, r.TRACK_END) for x in xs])
    band.count = len(order)


def route_band(band, paint, routing=None):
    drawn = []
    for wire, (low, high) in band.spans.items():
        y = band.track_y(wire)
        drawn.append((wire_net(wire), "metal3", Box(low, y - r.TRACK // 2, high, y + r.TRACK // 2)))
    for pin in band.pins:
        track = band.track_y(pin.wire)
        via = track if pin.y is None else band.y0 + pin.y
        low = min(via - r.VIA1 // 2 - r.VIA1_METAL, track - r.VIA2 // 2 - r.VIA2_METAL2)
        high = max(via + r.VIA1 // 2 + r.VIA1_METAL, track + r.VIA2 // 2 + r.VIA2_METAL2)
        drawn.append((pin.net, "metal2", Box(pin.x - r.STUB // 2, low, pin.x + r.STUB // 2, high)))
        # Metal1 must pass the whole via on two opposite sides
        half, long = r.VIA1 // 2, r.VIA1 // 2 + r.VIA1_METAL
        if pin.along == "y":
            drawn.append((pin.net, "metal1", Box(pin.x - half, via - long, pin.x + half, via + long)))
        else:
            drawn.append((pin.net, "metal1", Box(pin.x - long, via - half, pin.x + long, via + half)))
        drawn.append((pin.net, "via1", square(pin.x, via, r.VIA1)))
        drawn.append((pin.net, "via2", square(pin.x, track, r.VIA2)))
    paint += [(layer, box) for _, layer, box in drawn]
    if routing is not None:
        routing += drawn


def ring_sides(outer, width, inset=0):
    """Four rectangles of a closed ring, `inset` in from both of its edges."""
    inner = Box(outer.x0 + width, outer.y0 + width, outer.x1 - width, outer.y1 - width)
    return [Box(outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, inner.y0 - inset),
            Box(outer.x0 + inset, inner.y1 + inset, outer.x1 - inset, outer.y1 - inset),
            Box(outer.x0 + inset, outer.y0 + inset, inner.x0 - inset, outer.y1 - inset),
            Box(inner.x1 + inset, outer.y0 + inset, outer.x1 - inset, outer.y1 - inset)]


def guard_ring(outer, paint, thick):
    """Closed ring of substrate tap with contacts, local interconnect and metal1 all round. Returns its tap."""
    diffusion, contact = ("mvpsubdiff", "mvpsubdiffcont") if thick else ("psubdiff", "psubdiffcont")
    taps = ring_sides(outer, r.RING)
    paint += [(diffusion, box) for box in taps]
    for layer in ("locali", "metal1"):
        paint += [(layer, box) for box in ring_sides(outer, r.RING, r.RING_LOCAL_INSET)]
    # Contacts run along the middle of each side and stop short of the corners
    inner = Box(outer.x0 + r.RING, outer.y0 + r.RING, outer.x1 - r.RING, outer.y1 - r.RING)
    middle, end = r.RING_CONTACT_INSET, r.RING_CONTACT_END
    strips = [Box(inner.x0 + end, outer.y0 + middle, inner.x1 - end, inner.y0 - middle),
              Box(inner.x0 + end, inner.y1 + middle, inner.x1 - end, outer.y1 - middle),
              Box(outer.x0 + middle, inner.y0 + end, inner.x0 - middle, inner.y1 - end),
              Box(inner.x1 + middle, inner.y0 + end, outer.x1 - middle, inner.y1 - end)]
    paint += [(contact, box) for box in strips]
    paint += [("viali", box) for box in strips]
    return taps


def tap(band, right, paint):
    """Tap strip along the bottom of a band, with local interconnect and metal1 over its contacts."""
    diffusion, contact = ("psubdiff", "psubdiffcont") if band.kind == "n" else ("nsubdiff", "nsubdiffcont")
    middle = band.y0 + r.TAP_HEIGHT // 2
    half, metal = r.TAP_CONTACT // 2, r.TAP_METAL // 2
    paint.append((diffusion, Box(0, band.y0, right, band.y0 + r.TAP_HEIGHT)))
    paint.append(("locali", Box(r.TAP_LOCAL_INSET, middle - half, right - r.TAP_LOCAL_INSET, middle + half)))
    paint.append(("metal1", Box(r.TAP_METAL_INSET, middle - metal, right - r.TAP_METAL_INSET, middle + metal)))
    paint.append((contact, Box(r.TAP_CONTACT_INSET, middle - half, right - r.TAP_CONTACT_INSET, middle + half)))
    paint.append(("viali", Box(r.TAP_METAL_INSET + r.MCON_INSET, middle - half,
                               right - r.TAP_METAL_INSET - r.MCON_INSET, middle + half)))
