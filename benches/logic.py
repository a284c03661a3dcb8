# ==============================================================================
# logic.py               Icarus run of the dll_ctrl bench and its reset test
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import spicekit

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/dll_ctrl.sv", "tb/loop_model.sv", "tb/dll_ctrl_tb.sv"]
FIGURES = ("cases", "failures", "unknown_outputs")
HANG_GUARD_S = 600           # the run takes seconds; this only catches a hang


class LogicError(RuntimeError):
    pass


def parse(text):
    """The three figures of the bench's last lines; every one must be there once."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if m and m.group(1) in FIGURES:
            if m.group(1) in found:
                raise LogicError(f"{m.group(1)} printed twice")
            found[m.group(1)] = int(m.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError("the bench printed no " + ", ".join(missing))
    return found


def run(folder, root=ROOT):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    root = Path(root)
    sources = [str(root / s) for s in SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(root / "tb"),
                            "-o", str(folder / "tb.vvp"), *sources],
                           capture_output=True, text=True, timeout=HANG_GUARD_S)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError("iverilog failed:\n" + build.stdout + build.stderr)
    sim = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], cwd=folder,
                         capture_output=True, text=True, timeout=HANG_GUARD_S)
    (folder / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise LogicError(f"vvp exited {sim.returncode}")
    return sim.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="dll_ctrl bench in Icarus")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args(argv)
    out = run(args.folder)
    for line in out.splitlines():
        if line.startswith("FAIL") or line.startswith("unknown output"):
            print(line, file=sys.stderr)
        elif line.startswith(("case ", "wake ", "search ")):
            print(line)
    for name, value in parse(out).items():
        print(f"{name} = {value}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, subprocess.TimeoutExpired, OSError) as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        sys.exit(1)
