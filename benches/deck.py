# ==============================================================================
# deck.py                Runs one plain bench deck at a corner by hand
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from benches import spicekit

LEAF_CELLS = ["dll_rx", "dll_pfd", "dll_cp", "dll_lf", "dll_vcdl", "dll_spine_drv",
              "dll_spine", "dll_div4", "dll_chk", "dll_decap", "dll_buf_load"]


def context(corner="tt"):
    """Model header, cell netlist and vdd: signoff's when it runs the bench."""
    if os.environ.get("SIGNOFF_NETLIST"):
        head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        head += f".param vdd={vdd}\n"
    else:
        head = spicekit.header(corner)
        cells = spicekit.cells(*LEAF_CELLS)
        vdd = spicekit.CORNERS[corner]["vdd"]
    return head, cells + spicekit.cells("dll_core"), vdd


def compose(deck_text, corner="tt", fref_mhz=500.0, seed=None):
    """The deck with a corner header, the leaf cells and dll_core after its title."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("a deck starts with its title line")
    head, cells, _ = context(corner)
    head += f".param fref_mhz={fref_mhz}\n"
    if seed is not None:
        head += f".option seed={int(seed)}\n"
    return "\n".join([lines[0], head + cells] + lines[1:]) + "\n"


def run_log(name, corner="tt", fref_mhz=500.0, folder=None, seed=None):
    """Run benches/NAME.sp in its own folder and return the folder and the log."""
    deck = spicekit.ROOT / "benches" / f"{name}.sp"
    if not deck.exists():
        raise FileNotFoundError(f"no bench deck {deck}")
    folder = Path(folder or f"build/deck/{name}_{corner}_{fref_mhz:g}")
    log = spicekit.run(compose(deck.read_text(), corner, fref_mhz, seed), folder, name)
    return folder, log


def run(name, corner="tt", fref_mhz=500.0, folder=None, seed=None):
    return spicekit.measures(run_log(name, corner, fref_mhz, folder, seed)[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench deck at a corner")
    parser.add_argument("deck", help="deck name in benches/, without .sp")
    parser.add_argument("--corner", default="tt", choices=sorted(spicekit.CORNERS))
    parser.add_argument("--fref-mhz", type=float, default=500.0)
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)

    found = run(args.deck, args.corner, args.fref_mhz, args.folder, args.seed)
    if not found:
        raise spicekit.SimulationError("the deck printed no measure")
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, FileNotFoundError, ValueError) as err:
        print(f"deck failed: {err}", file=sys.stderr)
        sys.exit(1)
