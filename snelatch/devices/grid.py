import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 125.0)
KIT = "sky130A"

# Every device is swept as one finger of this width, and the tables hold values per um
WIDTH = 4.0


def steps(stop, step):
    return np.round(np.arange(0.0, stop + step / 2, step), 6)


# Thin devices stay within 1.25 V. The native and 5 V devices reach 2.6 V and a VSB of 1.2 V,
# because the sub-ADC pair's common source sits near 1.0 V.
THIN = {
    "vgs": steps(1.25, 0.01),
    "vds": np.array([0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2]),
    "vsb": np.array([0.0, 0.3, 0.6]),
    "noise_vgs": steps(1.2, 0.1),
    "noise_vds": np.array([0.05, 0.2, 0.6, 1.2]),
    "noise_vsb": np.array([0.0, 0.3, 0.6]),
}
THICK = {
    "vgs": steps(2.6, 0.01),
    "vds": np.array([0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8, 2.6]),
    "vsb": np.array([0.0, 0.3, 0.6, 0.9, 1.2]),
    "noise_vgs": steps(2.6, 0.1),
    "noise_vds": np.array([0.05, 0.2, 0.6, 1.2, 2.6]),
    "noise_vsb": np.array([0.0, 0.6, 1.2]),
}
GROUPS = {"thin": THIN, "thick": THICK}

# Lengths from the architecture's device table
DEVICES = {
    "nfet_01v8_lvt": ("thin", (0.15, 0.25, 0.35, 0.5, 1.0)),
    "pfet_01v8_lvt": ("thin", (0.35, 0.5, 1.0)),
    "nfet_01v8": ("thin", (0.15, 0.25, 0.5)),
    "pfet_01v8": ("thin", (0.15, 0.25, 0.5)),
    "nfet_03v3_nvt": ("thick", (0.5, 0.6, 0.75, 0.9)),
    "nfet_g5v0d10v5": ("thick", (0.5, 0.8, 1.0)),
    "pfet_g5v0d10v5": ("thick", (0.5, 0.8, 1.0)),
}

NOISE_FREQUENCY = 1e9

# Mismatch points (W, L in um), 200 instances each. The native device has bins for L up to 0.908 um only.
MISMATCH_INSTANCES = 200
MISMATCH_SEED = 1
THIN_POINTS = ((0.5, 0.35), (1.0, 0.5), (2.0, 1.0), (4.0, 2.0))
MISMATCH_POINTS = {
    "nfet_01v8_lvt": THIN_POINTS,
    "pfet_01v8_lvt": THIN_POINTS,
    "nfet_01v8": THIN_POINTS,
    "pfet_01v8": THIN_POINTS,
    "nfet_03v3_nvt": ((1.0, 0.5), (2.0, 0.9), (4.0, 0.9), (7.0, 0.9)),
    "nfet_g5v0d10v5": ((1.0, 0.5), (2.0, 1.0), (4.0, 2.0), (7.0, 4.0)),
    "pfet_g5v0d10v5": ((1.0, 0.5), (2.0, 1.0), (4.0, 2.0), (7.0, 4.0)),
}

# Gate voltages of the two mismatch operating points: near threshold, and 0.4 V above it
MISMATCH_GATE = {
    "nfet_01v8_lvt": 0.45,
    "pfet_01v8_lvt": 0.55,
    "nfet_01v8": 0.6,
    "pfet_01v8": 0.75,
    "nfet_03v3_nvt": 0.0,
    "nfet_g5v0d10v5": 0.75,
    "pfet_g5v0d10v5": 0.9,
}
MISMATCH_OVERDRIVE = 0.4
MISMATCH_STEP = 0.01
MISMATCH_DRAIN = 1.0


def is_p(device):
    return device.startswith("pfet")
