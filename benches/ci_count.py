# ==============================================================================
# ci_count.py            Simulation work of a CI run against its limit
# ==============================================================================

import argparse
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from benches import cpu_table

BUDGET = Path(__file__).with_name("ci_budget.toml")
MILLION = 1e6

COUNT_LINE = re.compile(r"^\s*(Total iterations|Transient iterations|Circuit Equations"
                        r"|Accepted timepoints|Rejected timepoints)\s*=(.*)$", re.M)
KEYS = {"Total iterations": "iterations", "Transient iterations": "transient",
        "Circuit Equations": "equations", "Accepted timepoints": "accepted",
        "Rejected timepoints": "rejected"}
SIGNOFF_DECK = re.compile(r"\bngspice\s+-b\b")


class CountError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# One log
# ------------------------------------------------------------------------------
def read_counts(text, source="log"):
    """ngspice's counts at the end of a run, from the last block it printed.

    Each block is cumulative for the circuit, so the last one covers the run,
    a paused and resumed transient included.
    """
    blocks = []
    for m in COUNT_LINE.finditer(text):
        label, value = m.group(1), m.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise CountError(f"{source}: garbled count line '{m.group(0).strip()}'")
        if label == "Total iterations":
            blocks.append({})
        elif not blocks:
            raise CountError(f"{source}: '{label}' before 'Total iterations'")
        blocks[-1][KEYS[label]] = int(value)
    if not blocks:
        raise CountError(f"{source}: no counts (rusage all or .options acct)")
    last = blocks[-1]
    for key in ("iterations", "transient", "equations"):
        if key not in last:
            raise CountError(f"{source}: the last block of counts has no '{key}' line")
    if last["iterations"] <= 0 or last["equations"] <= 0:
        raise CountError(f"{source}: a zero count")
    return last


def work(text, source="log"):
    """Newton iterations of every analysis times the circuit's equations."""
    counts = read_counts(text, source)
    return counts["iterations"] * counts["equations"]


# ------------------------------------------------------------------------------
# Folders of runs
# ------------------------------------------------------------------------------
def is_ngspice_log(log):
    """A log that spicekit or signoff wrote for one ngspice run."""
    log = Path(log)
    stem = log.name[:-len(".log")]
    if log.with_name(stem + ".sp").exists() and (log.parent / ".spiceinit").exists():
        return True
    command = log.with_name(log.name + ".cmd")
    return command.exists() and bool(SIGNOFF_DECK.search(command.read_text(errors="replace")))


def ngspice_logs(root):
    return [log for log in sorted(Path(root).rglob("*.log")) if is_ngspice_log(log)]


def run_folder(log, root):
    """The bench run that a log belongs to: the command bench above it, else its own folder."""
    for folder in Path(log).parents:
        if (folder / "command.log").exists():
            return folder
        if folder == Path(root):
            break
    return Path(log).parent


def named(key, root):
    """A (part, bench) key of one configuration's folder, under its name."""
    part, bench = key
    name = Path(root).name
    return (name if part == "." else f"{name}/{part}"), bench


def signoff_runs(root):
    """Work of every bench run in one configuration's folder, keyed by run folder.

    Returns a dict of folder -> (part, bench, work, logs) and the errors.
    """
    root = Path(root)
    runs, errors = {}, []
    for command in sorted(root.rglob("command.log")):
        if "spec" in command.relative_to(root).parts[:-1]:
            runs[command.parent] = [*named(cpu_table.group(command, root), root), 0, 0]
    for log in ngspice_logs(root):
        if "spec" not in log.relative_to(root).parts[:-1]:
            continue
        folder = run_folder(log, root)
        if folder not in runs:
            runs[folder] = [*named(cpu_table.group(log, root), root), 0, 0]
        try:
            runs[folder][2] += work(log.read_text(errors="replace"), str(log))
        except CountError as err:
            errors.append(str(err))
        runs[folder][3] += 1
    return {folder: tuple(entry) for folder, entry in runs.items()}, errors


def tests_work(root):
    """Work of the ngspice runs of make test, and the errors."""
    root = Path(root)
    if not root.is_dir():
        return 0, 0, [f"no folder of make test's runs at {root}"]
    total, logs, errors = 0, 0, []
    for log in ngspice_logs(root):
        try:
            total += work(log.read_text(errors="replace"), str(log))
        except CountError as err:
            errors.append(str(err))
        logs += 1
    if not logs:
        errors.append(f"no ngspice log of make test under {root}")
    return total, logs, errors


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
def load_budget(path=BUDGET):
    try:
        budget = tomllib.loads(Path(path).read_text())
        limit = budget["limit"]
        rate, cores, minutes, aim = (float(limit[k]) for k in ("rate", "cores", "minutes", "aim"))
        allowances = budget["allowance"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as err:
        raise CountError(f"unreadable budget {path}: {err!r}") from None
    if min(rate, cores, minutes, aim) <= 0 or aim >= 1:
        raise CountError(f"budget {path}: rate, cores, minutes and aim must be positive, aim below 1")
    for entry in allowances:
        if not isinstance(entry.get("runs"), str) or not isinstance(entry.get("step"), str):
            raise CountError(f"budget {path}: an allowance without its runs or step")
        if not isinstance(entry.get("count"), (int, float)) or entry["count"] <= 0:
            raise CountError(f"budget {path}: allowance '{entry['step']}' needs a positive count")
    return dict(rate=rate, cores=cores, minutes=minutes, aim=aim, allowances=allowances)


def limit_of(budget):
    """Work that fits CI's hard limit on its cores at the measured rate."""
    return budget["rate"] * budget["cores"] * budget["minutes"] * 60


def tally(runs, tests, budget, configs):
    """Work by (part, bench), make test and allowances, with the errors.

    A bench run with no ngspice log needs an allowance of its bench, each
    configuration one for signoff's own work in it ('signoff NAME'), and make
    test one for its Python ('make test').
    """
    errors = []
    allowed = defaultdict(float)
    for entry in budget["allowances"]:
        allowed[entry["runs"]] += entry["count"]
    by_bench = defaultdict(lambda: [0, 0.0])
    for folder, (part, bench, count, logs) in sorted(runs.items()):
        if not logs and bench not in allowed:
            errors.append(f"{folder}: no ngspice log and no allowance for bench {bench}")
        by_bench[(part, bench)][0] += 1
        by_bench[(part, bench)][1] += count + allowed.get(bench, 0.0)
    for config in configs:
        if f"signoff {config}" not in allowed:
            errors.append(f"no allowance for signoff's own work in {config}")
        by_bench[(config, "signoff's own")] = [1, allowed.get(f"signoff {config}", 0.0)]
    if "make test" not in allowed:
        errors.append("no allowance for the Python work of make test")
    by_bench[("make test", "")] = [1, tests + allowed.get("make test", 0.0)]
    return dict(by_bench), errors


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def table(by_bench, cpu, budget):
    limit = limit_of(budget)
    total = sum(work for _, work in by_bench.values())
    lines = [f"{'part':<34} {'bench':<15} {'runs':>5} {'work (M)':>10} {'of limit':>9} "
             f"{'CPU-min':>8} {'longest':>8}"]
    for (part, bench), (runs, count) in sorted(by_bench.items(), key=lambda item: -item[1][1]):
        minutes = cpu.get((part, bench))
        shown = f"{sum(minutes):>8.1f} {max(minutes):>8.1f}" if minutes else ""
        lines.append(f"{part:<34} {bench:<15} {runs:>5} {count / MILLION:>10.0f} "
                     f"{100 * count / limit:>8.1f}% {shown}".rstrip())
    lines.append(f"{'all':<50} {sum(r for r, _ in by_bench.values()):>5} {total / MILLION:>10.0f} "
                 f"{100 * total / limit:>8.1f}% {sum(sum(m) for m in cpu.values()):>8.1f}")
    lines.append(f"CI work: {total / MILLION:.0f} M of a limit of {limit / MILLION:.0f} M "
                 f"({budget['cores']:g} cores for {budget['minutes']:g} minutes at "
                 f"{budget['rate'] / MILLION:.3f} M a CPU-second), "
                 f"{100 * total / limit:.1f}% used, aim {100 * budget['aim']:.0f}%")
    return "\n".join(lines), total, limit


def rates(runs, cpu):
    """Work per CPU-second of each bench, where both are known."""
    work_by = defaultdict(int)
    for part, bench, count, logs in runs.values():
        work_by[(part, bench)] += count
    lines = [f"{'part':<34} {'bench':<15} {'work (M)':>10} {'CPU-s':>9} {'M per CPU-s':>12}"]
    total, total_seconds = 0, 0.0
    for key, count in sorted(work_by.items()):
        seconds = 60 * sum(cpu.get(key, []))
        if seconds <= 0:
            raise CountError(f"{key[0]} {key[1]}: no CPU time to rate")
        shown = f"{count / MILLION / seconds:.4f}" if count else "no ngspice"
        lines.append(f"{key[0]:<34} {key[1]:<15} {count / MILLION:>10.1f} {seconds:>9.1f} {shown:>12}")
        if count:
            total, total_seconds = total + count, total_seconds + seconds
    if not total:
        raise CountError("no ngspice work to rate")
    lines.append(f"{'all with ngspice work':<50} {total / MILLION:>10.1f} {total_seconds:>9.1f} "
                 f"{total / MILLION / total_seconds:>12.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulation work of a CI run against its limit")
    parser.add_argument("roots", nargs="+", help="the folder of each configuration, such as build/signoff/dll")
    parser.add_argument("--tests", help="make test's run folder, such as build/test")
    parser.add_argument("--budget", default=str(BUDGET))
    parser.add_argument("--rates", action="store_true",
                        help="print each bench's work per CPU-second instead, and judge nothing")
    args = parser.parse_args(argv)

    runs, errors, cpu = {}, [], {}
    for root in args.roots:
        found, missed = signoff_runs(root)
        if not found:
            raise CountError(f"no bench run under {root}")
        runs.update(found)
        errors += missed
        cpu.update({named(key, root): minutes for key, minutes in cpu_table.collect(root)[0].items()})
    if args.rates:
        for error in errors:
            print(f"CI count: {error}")
        print(rates(runs, cpu))
        return 1 if errors else 0

    if not args.tests:
        raise CountError("make test's run folder is needed (--tests)")
    budget = load_budget(args.budget)
    tests, _, test_errors = tests_work(args.tests)
    by_bench, tally_errors = tally(runs, tests, budget, [Path(root).name for root in args.roots])
    text, total, limit = table(by_bench, cpu, budget)
    print(text)
    errors += test_errors + tally_errors
    for error in errors:
        print(f"CI count: {error}")
    if total > limit:
        print(f"CI count: work {total / MILLION:.0f} M is over the limit of {limit / MILLION:.0f} M")
    return 1 if errors or total > limit else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CountError, cpu_table.TableError, OSError) as err:
        print(f"CI count failed: {err}", file=sys.stderr)
        sys.exit(1)
