"""The input pair's guard ring, the dummies tied to it and the tap strip of each row."""
from . import LayoutError
from . import rules as r
from .devices import Box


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
