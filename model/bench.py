# ==============================================================================
# bench.py               Model bench: block tables at a corner, then the model
# ==============================================================================

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

from benches import spicekit
from model import characterise, dll_model, noise


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-domain model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--params", default=None, help="saved tables, no simulation")
    parser.add_argument("--save", default=None, help="copy the tables to this file")
    args = parser.parse_args(argv)

    if args.params:
        params = json.loads(Path(args.params).read_text())
    else:
        params = characterise.characterise(args.corner, Path(args.folder))
    if args.save:
        shutil.copyfile(Path(args.folder) / "params.json", args.save)

    for name, value in dll_model.figures(params).items():
        print(f"{name} = {value:.6g}")
    windows = dll_model.checker_table(params.get("checker"))
    for index, mhz in enumerate(windows["mhz"]):
        for side in ("lead", "lag"):
            print(f"checker_{side}_{mhz:.0f}_ps = {windows[side + '_s'][index] * 1e12:.4g}")
    wake = params["wake"]
    for name in ("rx_s", "line_s", "prechg_s", "pump_s"):
        print(f"wake_{name[:-2]}_ns = {wake[name] * 1e9:.4g}")
    print(f"c_vctrl_pf = {params['c_vctrl'] * 1e12:.4g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, characterise.CharacteriseError, dll_model.ModelError,
            noise.NoiseError, ValueError, KeyError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
