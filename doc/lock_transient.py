# ==============================================================================
# lock_transient.py      Lock transient plot from a loop bench run
# ==============================================================================

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import loop, measure, spicekit  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(run_folder, png):
    run_folder = Path(run_folder)
    figures = json.loads((run_folder / "figures.json").read_text())
    w = spicekit.read_wrdata(run_folder / "closed" / "wave.txt", loop.LOGIC_PROBES)
    t = w["time"]
    vdd = float(np.max(w["ref_in"]))
    period = float(figures["period_s"])

    # edge-by-edge error from the last arming, far end against the pad
    ref_in = measure.crossings(t, w["ref_in"], vdd / 2, "rise")
    arm_at = measure.crossings(t, w["arm"], float(np.max(w["arm"])) / 2, "rise")[-1]
    linein = measure.crossings(t, w["linein"], vdd / 2, "rise")
    linein = linein[linein > arm_at]
    far = measure.crossings(t, w["far"], vdd / 2, "rise")
    far = far[far > linein[0]]
    k0 = int(np.sum(ref_in < linein[0])) - 1
    error = measure.delays_by_count(ref_in[k0:], far) - period
    t_error = far[: len(error)]

    fig, axes = plt.subplots(4, 1, figsize=(6.4, 6.8), sharex=True)
    axes[0].plot(t_error * 1e9, error * 1e12, ".-", ms=3)
    axes[0].axhline(0, color="0.6", lw=0.8)
    axes[0].set_ylabel("phase error (ps)")
    axes[1].plot(t * 1e9, w["vctrl"])
    axes[1].set_ylabel("vctrl (V)")
    axes[2].plot(t * 1e9, w["pass"], lw=0.8)
    axes[2].set_ylabel("checker pass (V)")
    axes[3].plot(t * 1e9, w["arm"], lw=0.8, label="arm")
    axes[3].plot(t * 1e9, w["lock"], lw=0.8, label="lock")
    axes[3].set_ylabel("dll_ctrl (V)")
    axes[3].legend(loc="center right", fontsize=8)
    axes[3].set_xlabel("time (ns)")
    chosen = "searched" if figures.get("mode") == "search" else "forced"
    axes[0].set_title(f"Closed loop, {figures['corner']}, {figures['fref_mhz']:.0f} MHz, "
                      f"band {figures['band_pins']} {chosen} (schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
