"""SKY130 numbers that the placer and router draw to, in steps of 5 nm."""

STEP = 0.005


def um(value):
    return round(value / STEP)


def text(value):
    return f"{value * STEP:.3f}um"


# Magic's contact squares carry their enclosure, so each is larger than its cut
VIA1 = um(0.26)
VIA1_METAL = um(0.03)
VIA1_WIDENING = um(0.015)
VIA2 = um(0.28)
VIA2_METAL2 = um(0.045)
VIA2_METAL3 = um(0.025)
VIA3 = um(0.32)
VIA3_METAL3 = um(0.03)
VIA3_METAL4 = um(0.005)

METAL1_SPACE = um(0.14)
METAL2_SPACE = um(0.14)
METAL3_SPACE = um(0.30)
METAL4_SPACE = um(0.30)
METAL3_AREA = 0.24

# Stubs are metal2 columns, tracks metal3 rows and risers metal4 columns, each 10 nm over its rule
STUB = VIA2
COLUMN_GAP = STUB + METAL2_SPACE + um(0.01)
TRACK = VIA2 + 2 * VIA2_METAL3 + um(0.01)
TRACK_PITCH = TRACK + METAL3_SPACE
TRACK_END = VIA3 // 2 + VIA3_METAL3 + um(0.01)
# A track ends closer past a stub, whose via2 needs less metal3 than a riser's via3
STUB_END = VIA2 // 2 + VIA2_METAL3 + um(0.005)
RISER = VIA3 + 2 * VIA3_METAL4 + um(0.01)
RISER_PITCH = RISER + METAL4_SPACE

# Substrate and well taps
TAP_HEIGHT = um(0.48)
TAP_CONTACT = um(0.17)
TAP_CONTACT_INSET = um(0.12)
TAP_LOCAL_INSET = um(0.04)
TAP_METAL = um(0.23)
TAP_METAL_INSET = um(0.24)
MCON_INSET = um(0.06)
TAP_TO_DEVICE = um(0.30)
WELL_OVER_TAP = um(0.18)
WELL_OVER_DEVICE = um(0.20)
WELL_TO_DIFFUSION = um(0.36)
WELL_TO_TAP = um(0.15)

# Input pair and its guard ring
RING = um(0.50)
RING_CONTACT_INSET = um(0.165)
RING_LOCAL_INSET = um(0.05)
RING_CONTACT_END = um(0.05)
RING_CLEARANCE = um(0.40)
DIFFUSION_SPACE = um(0.30)

# Farthest an input finger may be from the ring's tap
GUARD_REACH = um(2.0)

# Dummies butted against the ring: the tap keeps 0.30 um from the gate (poly.6) and reaches 0.70 um from the
# junction (diff/tap.16), and the ring steps back 0.125 um where the junction ends (psd.5a and psd.5b)
BUTTED_TAP_TO_GATE = um(0.30)
BUTTED_TAP_LENGTH = um(0.70)
BUTTED_TAP_STEP = um(0.125)
TONGUE = max(BUTTED_TAP_LENGTH - RING, BUTTED_TAP_STEP)

# Magic keeps the tip implant 0.185 um from any tap and bridges gaps under 0.70 um (hvntm.2). Rows of a
# thick-oxide pair stay apart by more, because a bridge between them beside the ring is narrower than hvntm.1
HVNTM_ENCLOSURE = um(0.185)
HVNTM_SPACE = um(0.70)
PAIR_ROW_GAP = 2 * HVNTM_ENCLOSURE + HVNTM_SPACE + um(0.01)

BAND_GAP = um(0.32)
ROW_STEP = um(0.5)
ROW_STEPS = 5
THICK_OXIDE_GAP = um(0.60)
THICK_OXIDE_TO_WELL = um(0.90)
GATE_CONTACT_SPLIT = 0.26
