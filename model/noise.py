# ==============================================================================
# noise.py               Line bias noise and the added random jitter estimate
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from benches import deck

TRANSRES_OHM  = 10e3        # hsense in model_noise.sp
WHITE_FROM_HZ = 1e9         # above this the leg's own thermal noise is all that is left


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def read_blocks(path):
    """Spectra written one after another by wrdata with appendwrite."""
    blocks, rows = [], []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        if line.split()[0] == "frequency":
            if rows:
                blocks.append(np.array(rows))
            rows = []
            continue
        rows.append([float(x) for x in line.split()])
    if rows:
        blocks.append(np.array(rows))
    return blocks


def read_points(path):
    """vctrl and bias current of each .noise point."""
    vctrl, current = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            vctrl.append(float(words[1]))
        elif words[:1] == ["i_bias"]:
            current.append(abs(float(words[2])))
    if not vctrl or len(vctrl) != len(current):
        raise NoiseError("garbled bias point list")
    return vctrl, current


def characterise(corner, folder):
    """Relative current noise of the line bias at three vctrl points."""
    folder, _ = deck.run_log("model_noise", corner, 500.0, Path(folder) / "noise")
    vctrl, current = read_points(folder / "bias_points.txt")
    blocks = read_blocks(folder / "bias_noise.txt")
    if len(blocks) != len(vctrl):
        raise NoiseError(f"{len(blocks)} spectra for {len(vctrl)} bias points")
    points = []
    for v, i, block in zip(vctrl, current, blocks):
        if block.shape[1] != 2 or not np.all(np.isfinite(block)) or np.any(block[:, 1] < 0):
            raise NoiseError("garbled noise spectrum")
        points.append({"vctrl": v, "i_bias": i, "freq": block[:, 0].tolist(),
                       "i_noise": (block[:, 1] / TRANSRES_OHM).tolist()})
    return {"points": points}


# ------------------------------------------------------------------------------
# Jitter of the line bias
# ------------------------------------------------------------------------------

def integrate_log(freq, psd, f_low, f_high):
    """Trapezoid integral of a one-sided PSD between two frequencies."""
    freq = np.asarray(freq, float)
    psd = np.asarray(psd, float)
    if freq.size < 2 or freq.size != psd.size or np.any(np.diff(freq) <= 0):
        raise NoiseError("a spectrum needs rising frequencies, one value each")
    if not (freq[0] <= f_low < f_high <= freq[-1]):
        raise NoiseError("integration limits outside the spectrum")
    grid = np.geomspace(f_low, f_high, 400)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, 1e-300))))
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    return float(trapezoid(values, grid))


def bias_density(point, line_delay, bandwidth, grid):
    """Output edge-time density from the line's bias, s^2/Hz.

    The bias noise above the leg's white floor reaches every starving device
    at once, so it modulates the whole line's delay as D x dI/I, and the loop
    high-passes it. The floor is the leg's own thermal noise, which the
    stages' charge kicks take on their own.
    """
    freq = np.asarray(point["freq"], float)
    i_noise = np.asarray(point["i_noise"], float)
    i_bias = float(point["i_bias"])
    grid = np.asarray(grid, float)
    if not (i_bias > 0 and line_delay > 0 and bandwidth > 0):
        raise NoiseError("bias current, line delay and bandwidth must be positive")
    if not (freq[0] <= grid[0] and grid[-1] <= freq[-1]):
        raise NoiseError("the band lies outside the spectrum")

    floor = float(np.interp(WHITE_FROM_HZ, freq, i_noise ** 2))
    excess = np.maximum(i_noise ** 2 - floor, 0.0) / i_bias ** 2 * line_delay ** 2
    logged = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(excess, 1e-300)))
    return np.exp(logged) * grid ** 2 / (grid ** 2 + bandwidth ** 2)


def bias_jitter(point, line_delay, bandwidth, f_low=10e3, f_high=250e6):
    """Added rms jitter from the line's bias at one bias point, seconds."""
    grid = np.geomspace(f_low, f_high, 400)
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    return math.sqrt(float(trapezoid(bias_density(point, line_delay, bandwidth, grid), grid)))
