import json
from dataclasses import dataclass
from pathlib import Path

MODELS = {
    "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt",
    "nfet_03v3_nvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5",
}

# Smallest drawn sizes with a model bin, per finger
LENGTH_RANGE = {
    "nfet_03v3_nvt": (0.5, 0.908),
    "pfet_01v8_lvt": (0.35, 100.0),
}
MINIMUM_FINGER_WIDTH = {
    "nfet_01v8_lvt": 0.42,
}


# Structure options, each with its first cut's value first
OPTIONS = {
    "clock": ("buffered", "direct"),
    "reset": ("plain", "equalized"),
    "chain": ("claims", "nor", "push_pull", "push_pull_isolated", "push_pull_clocked"),
}


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Structure:
    clock: str = OPTIONS["clock"][0]
    reset: str = OPTIONS["reset"][0]
    chain: str = OPTIONS["chain"][0]


class Sizes(dict):
    """Sizes by role, with the structure that the sizes file asks the generators for."""

    def __init__(self, devices=(), structure=Structure()):
        super().__init__(devices)
        self.structure = structure


@dataclass(frozen=True)
class Size:
    model: str
    w: float
    l: float
    nf: int

    @property
    def finger_width(self):
        return self.w / self.nf


def check_size(role, size):
    if size.model not in MODELS:
        raise SizesError(f"{role}: unknown device {size.model}")
    if size.nf < 1 or size.w <= 0 or size.l <= 0:
        raise SizesError(f"{role}: width, length and fingers must be positive")
    low, high = LENGTH_RANGE.get(size.model, (0.15, 100.0))
    if not low <= size.l <= high:
        raise SizesError(f"{role}: {size.model} has no model bin at L = {size.l} um (bins {low} to {high})")
    if size.finger_width < MINIMUM_FINGER_WIDTH.get(size.model, 0.42) - 1e-9:
        raise SizesError(f"{role}: finger width {size.finger_width:.3f} um is below the smallest bin")


def read(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SizesError(f"{path}: {error}") from error


def evaluate_phase(path):
    """The clock level at which the block evaluates, "high" or "low"."""
    phase = read(path).get("evaluate")
    if phase not in ("high", "low"):
        raise SizesError(f"{path}: evaluate must be high or low, not {phase!r}")
    return phase


def structure(data, path):
    chosen = {}
    for key, values in OPTIONS.items():
        value = data.get(key, values[0])
        if value not in values:
            raise SizesError(f"{path}: {key} must be one of {', '.join(values)}, not {value!r}")
        chosen[key] = value
    return Structure(**chosen)


def load(path):
    path = Path(path)
    data = read(path)
    if data.get("topology") != "strongarm":
        raise SizesError(f"{path}: topology {data.get('topology')!r} has no generator yet")
    sizes = Sizes(structure=structure(data, path))
    for role, entry in data.get("devices", {}).items():
        try:
            size = Size(entry["model"], float(entry["w"]), float(entry["l"]), int(entry["nf"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SizesError(f"{path}: device {role}: {error}") from error
        check_size(role, size)
        sizes[role] = size
    return sizes
