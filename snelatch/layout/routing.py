"""Metal2 stubs, metal3 tracks along each band and metal4 risers between bands.

Every row is a band. Each terminal drops a metal2 stub to a metal3 track of its net that runs inside
the band, and metal4 risers join a net's tracks in different bands. A net that reaches both halves of the
mirror runs as one leg in each half, and its legs meet in a crossing band between shield tracks.
"""
from dataclasses import dataclass, field

from . import LayoutError
from . import rules as r
from .devices import Box

TOP = 10 ** 6
SIDES = ("left", "right")
# Riser crowding, per band, in track steps
CROWDING = 4 * r.RISER_PITCH


@dataclass
class Pin:
    """A terminal's via, with y above the band's bottom; a via with no y sits on its net's track.

    `part` splits a net into wires of its own in one band: a leg on one side of the centre line, or a shield.
    `reach` is how far a source or drain strip runs below and above y, less the via's metal1, so that the via can
    move along it to meet its track and the stub shrinks to nothing."""
    net: str
    x: int
    y: int = None
    along: str = "x"
    part: str = ""
    reach: tuple = (0, 0)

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
    pitch: int = r.TRACK_PITCH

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
            return self.top - r.TRACK // 2 - self.tracks[net] * self.pitch
        return self.y0 + r.TRACK // 2 + self.tracks[net] * self.pitch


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
        if pin.y is None:
            via = track
        else:
            via = min(max(track, band.y0 + pin.y - pin.reach[0]), band.y0 + pin.y + pin.reach[1])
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


def stub(pin, y):
    """How far a pin's via must travel from where it sits to a track at y above the band's bottom."""
    low, high = pin.y - pin.reach[0], pin.y + pin.reach[1]
    return max(0, low - y, y - high)


def reorder(band):
    """Swap whole tracks of a band while that shortens its stubs, so that each wire runs where its pins meet it."""
    rows = sorted(set(band.tracks.values()))
    pins = {row: [pin for pin in band.pins if pin.y is not None and band.tracks.get(pin.wire) == row] for row in rows}
    heights = {row: (band.top - r.TRACK // 2 - row * band.pitch if band.upside
                     else band.y0 + r.TRACK // 2 + row * band.pitch) - band.y0 for row in rows}
    where = {row: row for row in rows}

    def cost(row, place):
        return sum(stub(pin, heights[place]) for pin in pins[row])

    improved = True
    while improved:
        improved = False
        for one in rows:
            for other in rows:
                a, b = where[one], where[other]
                if one < other and cost(one, b) + cost(other, a) < cost(one, a) + cost(other, b):
                    where[one], where[other] = b, a
                    improved = True
    band.tracks = {wire: where[row] for wire, row in band.tracks.items()}
