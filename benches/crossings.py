# ==============================================================================
# crossings.py           Range bench at the crossings of the corners
# ==============================================================================

import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import spicekit

ROOT       = spicekit.ROOT
CONFIG     = ROOT / "signoff" / "dll.toml"
BENCH      = "range"
FREF_MHZ   = 500
SEED       = 1
TIMEOUT_S  = 3600

# name: transistors, passives (res, cap, hbt), vdd, temperature
CROSSINGS = {
    "slow_cold":    dict(process="ss", passives="wcs", vdd=1.14, temp=-40),
    "fast_hot_low": dict(process="ff", passives="bcs", vdd=1.14, temp=125),
    "ss_bcs":       dict(process="ss", passives="bcs", vdd=1.14, temp=125),
    "ff_wcs":       dict(process="ff", passives="wcs", vdd=1.26, temp=-40),
}

ABOUT = {
    "slow_cold":    "ss transistors, wcs passives, cold",
    "fast_hot_low": "ff transistors, bcs passives, hot, low supply",
    "ss_bcs":       "ss transistors, bcs passives",
    "ff_wcs":       "ff transistors, wcs passives",
}

# figures the range bench prints, in the order of the table
FIGURES = [
    ("fmax_mhz",          "Highest frequency, band 0 at the window top (MHz)",       "{:.1f}"),
    ("fmin_mhz",          "Lowest frequency, band 3 at the window bottom (MHz)",     "{:.1f}"),
    ("overlap_pct",       "Least overlap of adjacent bands (%)",                     "{:.1f}"),
    ("margin_top_mv",     "Band 0 lock point at 600 MHz below the window top (mV)",  "{:.1f}"),
    ("margin_bottom_mv",  "Band 3 lock point at 400 MHz above the window bottom (mV)", "{:.1f}"),
    ("reach_ratio",       "Reach ratio, largest over the bands",                     "{:.3f}"),
    ("vmid_delay_max_ns", "Longest first-edge delay at v_mid, 600 MHz (ns)",         "{:.3f}"),
    ("vmid_delay_band",   "Band of that delay",                                      "{:.0f}"),
    ("vmid_room_ps",      "Two periods at 600 MHz less that delay (ps)",             "{:.1f}"),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner of a crossing
# ------------------------------------------------------------------------------
def header(name, process, passives, vdd, temp, models=None):
    """Model and condition lines of a crossing, built as signoff builds a corner's.

    Transistors and diodes take the process section, the resistors, capacitors
    and HBTs the passives section, and vddd follows vdd.
    """
    models = Path(models or spicekit.MODELS)
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={SEED} ",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".param fref_mhz={FREF_MHZ}",
        f".param vddd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def bench_cells(config=CONFIG):
    """The cells that signoff gives the range bench."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    for bench in benches:
        if bench.get("name") == BENCH:
            cells = bench.get("cell")
            return [cells] if isinstance(cells, str) else list(cells)
    raise RecordError(f"{config} has no bench {BENCH}")


def environment(name, crossing, folder):
    """The variables that signoff sets for a command bench, for one crossing."""
    vdd = crossing["vdd"]
    return {
        "SIGNOFF_CORNER":   name,
        "SIGNOFF_PROCESS":  crossing["process"],
        "SIGNOFF_VDD":      f"{vdd:g}",
        "SIGNOFF_TEMP":     f"{crossing['temp']:g}",
        "SIGNOFF_SEED":     str(SEED),
        "SIGNOFF_FREF_MHZ": str(FREF_MHZ),
        "SIGNOFF_VDDD":     f"{vdd:g}",
        "SIGNOFF_HEADER":   str(Path(folder) / "header.spice"),
        "SIGNOFF_NETLIST":  str(Path(folder) / "cells.spice"),
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def commit():
    """The commit checked out, with 'working copy of' when tracked files differ."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as err:
        raise RecordError(f"no git commit to record: {err}") from None
    return f"working copy of commit {head}" if dirty else f"commit {head}"


def run_crossing(name, folder, made_by, timeout=TIMEOUT_S):
    """Run the range bench at one crossing in its own folder and keep its outcome there.

    The bench runs as signoff runs a command bench, with one ngspice process
    at a time, so that two crossings side by side hold two processes at most.
    SIGNOFF_DIR stays unset, so the bench prints its CPU time with its figures.
    """
    crossing = CROSSINGS[name]
    # the folder is emptied first, so that no file of an earlier run is read as this one's
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(name, **crossing))
    (folder / "cells.spice").write_text(f"* The cells of bench {BENCH}\n"
                                        + spicekit.cells(*bench_cells()))

    # paths inside the project are handed over relative to its root, where the bench starts
    place = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    settings = dict(environment(name, crossing, place), BENCH_JOBS="1")
    command = [sys.executable, "-m", f"benches.{BENCH}", "--folder", str(place)]
    shown = " ".join([*(f"{k}={shlex.quote(v)}" for k, v in settings.items()),
                      "python3", *command[1:]])
    env = dict(os.environ, **settings)
    env.pop("SIGNOFF_DIR", None)

    started = time.monotonic()
    expired = threading.Event()
    with open(folder / "stdout.txt", "wb") as out, open(folder / "stderr.txt", "wb") as err:
        proc = subprocess.Popen(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                stdout=out, stderr=err, start_new_session=True)

        def expire():
            expired.set()
            try:
                os.killpg(proc.pid, 9)
            except ProcessLookupError:
                pass

        guard = threading.Timer(timeout, expire)
        guard.start()
        try:
            # wait4 gives the CPU of the bench and of every ngspice run it waited for
            _, code, usage = os.wait4(proc.pid, 0)
        finally:
            guard.cancel()
        proc.returncode = os.waitstatus_to_exitcode(code)
    status = {
        "crossing":     name,
        "command":      shown,
        "made_by":      made_by,
        "returncode":   proc.returncode,
        "timed_out":    expired.is_set(),
        "cpu_minutes":  (usage.ru_utime + usage.ru_stime) / 60,
        "wall_minutes": (time.monotonic() - started) / 60,
    }
    (folder / "status.json").write_text(json.dumps(status, indent=1) + "\n")
    return status


def run_all(names, base, made_by, jobs):
    def one(name):
        print(f"crossing {name}: started", file=sys.stderr, flush=True)
        status = run_crossing(name, Path(base) / name, made_by)
        print(f"crossing {name}: exit {status['returncode']} after "
              f"{status['wall_minutes']:.1f} min", file=sys.stderr, flush=True)
        return status

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, names))


# ------------------------------------------------------------------------------
# Figures and rows
# ------------------------------------------------------------------------------
def parse_figures(text):
    """The bench's figures from its output, and a complaint for each one not read.

    A figure is read only from a line 'name = number' with a finite number.
    A figure missing, printed twice with different values, or garbled is
    left out and named in the complaints.
    """
    wanted = {name for name, _, _ in FIGURES}
    seen = {}
    complaints = []
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if not m or m.group(1) not in wanted:
            continue
        name, raw = m.groups()
        try:
            value = float(raw)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            complaints.append(f"{name} garbled ({raw!r})")
            seen[name] = None
            continue
        if name in seen and seen[name] is not None and seen[name] != value:
            complaints.append(f"{name} printed twice ({seen[name]:g}, {value:g})")
            seen[name] = None
            continue
        if name not in seen:
            seen[name] = value
    figures = {name: value for name, value in seen.items() if value is not None}
    for name, _, _ in FIGURES:
        if name not in seen:
            complaints.append(f"{name} missing")
    return figures, complaints


def rows(config=CONFIG):
    """The specification rows that read the range bench, from the configuration."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    includes = data.get("include", [])
    specs = []
    for path in [includes] if isinstance(includes, str) else includes:
        specs += [(spec, "specification")
                  for spec in tomllib.loads((ROOT / path).read_text()).get("spec", [])]
    specs += [(spec, "project") for spec in data.get("spec", [])]
    found = []
    for spec, source in specs:
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench != BENCH:
            continue
        if "min" not in spec and "max" not in spec:
            raise RecordError(f"row {spec['name']} has no limit")
        found.append(dict(name=spec["name"], figure=figure, min=spec.get("min"),
                          max=spec.get("max"), unit=spec.get("unit", ""), source=source))
    if not found:
        raise RecordError(f"no row of {config} reads bench {BENCH}")
    return found


def judge(row, figures):
    """(met, shortfall) of one row, the shortfall negative when met.

    A figure not read is never met.
    """
    value = figures.get(row["figure"])
    if value is None:
        return False, None
    shorts = []
    if row["min"] is not None:
        shorts.append(row["min"] - value)
    if row["max"] is not None:
        shorts.append(value - row["max"])
    short = max(shorts)
    return short <= 0, short


def bench_failure(status, stderr):
    """Why the bench run failed, or None."""
    if status is None:
        return "no record of the run"
    if status.get("timed_out"):
        return f"ran past {TIMEOUT_S} s"
    if status.get("returncode") != 0:
        said = [line.strip() for line in stderr.splitlines() if "failed" in line.lower()]
        tail = said[-1] if said else (stderr.strip().splitlines() or ["no message"])[-1]
        return f"bench exited {status.get('returncode')}: {tail}"
    return None


def outcome(folder, table_rows):
    """Figures, row verdicts and the failures of one run folder."""
    folder = Path(folder)
    status = None
    if (folder / "status.json").exists():
        status = json.loads((folder / "status.json").read_text())
    stdout = (folder / "stdout.txt").read_text(errors="replace") if (folder / "stdout.txt").exists() else ""
    stderr = (folder / "stderr.txt").read_text(errors="replace") if (folder / "stderr.txt").exists() else ""

    failures = []
    failed_bench = bench_failure(status, stderr)
    if failed_bench:
        failures.append(failed_bench)
    figures, complaints = parse_figures(stdout)
    # a failed bench prints no figures, so only its own reason is given
    if not failed_bench or figures:
        failures += complaints
    verdicts = {row["name"]: judge(row, figures) for row in table_rows}
    missed = [name for name, (met, short) in verdicts.items() if not met and short is not None]
    if missed:
        failures.append("missed " + ", ".join(missed))
    if not failures and not all(met for met, _ in verdicts.values()):
        failures.append("a row was not judged")
    return dict(status=status or {}, figures=figures, verdicts=verdicts, failures=failures,
                passed=not failures)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def unit_text(row):
    return "%" if row["unit"] == "%" else f" {row['unit']}" if row["unit"] else ""


def limit_text(row):
    unit = unit_text(row)
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"{row['min']:g}{unit} or more"
    return f"{row['max']:g}{unit} or less"


def verdict_text(row, verdict, fmt):
    met, short = verdict
    if short is None:
        return "failed, not measured"
    unit = unit_text(row)
    if met:
        return f"met by {fmt.format(-short)}{unit}"
    return f"missed by {fmt.format(short)}{unit}"


def table(names, outcomes, table_rows, generator="benches/crossings.py"):
    """doc/crossings.md from the outcomes of the runs."""
    formats = {name: fmt for name, _, fmt in FIGURES}
    made = sorted({o["status"].get("made_by", "unknown") for o in outcomes.values()})
    out = [
        "# Range at the crossings of the corners",
        "",
        f"This file is generated by {generator} (`make crossings`) from its run folders "
        "under build/crossings/, and is not edited by hand.",
        "",
        "The range bench (benches/range.py) runs at each crossing below exactly as "
        "signoff runs it at a corner, with the crossing's model header and the bench's "
        "cells handed over in SIGNOFF_HEADER and SIGNOFF_NETLIST. The header takes the "
        "kit's sections as signoff does: mos and dio from the transistor corner, res, "
        "cap and hbt from the passives. Every figure is from the schematic "
        f"(hand-written subcircuits in spice/), made by `make crossings` at "
        f"{', '.join(made)}.",
        "",
        "## 1. Crossings",
        "",
        "The four crossings are listed below.",
        "",
        "| Crossing | Transistors | Passives (res, cap, hbt) | vdd (V) | Temperature (C) |",
        "|---|---|---|---|---|",
    ]
    for name in names:
        c = CROSSINGS[name]
        out.append(f"| {name} | {c['process']} | {c['passives']} | {c['vdd']:g} | {c['temp']:g} |")

    out += ["", "## 2. Figures", "",
            "The figures of every run are given below. A run that failed prints none.", "",
            "| Figure | " + " | ".join(names) + " |",
            "|---|" + "---|" * len(names)]
    for figure, about, fmt in FIGURES:
        cells = []
        for name in names:
            value = outcomes[name]["figures"].get(figure)
            cells.append("not read" if value is None else fmt.format(value))
        out.append(f"| {about} | " + " | ".join(cells) + " |")

    out += ["", "## 3. Rows", "",
            "Each row of the specification and of the project's own that reads the range "
            "bench is judged below at every crossing, against its limit in signoff/dll.toml "
            "and signoff/dll.limits.toml.", "",
            "| Row | Of | Figure | Limit | " + " | ".join(names) + " |",
            "|---|---|---|---|" + "---|" * len(names)]
    for row in table_rows:
        cells = [verdict_text(row, outcomes[name]["verdicts"][row["name"]],
                              formats.get(row["figure"], "{:.3g}")) for name in names]
        out.append(f"| {row['name']} | {row['source']} | {row['figure']} | {limit_text(row)} | "
                   + " | ".join(cells) + " |")

    out += ["", "## 4. Runs", "",
            "The outcome of each run is given below, with the CPU time of the bench and "
            "of the ngspice runs it waited for.", "",
            "| Crossing | Outcome | CPU minutes | Wall minutes | Reason |",
            "|---|---|---|---|---|"]
    for name in names:
        o = outcomes[name]
        status = o["status"]
        cpu = status.get("cpu_minutes")
        wall = status.get("wall_minutes")
        reason = "; ".join(o["failures"]) if o["failures"] else ""
        out.append(f"| {name} | {'passed' if o['passed'] else 'failed'} | "
                   f"{'' if cpu is None else f'{cpu:.2f}'} | "
                   f"{'' if wall is None else f'{wall:.1f}'} | {reason.replace('|', '/')} |")
    total = sum(o["status"].get("cpu_minutes") or 0 for o in outcomes.values())
    out += ["", f"The runs took {total:.2f} CPU-minutes in all. Each ran as",
            "", "```"]
    for name in names:
        out.append(outcomes[name]["status"].get("command", f"{name}: no record of the run"))
    out += ["```", ""]
    return "\n".join(out)


def record(names, base, path):
    table_rows = rows()
    outcomes = {name: outcome(Path(base) / name, table_rows) for name in names}
    Path(path).write_text(table(names, outcomes, table_rows))
    return outcomes


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="range bench at the crossings of the corners")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--record", action="store_true",
                        help="write the table from the run folders, running nothing")
    args = parser.parse_args(argv)

    if not args.record:
        made_by = commit()
        run_all(args.only, args.folder, made_by, max(1, args.jobs))
    outcomes = record(list(CROSSINGS), args.folder, args.table)

    failed = [name for name, o in outcomes.items() if not o["passed"]]
    for name, o in outcomes.items():
        print(f"{name}: {'passed' if o['passed'] else 'failed, ' + '; '.join(o['failures'])}")
    print(f"{len(failed)} of {len(outcomes)} crossings failed, table in {args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as err:
        print(f"crossings failed: {err}", file=sys.stderr)
        sys.exit(2)
