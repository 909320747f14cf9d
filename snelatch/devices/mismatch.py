"""Threshold and current-factor mismatch from one corner's mismatch run, fitted to Pelgrom's law.

Each instance's drain current is read at two gate voltages, one near threshold and one 0.4 V above it,
and 10 mV above each for its gm/ID. A shift of threshold and of current factor moves ln(ID) by
d(beta)/beta - (gm/ID) dVT, so the two points give both shifts. A_VT and A_beta are for a pair,
sigma(dVT) = A_VT / sqrt(W L), so a single device's sigma is A_VT / sqrt(2 W L).
"""
from pathlib import Path

import numpy as np

from . import decks, grid, raw
from .decks import DeckError

FILES = ("mismatch_low.raw", "mismatch_high.raw")


def currents(folder, devices):
    """(device count, 4) array of |ID| at the gate voltages g, g + step, g + overdrive and the step above."""
    blocks = []
    for name in FILES:
        path = Path(folder) / name
        data = raw.read(path)
        rows = []
        for device in devices:
            key = next((key for key in (f"i(vsense{device.index})", f"vsense{device.index}#branch") if key in data), None)
            if key is None:
                raise DeckError(f"{path}: no current of vsense{device.index}")
            if len(data[key]) != 2:
                raise DeckError(f"{path}: {len(data[key])} points, expected 2")
            rows.append(data[key])
        blocks.append(np.array(rows))
    values = np.abs(np.hstack(blocks))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise DeckError(f"{folder}: a mismatch current is zero or not finite")
    return values


def shifts(log_current):
    """dVT (V) and d(beta)/beta of each instance of one point, from (instances, 4) log currents."""
    slope_low = np.mean(log_current[:, 1] - log_current[:, 0]) / grid.MISMATCH_STEP
    slope_high = np.mean(log_current[:, 3] - log_current[:, 2]) / grid.MISMATCH_STEP
    if not slope_low > slope_high > 0:
        raise DeckError(f"gm/ID of {slope_low:.3g} near threshold and {slope_high:.3g} above it "
                        "do not separate the two shifts")
    low = log_current[:, 0] - np.mean(log_current[:, 0])
    high = log_current[:, 2] - np.mean(log_current[:, 2])
    threshold = -(low - high) / (slope_low - slope_high)
    beta = low + slope_low * threshold
    return threshold, beta


def pelgrom(widths, lengths, sigmas):
    """Pair coefficient through the origin, sigma_pair = A / sqrt(W L), and the standard error of A."""
    x = 1 / np.sqrt(np.asarray(widths) * np.asarray(lengths))
    y = np.sqrt(2) * np.asarray(sigmas)
    coefficient = np.sum(x * y) / np.sum(x * x)
    residual = y - coefficient * x
    error = np.sqrt(np.sum(residual ** 2) / (len(x) - 1) / np.sum(x * x))
    return coefficient, error


def table(folder, corner, deck, devices):
    values = np.log(currents(folder, devices))
    result = {"corner": np.array(corner), "deck": np.array(str(deck)),
              "devices": np.array(list(grid.MISMATCH_POINTS)), "seed": np.array(grid.MISMATCH_SEED)}
    for model, points in grid.MISMATCH_POINTS.items():
        sigma_vt, sigma_beta, logs = [], [], []
        for w, l in points:
            rows = [index for index, device in enumerate(devices) if (device.model, device.w, device.l) == (model, w, l)]
            if len(rows) < 2:
                raise DeckError(f"{deck}: {model} W {w} L {l} has {len(rows)} instances")
            threshold, beta = shifts(values[rows])
            sigma_vt.append(np.std(threshold, ddof=1))
            sigma_beta.append(np.std(beta, ddof=1))
            logs.append(values[rows])
        widths = [w for w, _ in points]
        lengths = [l for _, l in points]
        a_vt, a_vt_error = pelgrom(widths, lengths, sigma_vt)
        a_beta, a_beta_error = pelgrom(widths, lengths, sigma_beta)
        result.update({
            f"{model}/width": np.array(widths), f"{model}/length": np.array(lengths),
            f"{model}/sigma_vt": np.array(sigma_vt), f"{model}/sigma_beta": np.array(sigma_beta),
            f"{model}/a_vt": np.array(a_vt), f"{model}/a_vt_error": np.array(a_vt_error),
            f"{model}/a_beta": np.array(a_beta), f"{model}/a_beta_error": np.array(a_beta_error),
            f"{model}/log_current": np.array(logs),
        })
    return result


def write(folder, table):
    path = Path(folder) / f"mismatch_{table['corner']}.npz"
    np.savez(path, **table)
    return path
