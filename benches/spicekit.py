# ==============================================================================
# spicekit.py            Corner headers and ngspice runs for the benches
# ==============================================================================

import ast
import codecs
import contextlib
import os
import queue
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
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


def save_written(deck):
    """The deck with a .save line of exactly the vectors its wrdata lines write.

    ngspice otherwise keeps every node and branch of the circuit in memory
    for the whole transient, which costs time as well as memory on the long
    closed-loop runs. The waveforms written are unchanged.
    """
    if re.search(r"^\s*\.save\b", deck, re.M | re.I):
        raise ValueError("the deck already has a .save line")
    vectors = []
    for line in re.findall(r"^\s*wrdata\s+\S+\s+(.+)$", deck, re.M | re.I):
        vectors += [v for v in line.split() if v not in vectors]
    if not vectors:
        raise ValueError("the deck writes no vectors with wrdata")
    control = re.search(r"^\s*\.control\s*$", deck, re.M | re.I)
    if not control:
        raise ValueError("the deck has no .control block")
    at = control.start()
    return f"{deck[:at]}.save {' '.join(vectors)}\n{deck[at:]}"


def spiceinit():
    # the kit's own .spiceinit reads $PDK, which other kits on this machine also set
    return (
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"osdi '{OSDI}/psp103.osdi'\n"
        f"osdi '{OSDI}/r3_cmc.osdi'\n"
    )


# ------------------------------------------------------------------------------
# Work counts
# ------------------------------------------------------------------------------
ANALYSIS_CARD = re.compile(r"^\s*\.(tran|op|dc|ac|noise|pz|sens|tf|disto)\b", re.I)
ANALYSIS_COMMAND = re.compile(r"^\s*(run|tran|op|dc|ac|noise|pz|sens|tf|disto)\b", re.I)
COUNT_BREAK = re.compile(r"^\s*(reset|source|remcirc|quit|exit)\b", re.I)
_logs_written = set()


def claim_log(folder, name):
    """Refuse a second run into the same log in one process.

    A run's counts are read from its own log, so a log written over by a
    later run would drop the earlier run's work from CI's count.
    """
    path = (Path(folder) / f"{name}.log").resolve()
    if path in _logs_written:
        raise ValueError(f"{path} already holds the log of a run of this process")
    _logs_written.add(path)


def counted(deck):
    """The deck with ngspice's iteration and equation counts printed at its end.

    A control block that runs the analyses gets 'rusage all' as its last line.
    A deck run from its analysis cards gets '.options acct', which batch mode
    prints after the cards have run. The counts are cumulative for the circuit,
    so the deck must not reset it, load another or quit before the end.
    """
    lines = deck.split("\n")
    starts = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".control")]
    ends = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".endc")]
    if len(starts) > 1 or len(starts) != len(ends) or (starts and ends[0] < starts[0]):
        raise ValueError("the deck needs exactly one .control block, or none")
    control = lines[starts[0] + 1:ends[0]] if starts else []
    cards = [line for i, line in enumerate(lines)
             if ANALYSIS_CARD.match(line) and not (starts and starts[0] < i < ends[0])]
    commands = [line for line in control if ANALYSIS_COMMAND.match(line)]
    breaks = [line.strip() for line in control if COUNT_BREAK.match(line)]
    if breaks:
        raise ValueError(f"'{breaks[0]}' in the control block would lose the run's counts")
    # with .meas lines, batch mode runs the cards again after the control block
    if cards and commands:
        raise ValueError("the deck has analysis cards and analyses in its control block, "
                         "so batch mode can run the cards twice")
    if commands:
        last = [line.strip().lower() for line in control if line.strip() and not line.startswith("*")]
        if last[-1].split() == ["rusage", "all"]:
            return deck
        return "\n".join(lines[:ends[0]] + ["rusage all"] + lines[ends[0]:])
    if not cards:
        raise ValueError("the deck runs no analysis")
    if any(re.match(r"^\s*\.options?\b.*\bacct\b", line, re.I) for line in lines):
        return deck
    at = next((i for i, line in enumerate(lines) if line.strip().lower() == ".end"), len(lines))
    return "\n".join(lines[:at] + [".options acct"] + lines[at:])


# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------
def cpu_minutes():
    """User and system time of this process and of its waited children, in minutes."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def print_cpu_minutes(out=None):
    """The bench's CPU figure, or under signoff the same line in cpu_minutes.txt.

    Under signoff the figure stays out of the output on purpose. It differs
    from run to run, so every sample and every corner would print unlike the
    others, and signoff could no longer see samples that mismatch does not
    reach or corners that a bench does not read.
    """
    line = f"cpu_minutes = {cpu_minutes():.4g}"
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        (Path(folder) / "cpu_minutes.txt").write_text(line + "\n")
    else:
        print(line, file=out or sys.stdout, flush=True)


# ------------------------------------------------------------------------------
# Progress of a transient
# ------------------------------------------------------------------------------
PROGRESS_SWITCH = "BENCH_PROGRESS"
REFERENCE = re.compile(r"^\s*Reference value\s*:\s*(\S*)\s*$")
STOP_LINE = re.compile(r"^tran_stop\s+(\S+)\s*$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[fpnumkgt])?(?:s|sec)?$",
                    re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


class ProgressError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (140n, 3E-07, 2.5meg)."""
    m = NUMBER.match(text.strip())
    if not m:
        raise ProgressError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def card_stop(deck):
    """Stop time of a .tran card, through the deck's .param lines, else None."""
    card = re.search(r"^\s*\.tran\s+\S+\s+(\S+)", deck, re.M | re.I)
    if not card:
        return None
    params = {}
    for m in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*([^;\n]+)", deck, re.M | re.I):
        params[m.group(1).lower()] = m.group(2).strip()
    try:
        return _evaluate(card.group(1), params, 0)
    except (ProgressError, SyntaxError, ZeroDivisionError, RecursionError):
        return None


def _evaluate(text, params, depth):
    if depth > 20:
        raise ProgressError("parameters nest too deep")
    text = text.strip().strip("{}'\"")
    try:
        return spice_number(text)
    except ProgressError:
        pass
    # names and scaled numbers become Python values, then only arithmetic is allowed
    def value(m):
        word = m.group(0)
        if word[0].isdigit() or word[0] == ".":
            return repr(spice_number(word))
        if word.lower() not in params:
            raise ProgressError(f"unknown parameter {word}")
        return repr(_evaluate(params[word.lower()], params, depth + 1))
    python = re.sub(r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*|[A-Za-z_]\w*", value, text)
    tree = ast.parse(python, mode="eval")
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Add, ast.Sub,
               ast.Mult, ast.Div, ast.USub, ast.UAdd)
    if not all(isinstance(node, allowed) for node in ast.walk(tree)):
        raise ProgressError(f"not plain arithmetic: {text}")
    return float(eval(compile(tree, "<param>", "eval")))


def progress_deck(deck):
    """The deck with its stop time echoed before each transient, and a card's stop.

    ngspice prints the simulated time of a running transient, but never its
    stop time, so each control-block tran is preceded by an echo of it.
    """
    lines, inside = [], False
    for line in deck.split("\n"):
        low = line.strip().lower()
        if low.startswith(".control"):
            inside = True
        elif low.startswith(".endc"):
            inside = False
        elif inside:
            m = re.match(r"^\s*tran\s+\S+\s+(\S+)", line, re.I)
            if m:
                lines.append(f"echo tran_stop {m.group(1)}")
        lines.append(line)
    return "\n".join(lines), card_stop(deck)


class Progress:
    """Simulated time of one ngspice run against its stop time, from its output.

    A line is shown each time the run passes another share of its stop time,
    but no sooner than gap_s after the line before, so a run shows a few dozen
    lines at most. Reference values read before a stop time is known (a dc
    sweep, a noise analysis) are not shown.
    """

    def __init__(self, label, stop=None, show=None, share=0.05, gap_s=20.0,
                 clock=time.monotonic):
        self.label = label
        self.stop = stop
        self.show = show or (lambda line: print(line, file=sys.stderr, flush=True))
        self.share = share
        self.gap_s = gap_s
        self.clock = clock
        self.started = clock()
        self.last_shown = None
        self.mark = 0
        self.latest = None
        self.shown = 0
        self.rest = ""

    def feed(self, text):
        """Read more of the run's output and return the simulated times found in it."""
        parts = re.split(r"[\r\n]", self.rest + text)
        self.rest = parts.pop()[-4096:]
        times = []
        for part in parts:
            stop = STOP_LINE.match(part.strip())
            if stop:
                self.stop = spice_number(stop.group(1))
                self.mark = 0
                continue
            m = REFERENCE.match(part)
            if not m:
                continue
            try:
                value = float(m.group(1))
            except ValueError:
                raise ProgressError(f"garbled reference value {part.strip()!r}") from None
            times.append(value)
            self.latest = value
            self._update(value)
        return times

    def _update(self, value):
        if not self.stop or self.stop <= 0:
            return
        mark = int(value / self.stop / self.share)
        now = self.clock()
        if mark <= self.mark or (self.last_shown is not None and now - self.last_shown < self.gap_s):
            return
        self.mark = mark
        self.last_shown = now
        self._line(value, now)

    def finish(self):
        """A closing line with the last simulated time, if any was shown."""
        if self.shown and self.latest is not None:
            self._line(self.latest, self.clock())

    def _line(self, value, now):
        self.shown += 1
        self.show(f"{self.label}: {value * 1e9:.1f} of {self.stop * 1e9:.1f} ns "
                  f"({100 * value / self.stop:.0f}%) after {(now - self.started) / 60:.1f} min")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
JOBS_SWITCH = "BENCH_JOBS"
_slots = threading.Condition()
_running = 0
_last_start = 0.0


def free_cores(loadavg=None, cores=None):
    """Cores with no runnable task now, the reading thread left out."""
    fields = (loadavg if loadavg is not None else Path("/proc/loadavg").read_text()).split()
    if len(fields) < 4 or "/" not in fields[3]:
        raise ValueError(f"unreadable load line {' '.join(fields)!r}")
    runnable = int(fields[3].split("/")[0])
    return (cores or len(os.sched_getaffinity(0))) - (runnable - 1)


def _core_free():
    try:
        return free_cores() >= 1
    except (OSError, ValueError):
        return False


@contextlib.contextmanager
def side_by_side():
    """A slot for one ngspice run of this process.

    The first run always starts, on the core that signoff gives the bench. A
    second run beside it waits until a core is free, so a bench's side-by-side
    decks never crowd a machine that is already busy. A start is also held a
    second behind the last one, so that the count of runnable tasks has seen
    it. BENCH_JOBS=N in the environment allows at most N runs at once.
    """
    global _running, _last_start
    cap = int(os.environ.get(JOBS_SWITCH) or 0)
    with _slots:
        while _running > 0 and ((cap and _running >= cap) or time.monotonic() - _last_start < 1.0
                                or not _core_free()):
            _slots.wait(timeout=2.0)
        _running += 1
        _last_start = time.monotonic()
    try:
        yield
    finally:
        with _slots:
            _running -= 1
            _slots.notify_all()


def _drain(stream, chunks, progress, complaints):
    decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
    while True:
        data = stream.read1(65536)
        if not data:
            break
        chunks.append(data)
        if progress is not None and not complaints:
            # any fault of the display stops it, never the reading, or ngspice would block on a full pipe
            try:
                progress.feed(decoder.decode(data))
            except Exception as err:
                complaints.append(str(err))
                print(f"{progress.label}: progress not shown, {err}", file=sys.stderr, flush=True)


def run(deck, folder, name="bench", timeout=1800):
    """Run one deck in its own folder and return the text it printed.

    The log in the folder holds ngspice's counts and ends with the run's own
    CPU time. With BENCH_PROGRESS=1 in the environment, as the Makefile's
    targets set it, the run's progress is shown on stderr.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = counted(deck)
    claim_log(folder, name)
    progress = None
    if os.environ.get(PROGRESS_SWITCH) == "1":
        deck, stop = progress_deck(deck)
        progress = Progress(str(folder / name), stop)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    out, err, complaints = [], [], []
    expired = threading.Event()
    with side_by_side():
        if progress is not None:
            progress.started = progress.clock()
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE)
        readers = [threading.Thread(target=_drain, args=(proc.stdout, out, progress, complaints)),
                   threading.Thread(target=_drain, args=(proc.stderr, err, None, complaints))]
        for reader in readers:
            reader.start()

        def expire():
            expired.set()
            proc.kill()

        guard = threading.Timer(timeout, expire)
        guard.start()
        try:
            # wait4 gives this run's own CPU time, which a plain wait does not
            _, status, usage = os.wait4(proc.pid, 0)
        except BaseException:
            proc.kill()
            proc.wait()
            raise
        finally:
            guard.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        for reader in readers:
            reader.join()
        proc.stdout.close()
        proc.stderr.close()
    if progress is not None and not complaints:
        progress.finish()

    # as text mode would read it, so every line end is a newline
    log = (b"".join(out) + b"".join(err)).decode(errors="replace")
    log = log.replace("\r\n", "\n").replace("\r", "\n")
    cpu_s = usage.ru_utime + usage.ru_stime
    (folder / f"{name}.log").write_text(log + f"\nngspice cpu time {cpu_s:.2f} s\n")
    if expired.is_set():
        raise SimulationError(f"{name}: ngspice ran past {timeout} s")

    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}, see {folder / name}.log")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low or "failed" in low and "meas" in low:
            raise SimulationError(f"{name}: {line.strip()}")
    return log


# ------------------------------------------------------------------------------
# Runs driven command by command
# ------------------------------------------------------------------------------
SESSION_FAULT = re.compile(r"^\s*(error\b|.*\btoo many args\b|.*\baborted\b|.*timestep too small"
                           r"|.*non-increasing)", re.I)


class Session:
    """One ngspice process in pipe mode, for a bench that steers its own stimulus.

    Each command is followed by an echo of a marker, and its output is what
    ngspice prints before the marker. A transient paused by 'stop when' can be
    read, altered and resumed this way. close() prints ngspice's counts, ends
    the process and writes the transcript with the run's CPU time, as run()
    does. The session keeps its one circuit, so that the counts cover it all.
    """

    def __init__(self, deck, folder, name="bench", timeout=1800, stop=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        claim_log(self.folder, name)
        self.name = name
        self.deadline = time.monotonic() + timeout
        self.timeout = timeout
        self.count = 0
        self.lines = queue.Queue()
        self.transcript = []
        self.progress = None
        if os.environ.get(PROGRESS_SWITCH) == "1" and stop:
            self.progress = Progress(str(self.folder / name), stop)
        (self.folder / ".spiceinit").write_text(spiceinit())
        (self.folder / f"{name}.sp").write_text(deck)
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")

        self.slot = side_by_side()
        self.slot.__enter__()
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.closed = False
        self.command(f"source {name}.sp")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    def _read(self):
        decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
        rest = ""
        while True:
            data = self.proc.stdout.read1(65536)
            if not data:
                break
            rest += decoder.decode(data).replace("\r\n", "\n").replace("\r", "\n")
            *whole, rest = rest.split("\n")
            for line in whole:
                self.lines.put(line)
        if rest:
            self.lines.put(rest)
        self.lines.put(None)

    def command(self, line):
        """Send one command and return what it printed; a fault in it raises."""
        if "\n" in line:
            raise ValueError("one command a line")
        if self.count and COUNT_BREAK.match(line):
            raise ValueError(f"'{line.strip()}' would lose the session's counts")
        self.count += 1
        marker = f"@@done {self.count}"
        self.transcript.append(f"-> {line}")
        try:
            self.proc.stdin.write(f"{line}\necho {marker}\n".encode())
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice ended before '{line[:60]}'") from None
        out = []
        while True:
            left = self.deadline - time.monotonic()
            try:
                text = self.lines.get(timeout=max(left, 0.01))
            except queue.Empty:
                self.proc.kill()
                self.close()
                raise SimulationError(f"{self.name}: ngspice ran past {self.timeout} s") from None
            if text is None:
                self.close()
                raise SimulationError(f"{self.name}: ngspice ended during '{line[:60]}'")
            self.transcript.append(text)
            if text.strip() == marker:
                break
            if self.progress is not None:
                self.progress.feed(text + "\n")
            out.append(text)
        for text in out:
            if SESSION_FAULT.match(text):
                self.close()
                raise SimulationError(f"{self.name}: {text.strip()} (after '{line[:60]}')")
        return "\n".join(out)

    def values(self, *expressions):
        """The values that 'print' gives for each expression, in order."""
        out = self.command(f"print {' '.join(expressions)}")
        found = re.findall(r"=\s*([-+0-9.eE]+)\s*$", out, re.M)
        if len(found) != len(expressions):
            raise SimulationError(f"{self.name}: {len(found)} values for {len(expressions)} "
                                  f"expressions in {out!r}")
        return [float(v) for v in found]

    def close(self):
        """End ngspice and write the transcript; returns its CPU seconds."""
        if self.closed:
            return self.cpu_s
        self.closed = True
        try:
            self.proc.stdin.write(b"rusage all\nquit\n")
            self.proc.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        guard = threading.Timer(max(self.deadline - time.monotonic(), 1.0), self.proc.kill)
        guard.start()
        try:
            _, status, usage = os.wait4(self.proc.pid, 0)
        finally:
            guard.cancel()
            self.slot.__exit__(None, None, None)
        self.proc.returncode = os.waitstatus_to_exitcode(status)
        self.reader.join(timeout=5)
        while True:
            try:
                text = self.lines.get_nowait()
            except queue.Empty:
                break
            if text is not None:
                self.transcript.append(text)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        if self.progress is not None:
            self.progress.finish()
        (self.folder / f"{self.name}.log").write_text(
            "\n".join(self.transcript) + f"\nngspice cpu time {self.cpu_s:.2f} s\n")
        return self.cpu_s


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
