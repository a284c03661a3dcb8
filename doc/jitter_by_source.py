# ==============================================================================
# jitter_by_source.py    Phase noise and random jitter by source plot
# ==============================================================================

import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import dll_model  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FREF_HZ = 500e6
CORNERS = ("tt", "ss", "ff")
LABELS = {"bias": "line bias", "stage": "line stages", "gate": "line gate",
          "rx": "reference receiver", "rx_fb": "feedback receiver", "drv": "spine driver"}


def corner_jitter(params):
    """Grid, output densities by source, rms by source and band at one corner."""
    loop = dll_model.Loop.from_params(params)
    grid, densities, band = dll_model.jitter_densities(loop, params["isf"], FREF_HZ)
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    rms = {source: math.sqrt(float(trapezoid(d, grid))) for source, d in densities.items()}
    return grid, densities, rms, band


def phase_noise_dbc(density):
    """Single-sideband phase noise of an edge-time density at the reference."""
    return 10 * np.log10((2 * math.pi * FREF_HZ) ** 2 * np.asarray(density) / 2)


def main(params_folder, png):
    params_folder = Path(params_folder)
    results = {c: corner_jitter(json.loads((params_folder / f"{c}.json").read_text()))
               for c in CORNERS}

    fig, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.8),
                                      gridspec_kw={"width_ratios": [3, 2]})

    # phase noise at typical
    grid, densities, rms, band = results["tt"]
    for source, density in densities.items():
        left.semilogx(grid, phase_noise_dbc(density), label=LABELS[source])
    total = sum(densities.values())
    left.semilogx(grid, phase_noise_dbc(total), "k", lw=1.6, label="total")
    left.set_xlabel("offset from 500 MHz (Hz)")
    left.set_ylabel("phase noise (dBc/Hz)")
    left.set_title(f"tt, band {band}, model estimate", fontsize=9)
    left.set_ylim(max(phase_noise_dbc(total).max() - 80, -200), phase_noise_dbc(total).max() + 5)
    left.grid(True, which="both", color="0.9")
    left.legend(fontsize=7, loc="lower left")

    # rms by source and corner
    sources = list(LABELS)
    width = 0.25
    x = np.arange(len(sources) + 1)
    for i, corner in enumerate(CORNERS):
        _, _, rms, band = results[corner]
        values = [rms[s] * 1e12 for s in sources]
        values.append(math.sqrt(sum(v ** 2 for v in values)))
        right.bar(x + (i - 1) * width, values, width, label=f"{corner}, band {band}")
    right.axhline(3.0, color="r", lw=0.8, ls="--", label="limit")
    right.set_xticks(x, [LABELS[s] for s in sources] + ["total"], rotation=45, ha="right",
                     fontsize=7)
    right.set_ylabel("rms jitter, 10 kHz to 250 MHz (ps)")
    right.legend(fontsize=7)
    right.grid(True, axis="y", color="0.9")

    fig.tight_layout()
    fig.savefig(png, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: jitter_by_source.py PARAMS_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
