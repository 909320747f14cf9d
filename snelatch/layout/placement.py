"""Which row each transistor takes and where it sits along it.

The latch and the logic after it are mirror images about the centre line of the input pair, each transistor
opposite its twin. A transistor between a net and its mirror image, as an equalizer is, sits on the centre
line. The latch and the cells on its nodes take the rows next to the pair. Other transistors without a twin
sit in plain rows at the top. Stubs never share a column: a long gate takes its via on its own pad, and short
gates are joined by a metal1 bar over their pads that ends in a via just left of the transistor.
"""
from dataclasses import dataclass

from . import LayoutError, centroid
from . import rules as r
from .devices import Box, Variant, upside_down
from .routing import TOP, Pin

# Latch nodes labelled without a port. An extraction that no longer matches the schematic keeps only the names
# labelled in the top cell, and the benches probe these two
PROBES = ("x", "y")
# Steps from the input pair to the cells that take the rows next to it. With the cells of the latch nodes and the
# first inverters among them at two steps, the latch nodes were shorter but the chain ran further, and the extracted
# delay was longer at every point (design notes, Trials towards a compact floorplan)
LATCH_STEPS = 1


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
class Finger:
    owner: str
    x: int
    y: int
    w: float
    diffusion: Box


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


def gate_only(circuit):
    """Nets that reach no source or drain, the inputs and the clock."""
    channels = {net for t in circuit.transistors for net in (t.drain, t.source)}
    return {t.gate for t in circuit.transistors if t.gate not in channels}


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
    margin = r.VIA1 // 2 + r.VIA1_METAL
    pins = [Pin(net, cell.x + strip.cx, offset + strip.cy, "y",
                reach=(max(0, strip.cy - strip.y0 - margin), max(0, strip.y1 - strip.cy - margin)))
            for net, strip in zip(cell.strips, shape.strips)]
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
            pins += [Pin(mirror.net(pin.net), width - pin.x, pin.y, pin.along, reach=pin.reach) for pin in pins]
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
