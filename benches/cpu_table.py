# ==============================================================================
# cpu_table.py           CPU minutes of a signoff run, bench by bench
# ==============================================================================

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_minutes = ([-+0-9.eE]+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", re.M)


class TableError(RuntimeError):
    pass


def group(path, root):
    """Part of the run (the configuration, or a fault in it) and bench of one log."""
    parts = Path(path).relative_to(root).parts
    if "spec" not in parts[:-1]:
        raise TableError(f"{path} is in no spec folder")
    at = len(parts) - 2 - parts[-2::-1].index("spec")
    if at + 2 >= len(parts):
        raise TableError(f"{path} names no bench")
    return "/".join(parts[:at]) or ".", parts[at + 1]


def under_command(log, root):
    """Whether a command bench ran in the log's folder or one above it."""
    for folder in Path(log).parents:
        if (folder / "command.log").exists():
            return True
        if folder == Path(root):
            return False
    return False


def collect(root):
    """CPU minutes of every run under root, keyed by part and bench.

    A command bench writes cpu_minutes to cpu_minutes.txt under signoff, and
    prints it when run by hand. A plain deck's log gives ngspice's own
    analysis time, which leaves out the loading of the kit's models.
    Returns the runs and the logs that hold no CPU figure.
    """
    root = Path(root)
    runs, missing = defaultdict(list), []
    for log in sorted(root.rglob("command.log")):
        if "spec" not in log.relative_to(root).parts[:-1]:
            continue
        text = log.read_text(errors="replace")
        figure = log.with_name("cpu_minutes.txt")
        found = FIGURE.findall(figure.read_text(errors="replace") if figure.exists() else text)
        if len(found) != 1:
            missing.append(log)
            continue
        runs[group(log, root)].append(float(found[0]))
    for log in sorted(root.rglob("*.log")):
        if log.name == "command.log" or "spec" not in log.relative_to(root).parts[:-1]:
            continue
        if under_command(log, root):
            continue
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        if found:
            runs[group(log, root)].append(sum(float(f) for f in found) / 60)
    return dict(runs), missing


def table(runs, missing):
    lines = [f"{'part':<24} {'bench':<14} {'runs':>5} {'CPU-min':>9} {'longest':>8}"]
    for (part, bench), minutes in sorted(runs.items(), key=lambda item: -sum(item[1])):
        lines.append(f"{part:<24} {bench:<14} {len(minutes):>5} {sum(minutes):>9.1f} {max(minutes):>8.1f}")
    total = sum(sum(m) for m in runs.values())
    lines.append(f"{'all benches':<39} {sum(len(m) for m in runs.values()):>5} {total:>9.1f}")
    for log in missing:
        lines.append(f"no CPU figure: {log}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes of a signoff run by bench")
    parser.add_argument("root", help="signoff's output folder, such as build/signoff")
    args = parser.parse_args(argv)
    runs, missing = collect(args.root)
    if not runs:
        raise TableError(f"no run with a CPU figure under {args.root}")
    print(table(runs, missing))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError) as err:
        print(f"cpu table failed: {err}", file=sys.stderr)
        sys.exit(1)
