"""The comparator's layout, drawn in steps: rows, tracks, risers, the guard ring and the taps."""
from dataclasses import dataclass, field

from . import LayoutError, symmetry
from . import rules as r
from .devices import Box
from .placement import (LATCH_STEPS, PROBES, Finger, centre_cell, fill, gate_only, inner_half, input_pair,
                        logic_groups, nearness, order, pair_rows, place, place_centred, place_pair_row, place_row,
                        rows_needed, split, supplies)
from .ring import finger_diffusion, guard_reach, guard_ring, tap, tie_to_ring
from .routing import (TOP, Band, Pin, assign_columns, pack_crossing, pack_mirrored, pack_pair, pack_tracks, reorder,
                      riser_units, route_band, square)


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

    # Tracks spread over the height that the cells give a band, because metal3 beside metal3 at its least spacing
    # triples a track's capacitance. The two rows of the pair keep one pitch, so that the half turn still holds
    for band in bands:
        if band.kind in ("n", "p", "pair") and band.count > 1:
            band.pitch = max(r.TRACK_PITCH, (band.top - band.y0 - r.TRACK) // (band.count - 1))
        if band.kind in ("n", "p"):
            reorder(band)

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
                bar = Box(x0, base_y + pads[0].y0, x1, base_y + pads[0].y1)
                paint.append(("metal1", bar))
                routing.append((cell.gates[0], "metal1", bar))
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
