# ==============================================================================
# range.py               Band range, overlap and margins at one corner
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import loop, range_figures, spicekit

TABLE_FREF_MHZ = 400.0      # longest period, so the slowest band still pairs edges


def run(corner, folder):
    """Forward delay of every band at the seven range points, then the figures."""
    header, cells, vdd = loop.corner_setup(corner)
    points = range_figures.vctrl_points(vdd)
    delays = loop.open_loop(header, cells, vdd, 1e-6 / TABLE_FREF_MHZ, Path(folder), points)
    table = np.array([delays[band] for band in range(4)])
    for band in range(4):
        print(f"d{band} = " + " ".join(f"{d * 1e9:.4f}" for d in table[band]), file=sys.stderr)
    return range_figures.figures(table, vdd)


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
