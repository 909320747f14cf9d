"""Rows of transistors, the input pair's array and its guard ring, and the wiring between them.

Every row is a band. Each terminal drops a metal2 stub to a metal3 track of its net that runs inside
the band, and metal4 risers join a net's tracks in different bands. Stubs never share a column: a long
gate takes its via on its own pad, and short gates are joined by a metal1 bar over their pads that ends
in a via just left of the transistor.
"""
from dataclasses import dataclass, field

from . import LayoutError, centroid
from . import rules as r
from .devices import Box, Variant

TOP = 10 ** 6
# Latch nodes labelled without a port. An extraction that no longer matches the schematic keeps only the names
# labelled in the top cell, and the benches probe these two
PROBES = ("x", "y")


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

    @property
    def direct(self):
        return direct_gates(self.shape)


@dataclass
class Pin:
    """A terminal's via, with y above the band's bottom; a via with no y sits on its net's track."""
    net: str
    x: int
    y: int = None
    along: str = "x"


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

    def track_y(self, net):
        return self.y0 + r.TRACK // 2 + self.tracks[net] * r.TRACK_PITCH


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
    gate can take its own via, else as one cell a finger. The dummies are butted against the ring and tied to it."""
    single, *array = pair_variants(plus)
    units, _ = centroid.units(plus.count, plus.w)
    sides = {"A": plus, "B": minus}
    rows = []
    for number, letters in enumerate(centroid.pattern(units)):
        inner = letters[1:-1]
        row = [Cell(f"pair_dummy{number}_left", shapes[single], [ground] * 2, [ground], ["dummy"],
                    butted="left")]
        if array and direct_gates(shapes[array[0]]):
            row.append(Cell(f"pair_row{number}", shapes[array[0]], shared_strips(inner, sides, number),
                            [sides[letter].gate for letter in inner], [sides[letter].name for letter in inner]))
        else:
            for index, letter in enumerate(inner):
                side = sides[letter]
                row.append(Cell(f"pair_row{number}_{index}", shapes[single], [side.source, side.drain],
                                [side.gate], [side.name]))
        row.append(Cell(f"pair_dummy{number}_right", shapes[single], [ground] * 2, [ground], ["dummy"],
                        butted="right"))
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
    paint.append(("metal1", Box(inner.x0, inner.y1, inner.x1, pad.y1)))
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


def logic_cells(circuit, channel, skip, shapes):
    cells = []
    for transistor in circuit.transistors:
        if transistor in skip or transistor.channel != channel:
            continue
        if transistor.thick:
            raise LayoutError(f"{transistor.name}: only the input pair may be a thick-oxide device")
        drawn = finger_cells(transistor)
        for index, variant in enumerate(drawn):
            suffix = f"_{index + 1}" if len(drawn) > 1 else ""
            strips = [transistor.source if place % 2 == 0 else transistor.drain for place in range(variant.nf + 1)]
            cells.append(Cell((transistor.name + suffix).replace(".", "_"), shapes[variant], strips,
                              [transistor.gate] * variant.nf, [transistor.name] * variant.nf))
    return cells


def split(cells, count, column):
    """Cut a list of cells into `count` rows of about equal width, keeping their order."""
    widths = [place_row([cell], -TOP, column) for cell in cells]
    total, rows, used = sum(widths), [[] for _ in range(count)], 0
    for cell, width in zip(cells, widths):
        rows[min(count - 1, int(count * (used + width / 2) / total))].append(cell)
        used += width
    return rows


def density(cells, column, extra):
    """Most nets that cross one x, and their summed spans, for a row in this order."""
    place_row(cells, -TOP, column)
    reach = {}
    for pin in extra + [pin for cell in cells for pin in cell_pins(cell, 0)]:
        low, high = reach.get(pin.net, (pin.x, pin.x))
        reach[pin.net] = (min(low, pin.x), max(high, pin.x))
    edges = sorted([(low, 1) for low, _ in reach.values()] + [(high, -1) for _, high in reach.values()],
                   key=lambda edge: (edge[0], -edge[1]))
    most = crossing = 0
    for _, step in edges:
        crossing += step
        most = max(most, crossing)
    return most, sum(high - low for low, high in reach.values())


def order(cells, column, extra):
    """Move cells one at a time while that lowers the row's track density or its wire length."""
    best = density(cells, column, extra)
    improved = True
    while improved:
        improved = False
        for index in range(len(cells)):
            for place in range(len(cells)):
                if place == index:
                    continue
                trial = cells[:index] + cells[index + 1:]
                trial.insert(place, cells[index])
                cost = density(trial, column, extra)
                if cost < best:
                    cells, best, improved = trial, cost, True
    return cells


def rows_needed(cells, target, column):
    count = 1
    while any(place_row(row, -TOP, column) > target for row in split(cells, count, column) if row):
        count += 1
    return count


def build(circuit, shapes):
    """Draw the logic rows at a few widths from the pair's width up and keep the smallest layout."""
    layouts = [draw(circuit, shapes, step * r.ROW_STEP) for step in range(r.ROW_STEPS)]
    return min(layouts, key=lambda layout: (layout.width * layout.height, layout.width))


def draw(circuit, shapes, extra):
    ground, supply = supplies(circuit)
    plus, minus = input_pair(circuit)

    # Input pair inside its ring, with the end dummies butted against the ring's tap
    bands = []
    ring_column = r.RING // 2
    for number, cells in enumerate(pair_rows(plus, minus, ground, shapes)):
        right = place_pair_row(cells, r.RING)
        bands.append(Band(f"pair{number}", "pair", cells, right=right))
    inner_right = max(band.right for band in bands)
    for band in bands:
        band.cells[-1].x += inner_right - band.right
        band.right = inner_right
    bands[0].pins.append(Pin(ground, ring_column))
    ring_right = inner_right + r.RING

    # Logic rows, n and p interleaved so that each block's rows sit close together
    tap_column = r.TAP_METAL_INSET + r.VIA1_METAL + r.VIA1 // 2
    target = max(ring_right, r.um(12)) - r.RING + extra
    rows = []
    for channel in "np":
        cells = logic_cells(circuit, channel, (plus, minus), shapes)
        if not cells:
            continue
        count = rows_needed(cells, target, tap_column)
        tap_pin = Pin(ground if channel == "n" else supply, tap_column)
        for index, row in enumerate(split(cells, count, tap_column)):
            rows.append((index / count, channel, order(row, tap_column, [tap_pin])))
    for index, (_, channel, cells) in enumerate(sorted(rows, key=lambda row: row[:2])):
        bands.append(Band(f"{channel}{index}", channel, cells))
    for band in bands:
        if band.kind != "pair":
            band.offset = r.TAP_HEIGHT + r.TAP_TO_DEVICE
            band.right = place_row(band.cells, -TOP, tap_column)
            band.pins.append(Pin(ground if band.kind == "n" else supply, tap_column, r.TAP_HEIGHT // 2))
        for cell in band.cells:
            band.pins.extend(cell_pins(cell, band.offset))

    # Risers join a net across bands. Ports of the pair alone leave by the bottom edge, the rest by the top
    places = {}
    for position, band in enumerate(bands):
        for pin in band.pins:
            places.setdefault(pin.net, set()).add(position)
    for port in circuit.ports:
        if port not in places:
            raise LayoutError(f"port {port} reaches no transistor")
    pair_bands = sum(band.kind == "pair" for band in bands)
    spans = {}
    for net, found in places.items():
        low, high = min(found), max(found)
        if net in circuit.ports:
            low, high = (-TOP, high) if high < pair_bands else (low, TOP)
        if net in circuit.ports or len(found) > 1:
            spans[net] = (low, high)
    right_edge = max(ring_right, max(band.right for band in bands) + r.RING)
    risers = assign_risers(spans, bands, right_edge)
    for band in bands:
        pack_tracks(band, risers)

    # The upper row of the pair sits at the top of its band, close to the ring, when its tracks need more height
    upper = bands[pair_bands - 1]
    lift = max(0, upper.count * r.TRACK_PITCH - r.METAL3_SPACE - max(cell.shape.height for cell in upper.cells))
    upper.offset += lift
    for pin in upper.pins:
        if pin.y is not None:
            pin.y += lift

    # Heights, bottom up, with the logic clear of the thick oxide
    y = r.RING + r.RING_CLEARANCE
    ring_top = None
    for position, band in enumerate(bands):
        if band.kind != "pair" and ring_top is None:
            ring_top = bands[position - 1].top + r.RING_CLEARANCE + r.RING
            y = ring_top + (r.THICK_OXIDE_GAP if band.kind == "n" else r.WELL_OVER_TAP + r.THICK_OXIDE_TO_WELL)
        elif band.kind == "p" and bands[position - 1].kind != "p":
            y += r.WELL_OVER_TAP + r.WELL_TO_DIFFUSION - r.BAND_GAP
        elif band.kind == "n" and bands[position - 1].kind == "p":
            y += max(0, r.WELL_OVER_DEVICE + r.WELL_TO_TAP - r.BAND_GAP)
        elif band.kind == "pair" and position and plus.thick:
            below = bands[position - 1]
            top = below.y0 + below.offset + max(cell.shape.diffusion.y1 for cell in below.cells)
            y = max(y, top + r.PAIR_ROW_GAP - band.offset - min(cell.shape.diffusion.y0 for cell in band.cells))
        band.y0 = y
        cell_top = max(y + band.offset + cell.shape.height for cell in band.cells)
        band.top = max(cell_top, y + band.count * r.TRACK_PITCH - r.METAL3_SPACE)
        y = band.top + r.BAND_GAP
    height = y - r.BAND_GAP

    # Cells and the bars over short gates' pads
    paint, labels, placed, fingers = [], [], [], []
    for band in bands:
        base = band.y0 + band.offset
        for cell in band.cells:
            cell.y = base
            placed.append(cell)
            pads = cell.shape.pads
            for index, (owner, pad) in enumerate(zip(cell.owners, pads)):
                fingers.append(Finger(owner, cell.x + pad.cx, base + cell.shape.height // 2, cell.shape.variant.w,
                                      finger_diffusion(cell.shape, index).moved(cell.x, base)))
            if not cell.direct and not cell.butted:
                paint.append(("metal1", Box(cell.via - r.VIA1 // 2 - r.VIA1_METAL, base + pads[0].y0,
                                            cell.x + pads[-1].x1, base + pads[0].y1)))
        route_band(band, paint)

    # Risers, with the port labels at their outer ends and the probe labels at their tops
    probes = {}
    for net, (column, span) in sorted(risers.items()):
        ys = [band.track_y(net) for band in bands if net in band.tracks]
        low = 0 if span[0] == -TOP else min(ys) - r.TRACK // 2
        high = height if span[1] == TOP else max(ys) + r.TRACK // 2
        paint.append(("metal4", Box(column - r.RISER // 2, low, column + r.RISER // 2, high)))
        paint += [("via3", square(column, track, r.VIA3)) for track in ys]
        if net in circuit.ports:
            end = low if span[0] == -TOP else high - r.RISER
            labels.append((net, Box(column - r.RISER // 2, end, column + r.RISER // 2, end + r.RISER)))
        elif net in PROBES:
            probes[net] = Box(column - r.RISER // 2, high - r.RISER, column + r.RISER // 2, high)
    for net in PROBES:
        if net not in probes:
            raise LayoutError(f"net {net} has no riser to carry its probe label")

    # Guard ring, taps and the n-well
    taps = guard_ring(Box(0, 0, ring_right, ring_top), paint, plus.thick)
    for band in bands[:pair_bands]:
        taps.append(tie_to_ring(band.cells[0], r.RING, plus.thick, paint))
        taps.append(tie_to_ring(band.cells[-1], inner_right, plus.thick, paint))
    reach = guard_reach(taps, [finger.diffusion for finger in fingers if finger.owner in (plus.name, minus.name)])
    for band in bands:
        if band.kind != "pair":
            tap(band, band.right + r.RING, paint)
    # One n-well over each run of p rows
    for position, band in enumerate(bands):
        if band.kind != "p":
            continue
        below = bands[position - 1].kind == "p"
        above = position + 1 < len(bands) and bands[position + 1].kind == "p"
        paint.append(("nwell", Box(-r.WELL_OVER_TAP, band.y0 - (r.BAND_GAP if below else r.WELL_OVER_TAP),
                                   band.right + r.RING + r.WELL_OVER_TAP,
                                   band.top + (0 if above else r.WELL_OVER_DEVICE))))
    width = max([right_edge] + [box.x1 for _, box in paint])
    labels.sort(key=lambda item: circuit.ports.index(item[0]))
    return Layout(circuit.name, circuit.ports, placed, paint, labels, width, height, fingers, bands, taps, reach,
                  [(net, probes[net]) for net in PROBES])


def square(x, y, size):
    return Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def assign_risers(spans, bands, right_edge):
    """Give each net a metal4 column where its tracks grow least; nets in separate bands may share one."""
    slots = {r.RISER // 2 + index * r.RISER_PITCH: [] for index in range(max(1, right_edge // r.RISER_PITCH))}
    reach = {}
    for position, band in enumerate(bands):
        for pin in band.pins:
            low, high = reach.get((pin.net, position), (pin.x, pin.x))
            reach[pin.net, position] = (min(low, pin.x), max(high, pin.x))

    def growth(net, x):
        return sum(max(0, low - x) + max(0, x - high) for (name, _), (low, high) in reach.items() if name == net)

    middle = {net: sorted(pin.x for band in bands for pin in band.pins if pin.net == net) for net in spans}
    middle = {net: xs[len(xs) // 2] for net, xs in middle.items()}
    chosen = {}
    for net in sorted(spans, key=lambda n: (spans[n][0] - spans[n][1], n)):
        low, high = spans[net]
        free = [slot for slot, users in slots.items()
                if all(other_high < low or other_low > high for other_low, other_high in users)]
        if not free:
            free = [max(slots) + r.RISER_PITCH]
            slots[free[0]] = []
        slot = min(free, key=lambda s: (growth(net, s), abs(s - middle[net]), s))
        slots[slot].append((low, high))
        chosen[net] = (slot, (low, high))
    return chosen


def pack_tracks(band, risers):
    """Left-edge packing: nets whose spans stay apart share a track."""
    columns = {}
    for pin in band.pins:
        columns.setdefault(pin.net, []).append(pin.x)
    for net, (column, _) in risers.items():
        if net in columns:
            columns[net].append(column)
    shortest = int(r.METAL3_AREA / (r.TRACK * r.STEP) / r.STEP) + 1
    intervals = []
    for net, xs in columns.items():
        low, high = min(xs) - r.TRACK_END, max(xs) + r.TRACK_END
        if high - low < shortest:
            grow = (shortest - (high - low) + 1) // 2
            low, high = low - grow, high + grow
        intervals.append((low, high, net))
    ends = []
    for low, high, net in sorted(intervals):
        for row, end in enumerate(ends):
            if end + r.METAL3_SPACE <= low:
                ends[row] = high
                break
        else:
            row = len(ends)
            ends.append(high)
        band.tracks[net] = row
        band.spans[net] = (low, high)
    band.count = len(ends)


def route_band(band, paint):
    for net, (low, high) in band.spans.items():
        y = band.track_y(net)
        paint.append(("metal3", Box(low, y - r.TRACK // 2, high, y + r.TRACK // 2)))
    for pin in band.pins:
        track = band.track_y(pin.net)
        via = track if pin.y is None else band.y0 + pin.y
        low = min(via - r.VIA1 // 2 - r.VIA1_METAL, track - r.VIA2 // 2 - r.VIA2_METAL2)
        high = max(via + r.VIA1 // 2 + r.VIA1_METAL, track + r.VIA2 // 2 + r.VIA2_METAL2)
        paint.append(("metal2", Box(pin.x - r.STUB // 2, low, pin.x + r.STUB // 2, high)))
        # Metal1 must pass the whole via on two opposite sides
        half, long = r.VIA1 // 2, r.VIA1 // 2 + r.VIA1_METAL
        if pin.along == "y":
            paint.append(("metal1", Box(pin.x - half, via - long, pin.x + half, via + long)))
        else:
            paint.append(("metal1", Box(pin.x - long, via - half, pin.x + long, via + half)))
        paint.append(("via1", square(pin.x, via, r.VIA1)))
        paint.append(("via2", square(pin.x, track, r.VIA2)))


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
