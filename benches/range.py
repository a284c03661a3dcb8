# ==============================================================================
# range.py               Band range, overlap, margins and v_mid delay
# ==============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import loop, measure, range_figures, spicekit

VMID_FREF_MHZ  = range_figures.FAST_MHZ  # shortest period, where v_mid comes nearest two periods
VMID_EMPTY     = loop.OPEN_EMPTY         # periods before arming, and after it for the last arrivals
VMID_ARMED     = loop.OPEN_SETTLE
VMID_EDGES     = loop.OPEN_EDGE          # first edges after arming, the longest counts


def vmid_band(header, cells, vdd, folder, band):
    """Delays of the first edges at v_mid in one band, armed once from the operating point.

    The line starts from its operating point, empty and with the band held.
    The nmos band switches pass a high level only slowly, so the band
    capacitors on high stage outputs keep charging for long after the line
    stops. The first edge after a long empty spell is therefore the slowest,
    and a line armed again after a few empty periods would read short.
    """
    period = 1e-6 / VMID_FREF_MHZ
    t_on = period * (0.6 + VMID_EMPTY)
    t_off = t_on + period * VMID_ARMED
    stop = t_off + period * VMID_EMPTY
    pins = (loop.pin_source("arm", "arm", vdd, 0, [(t_on, 1), (t_off, 0)])
            + loop.pin_source("b0", "band0", vdd, band & 1)
            + loop.pin_source("b1", "band1", vdd, band >> 1))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spice").write_text(
        f"* written by benches/range.py: arm and band {band} at v_mid\n" + pins)
    text = spicekit.plain_deck("range_vmid", header, cells + loop.FORWARD_PATH, vdd,
                               period=f"{period:.6e}", t_stop=f"{stop:.6e}",
                               steps=loop.OPEN_STEPS, edge=f"{loop.EDGE_S:.3e}")
    spicekit.run(spicekit.save_written(text), folder, "vmid")
    w = spicekit.read_wrdata(folder / "vmid.txt", ["rref", "linein", "rfb"])

    mid = vdd / 2
    edges = {name: measure.crossings(w["time"], w[name], mid, "rise")
             for name in ("rref", "linein", "rfb")}
    return range_figures.vmid_edge_delays(edges["rref"], edges["linein"], edges["rfb"],
                                          (t_on, stop), period, VMID_EDGES, band)


def vmid_delays(header, cells, vdd, folder):
    """First-edge delays at v_mid of every band, one short transient a band."""
    with ThreadPoolExecutor(max_workers=range_figures.BANDS) as pool:
        runs = [pool.submit(vmid_band, header, cells, vdd, Path(folder) / f"vmid{band}", band)
                for band in range(range_figures.BANDS)]
        return np.array([run.result() for run in runs])


def run(corner, folder):
    """Forward delay of every band at the seven range points and at v_mid, then the figures.

    Each band's table is clocked at the reference that loop.OPEN_MHZ gives it,
    band 0 at 600 MHz and band 3 at 400 MHz, where their margins are read.
    """
    header, cells, vdd = loop.corner_setup(corner)
    points = range_figures.vctrl_points(vdd)
    with ThreadPoolExecutor(max_workers=1) as pool:
        vmid = pool.submit(vmid_delays, header, cells, vdd, Path(folder) / "vmid")
        delays = loop.open_loop(header, cells, vdd, loop.table_periods(), Path(folder), points)
        edges = vmid.result()
    table = np.array([delays[band] for band in range(4)])
    for band in range(4):
        print(f"d{band} = " + " ".join(f"{d * 1e9:.4f}" for d in table[band])
              + f" ns at {loop.OPEN_MHZ[band]:.0f} MHz", file=sys.stderr)
    for band in range(4):
        print(f"vmid{band} = " + " ".join(f"{d * 1e9:.4f}" for d in edges[band]), file=sys.stderr)
    return {**range_figures.figures(table, vdd, loop.OPEN_MHZ),
            **range_figures.vmid_figures(edges)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="band range at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/range"))
    args = parser.parse_args(argv)
    for name, value in run(args.corner, args.folder).items():
        print(f"{name} = {value:.6g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, range_figures.RangeError, loop.BenchError, ValueError) as err:
        print(f"range bench failed: {err}", file=sys.stderr)
        sys.exit(1)
