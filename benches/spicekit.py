# ==============================================================================
# spicekit.py            Corner headers and ngspice runs for the benches
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
ROOT = Path(__file__).resolve().parent.parent

# process, supply, temperature, passives
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs"),
}

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")


class SimulationError(RuntimeError):
    pass


def header(corner="tt", **override):
    """Model and condition lines for a hand-run deck at one corner."""
    c = dict(CORNERS[corner], **override)
    lines = [
        f"* corner {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def signoff_header():
    """The header that signoff hands a command bench, else None."""
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else None


def cells(*names):
    """Include lines for the project's own subcircuit files."""
    return "".join(f".include {ROOT / 'spice' / (n + '.spice')}\n" for n in names)


def plain_deck(name, header, cells, vdd, **params):
    """benches/NAME.sp with the corner, vdd and the cells after its title.

    Each keyword sets the value of the deck's one '.param KEY = ...' line; a
    deck without that line is an error, so a renamed parameter cannot be
    silently left at its default.
    """
    path = ROOT / "benches" / f"{name}.sp"
    if not path.exists():
        raise FileNotFoundError(f"no bench deck {path}")
    title, body = path.read_text().split("\n", 1)
    for key, value in params.items():
        body, count = re.subn(rf"^\.param {re.escape(key)}\s*=\s*\S+",
                              f".param {key} = {value}", body, flags=re.M)
        if count != 1:
            raise ValueError(f"{name}.sp has {count} '.param {key}' lines, not one")
    return f"{title}\n{header}\n.param vdd = {vdd}\n{cells}\n{body}"


def spiceinit():
    # the kit's own .spiceinit reads $PDK, which other kits on this machine also set
    return (
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"osdi '{OSDI}/psp103.osdi'\n"
        f"osdi '{OSDI}/r3_cmc.osdi'\n"
    )


def run(deck, folder, name="bench", timeout=1800):
    """Run one deck in its own folder and return the text it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    try:
        proc = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"],
            cwd=folder, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as err:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from err
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)

    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}, see {folder / name}.log")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low or "failed" in low and "meas" in low:
            raise SimulationError(f"{name}: {line.strip()}")
    return log


def measures(log):
    """Every 'name = number' line of a log, the last one of each name kept."""
    found = {}
    for line in log.splitlines():
        m = MEASURE.match(line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    return found


def read_wrdata(path, names):
    """Columns written by 'wrdata' with 'set wr_singlescale' and 'set wr_vecnames'."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, i + 1]
    return out
