# ==============================================================================
# stage_schematic.py     Stage schematic for LVS, without its wire estimate
# ==============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "spice" / "dll_vcdl.spice"
TARGET = ROOT / "layout" / "dll_vcdl_stage.spice"
STAGE = "dll_vcdl_stage"
LINE = "dll_vcdl"
ROW = "dll_vcdl_row"
PORTS = "in out pbias nbias band0 band1 vdd vss"

BANNER = f"""\
* ==============================================================================
* dll_vcdl_stage.spice   Line stage and row of eight for LVS, no wire estimate
* ==============================================================================
* Written by layout/stage_schematic.py from spice/dll_vcdl.spice: do not edit.
* LVS refuses ideal capacitors, so the stage's cwire lines are left out. The
* row holds the line's own stage instances with the bias nets as ports.
"""


class SchematicError(RuntimeError):
    pass


def stage_without_wires(text):
    """The stage subcircuit of the line's schematic, less its ideal wire capacitors."""
    match = re.search(rf"^\.subckt\s+{STAGE}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise SchematicError(f"no subcircuit {STAGE}")
    kept, dropped = [], []
    for line in match.group(0).splitlines():
        if re.match(r"^\s*cwire\w*\s", line, re.I):
            dropped.append(line.split()[0])
        else:
            kept.append(line)
    if not dropped:
        raise SchematicError(f"{STAGE} carries no wire estimate to drop")
    return "\n".join(kept) + "\n", dropped


def row_of_stages(text):
    """The line's stage instances as a subcircuit of their own."""
    match = re.search(rf"^\.subckt\s+{LINE}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise SchematicError(f"no subcircuit {LINE}")
    stages = [line for line in match.group(0).splitlines()
              if re.match(rf"^\s*x\d+\s.*\b{STAGE}\s*$", line, re.I)]
    if len(stages) != 8:
        raise SchematicError(f"{LINE} has {len(stages)} stage instances, not 8")
    return f".subckt {ROW} {PORTS}\n" + "\n".join(stages) + f"\n.ends {ROW}\n"


def main():
    text = SOURCE.read_text()
    body, dropped = stage_without_wires(text)
    row = row_of_stages(text)
    TARGET.write_text(f"{BANNER}* Dropped: {' '.join(dropped)}\n\n{body}\n{row}")
    print(f"{TARGET.relative_to(ROOT)}: dropped {' '.join(dropped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
