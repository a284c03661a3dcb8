# ==============================================================================
# checker.py             Checker windows and flags through both receivers
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import chk, loop, spicekit

# the first search has no guess, so it runs at the shortest period
FREQS_MHZ   = (600.0, 500.0, 400.0)
LOCK_CYCLES = 1             # zero error at the start of the run
FINE_START  = 50            # smallest error applied; a smaller window reads as zero
FINE_PS     = 10            # step up to 150 ps, where the lead windows lie
MID_PS      = 20            # step from 150 ps to the flag threshold
COARSE_PS   = 200           # step from the flag threshold to half a period
FLAG_PS     = 300
WINDOW_LOW  = 60            # the window rows' limits, for picking the worst frequency
WINDOW_HIGH = 300
START_S     = 2e-9          # first reference edge
READ_LEAD   = 0.5           # lead_ok read for the walk, periods after the edge
READ_LAG    = 0.8           # lag_ok read for the walk
GUARD_S     = 100e-12       # new source corners at least this far after a pause
HOLD_S      = 40e-12        # spare corner of each source after a pause
PROBES      = ["ref", "fb", "lead_ok", "lag_ok", "pass", "sref", "sfb"]


# ------------------------------------------------------------------------------
# Error ladder
# ------------------------------------------------------------------------------

def grid():
    """Errors in ps below the flag threshold, where the window edges are searched."""
    return ([float(e) for e in range(FINE_START, 151, FINE_PS)]
            + [float(e) for e in range(150 + MID_PS, FLAG_PS, MID_PS)])


def flag_errors(period):
    """Errors in ps from the flag threshold to half a period, every one applied."""
    half = round(period * 1e12 / 2, 3)
    coarse = list(range(FLAG_PS, int(half), COARSE_PS))
    if half - coarse[-1] < COARSE_PS / 4:
        coarse.pop()
    return [float(e) for e in coarse] + [half]


class EdgeSearch:
    """Last passing index of a ladder that passes up to one point and fails above it.

    Without a guess the unknown range is halved. A guess is tested first, and
    the search then strides away from it by 1, 2, 4 and so on until the edge
    is bracketed, and halves from there. -1 stands for none passing and the
    ladder's length for none failing. A later answer for the same index
    replaces the earlier one.
    """

    def __init__(self, size, guess=None):
        if size < 1:
            raise ValueError("an empty ladder")
        self.size = size
        self.guess = None if guess is None else min(max(int(guess), 0), size - 1)
        self.results = {}

    @property
    def low(self):
        return max((i for i, passed in self.results.items() if passed), default=-1)

    @property
    def high(self):
        return min((i for i, passed in self.results.items() if not passed), default=self.size)

    def next(self):
        """Index to test next, or None once the edge is found or the answers contradict."""
        low, high = self.low, self.high
        if high - low <= 1:
            return None
        if self.guess is None:
            return (low + high) // 2
        if self.guess not in self.results:
            return self.guess
        if high == self.size:
            return min(2 * low - self.guess + 1, high - 1)
        if low == -1:
            return max(2 * high - self.guess - 1, low + 1)
        return (low + high) // 2

    def record(self, index, passed):
        if not 0 <= index < self.size:
            raise ValueError(f"index {index} is outside the ladder")
        self.results[index] = bool(passed)

    @property
    def edge(self):
        """Last passing index below the first failing one."""
        if self.next() is not None:
            raise ValueError("the edge is not bracketed yet")
        return min(self.low, self.high - 1)


# ------------------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------------------

@dataclass
class Cycle:
    mhz: float
    period: float
    error_ps: float
    sign: int = 0           # +1 or -1 for a searched error, 0 for a fixed one
    lead_in: bool = False   # sets the flags' state before a searched error, not read
    pause: bool = False     # the run pauses in this cycle and the walk is answered


def walk():
    """Error of every reference cycle, answered with the flags read in paused cycles.

    At each frequency the feedback lags through the searched edge and the
    flag errors up to half a period, then leads from half a period down
    through the flag errors and the searched lead edge. Later frequencies
    start their searches at the edges found before.

    A paused cycle is answered with its own lead_ok or lag_ok, when it is
    searched, and with pass, which holds the registered result of the cycle
    before. The search follows the early flag at once and replaces it with
    the registered one a cycle later, because a sampler near its edge can
    resolve after the walk has read it.

    A sampler near its setup time resolves by the state it held, so every
    searched lag follows a passing cycle and every searched lead a failing
    one, as in a walk through every error. Where the search left the other
    state, a zero error or a 300 ps lead goes first and is not read.
    """
    ladder = grid()
    edges = {+1: None, -1: None}
    searched = []

    def emit(cycle):
        cycle.pause = cycle.sign != 0 or bool(searched)
        reply = yield cycle
        if cycle.pause:
            if reply is None:
                raise ValueError("a paused cycle was not answered")
            flag, before = reply
            if searched:
                search, index = searched.pop()
                search.record(index, before)
        return reply

    for n, mhz in enumerate(FREQS_MHZ):
        period = 1e-6 / mhz
        if n == 0:
            for _ in range(LOCK_CYCLES):
                yield from emit(Cycle(mhz, period, 0.0))
        for sign in (+1, -1):
            flags = [sign * e for e in flag_errors(period)]
            if sign < 0:
                for e in reversed(flags):
                    yield from emit(Cycle(mhz, period, e))
            # after a zero error every flag passes, after the lead flags lead_ok fails
            previous = sign > 0
            guess = edges[sign]
            if sign < 0 and guess is not None:
                guess += 1
            search = EdgeSearch(len(ladder), guess)
            while True:
                while (index := search.next()) is not None:
                    if previous != (sign > 0):
                        yield from emit(Cycle(mhz, period, 0.0 if sign > 0 else -float(FLAG_PS),
                                              lead_in=True))
                    flag, _ = yield from emit(Cycle(mhz, period, sign * ladder[index], sign))
                    if flag is None:
                        raise ValueError("a searched error was not answered")
                    search.record(index, flag)
                    searched.append((search, index))
                    previous = bool(flag)
                # the next cycle, the first lag flag or a zero error, reads the last pass
                yield from emit(Cycle(mhz, period, flags[0] if sign > 0 else 0.0))
                previous = sign < 0
                if search.next() is None:
                    break
            edges[sign] = search.edge
            if sign > 0:
                for e in flags[1:]:
                    yield from emit(Cycle(mhz, period, e))


def read_time(cycle, edge):
    """When the walk reads the flags of a paused cycle."""
    if cycle.sign > 0:
        return edge + READ_LAG * cycle.period
    return edge + READ_LEAD * cycle.period


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

class Source:
    """Corners of one PWL clock source, added one rise at a time."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.corners = [(0.0, 0.0)]
        self.rises = []

    def rise(self, t, period):
        fall = t + period / 2
        new = [(t - chk.EDGE / 2, 0.0), (t + chk.EDGE / 2, self.vdd),
               (fall - chk.EDGE / 2, self.vdd), (fall + chk.EDGE / 2, 0.0)]
        if new[0][0] <= self.corners[-1][0]:
            raise ValueError(f"a rise at {t * 1e9:.4f} ns overlaps the pulse before it")
        self.corners += new
        self.rises.append(t)

    def hold(self, t):
        """A corner at t that keeps the level, at least HOLD_S after the last one."""
        t = max(t, self.corners[-1][0] + HOLD_S)
        self.corners.append((t, self.corners[-1][1]))

    def pwl(self, after=None):
        """PWL text of the corners, or of those from the segment holding 'after'."""
        corners = self.corners
        if after is not None:
            first = max(i for i, (t, _) in enumerate(corners) if t <= after)
            corners = corners[first:]
            if corners[0][0] > 0:
                corners = [(0.0, corners[0][1])] + corners
        return " ".join(f"{chk.femto(t)} {v:.4g}" for t, v in corners)


class Stimulus:
    """Reference and feedback sources for the walk, one reference cycle at a time."""

    def __init__(self, vdd, start=START_S):
        self.ref = Source(vdd)
        self.fb = Source(vdd)
        self.next_edge = start
        self.cycles = []

    def add(self, cycle):
        """Append one cycle and return its reference edge."""
        edge = self.next_edge
        self.ref.rise(edge, cycle.period)
        fb = edge + cycle.error_ps * 1e-12
        # at half a period the lag of one edge and the lead of the next are one feedback edge
        if not self.fb.rises or fb - self.fb.rises[-1] > cycle.period / 4:
            self.fb.rise(fb, cycle.period)
        self.cycles.append((cycle, edge))
        self.next_edge = edge + cycle.period
        return edge

    def mark(self):
        return len(self.ref.corners), len(self.fb.corners)

    def first_corner(self, mark):
        """Earliest corner added since mark, or None."""
        new = self.ref.corners[mark[0]:] + self.fb.corners[mark[1]:]
        return min(t for t, _ in new) if new else None

    def end(self):
        """Run's end, once the pass flag of the last cycle is registered and read."""
        cycle, edge = self.cycles[-1]
        return edge + cycle.period


def source(vdd, rises, periods):
    """Non-inverted PWL whose output rises at each time, high for half its period."""
    points = [(0.0, 0.0)]
    for t, period in zip(rises, periods):
        fall = t + period / 2
        points += [(t - chk.EDGE / 2, 0.0), (t + chk.EDGE / 2, vdd),
                   (fall - chk.EDGE / 2, vdd), (fall + chk.EDGE / 2, 0.0)]
    return " ".join(f"{chk.femto(t)} {v:.4g}" for t, v in points)


def deck(header, cells, vdd, stop):
    """checker.sp with the corner, the cells and the longest run the walk can need."""
    return spicekit.plain_deck("checker", header, cells, vdd, t_stop=f"{stop:.6e}")


def longest_run(start=START_S):
    """End of a walk in which every searched error is tested after a lead-in, an upper bound."""
    t = start
    tests = len(grid())
    for mhz in FREQS_MHZ:
        period = 1e-6 / mhz
        t += (LOCK_CYCLES + 4 * tests + 2 * len(flag_errors(period)) + 2) * period
    return t + period


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def steer(session, vdd):
    """Walk in a paused transient; returns the stimulus and the registered pass by cycle."""
    stim = Stimulus(vdd)
    answers = {}
    gen = walk()
    cycle = next(gen)
    paused = None
    while True:
        mark = stim.mark()
        while cycle is not None:
            stim.add(cycle)
            if cycle.pause:
                break
            cycle = next(gen, None)

        at = read_time(cycle, stim.cycles[-1][1]) if cycle is not None else stim.end()
        if cycle is not None:
            # A PWL source schedules a breakpoint only as it passes a corner,
            # and nothing once past its last one. A spare corner after the
            # pause gets the corners added during the pause scheduled.
            stim.ref.hold(at + HOLD_S)
            stim.fb.hold(at + HOLD_S)
        if paused is None:
            session.command(f"alter @vref[pwl] = [ {stim.ref.pwl()} ]")
            session.command(f"alter @vfb[pwl] = [ {stim.fb.pwl()} ]")
            session.command(f"stop when time > {at:.9e}")
            session.command("tran $&t_step $&t_end 0 $&t_step")
        else:
            first = stim.first_corner(mark)
            if first is not None and first < paused + GUARD_S:
                raise ValueError(f"a corner at {first * 1e9:.4f} ns comes "
                                 f"too soon after the pause at {paused * 1e9:.4f} ns")
            session.command(f"alter @vref[pwl] = [ {stim.ref.pwl(paused)} ]")
            session.command(f"alter @vfb[pwl] = [ {stim.fb.pwl(paused)} ]")
            session.command("delete all")
            session.command(f"stop when time > {at:.9e}")
            session.command("resume")

        probe = "lag_ok" if cycle is not None and cycle.sign > 0 else "lead_ok"
        now, flag, registered = session.values("time[length(time)-1]", f"v({probe})[length(time)-1]",
                                               "v(pass)[length(time)-1]")
        if not at < now < at + HOLD_S:
            raise spicekit.SimulationError(f"the run paused at {now * 1e9:.4f} ns, "
                                           f"not just after {at * 1e9:.4f} ns")
        paused = now
        if cycle is None:
            return stim, answers
        index = len(stim.cycles) - 1
        if index > 0 and stim.cycles[index - 1][0].sign:
            answers[index - 1] = registered > vdd / 2
        reply = (flag > vdd / 2 if cycle.sign else None, registered > vdd / 2)
        try:
            cycle = gen.send(reply)
        except StopIteration:
            cycle = None


def check_corners(time, source, name):
    """Every corner of a source is a time point, so the run followed its edges."""
    corners = np.array([t for t, _ in source.corners[1:] if t <= time[-1]])
    at = np.clip(np.searchsorted(time, corners), 1, len(time) - 1)
    miss = np.minimum(np.abs(time[at] - corners), np.abs(time[at - 1] - corners))
    if np.any(miss > 1e-15):
        worst = corners[np.argmax(miss)]
        raise spicekit.SimulationError(f"{name} corner at {worst * 1e9:.6f} ns is not a time point")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_rows(wave, vdd, cycles):
    """Flags of every cycle with an error, lead_ok and lag_ok at 0.9 T, pass at 1.9 T."""
    rows = []
    for index, (cycle, edge) in enumerate(cycles):
        if cycle.error_ps == 0 or cycle.lead_in:
            continue
        last = edge + 1.9 * cycle.period
        if len(wave["time"]) < 2 or wave["time"][-1] < last:
            raise spicekit.SimulationError("waveform ends before the last flag is read")
        row = dict(index=index, mhz=cycle.mhz, error_ps=cycle.error_ps, sign=cycle.sign)
        for name, at in (("lead_ok", 0.9), ("lag_ok", 0.9), ("pass", 1.9)):
            row[name] = bool(np.interp(edge + at * cycle.period, wave["time"], wave[name]) > vdd / 2)
        rows.append(row)
    return rows


def bracketed_window(rows, sign, period):
    """chk.window of the rows, which must hold the next ladder error above it."""
    best = chk.window(rows, sign)
    applied = {row["error_ps"] * sign for row in rows if row["error_ps"] * sign > 0}
    ladder = grid() + flag_errors(period)
    above = [e for e in ladder if e > best]
    if above and above[0] not in applied:
        raise ValueError(f"window {best:g} ps at {sign:+d}: {above[0]:g} ps was not applied")
    return best


def worst_window(windows):
    """The window closest to either limit of the window rows."""
    if not windows:
        raise ValueError("no windows")
    return min(windows, key=lambda w: min(w - WINDOW_LOW, WINDOW_HIGH - w))


def figures(wave, vdd, cycles, answers):
    rows = read_rows(wave, vdd, cycles)
    for row in rows:
        if row["index"] in answers and answers[row["index"]] != row["pass"]:
            raise spicekit.SimulationError(
                f"pass at {row['error_ps']:g} ps and {row['mhz']:g} MHz disagrees with the flag "
                "that the walk followed")
    by_freq = []
    for mhz in FREQS_MHZ:
        mine = [row for row in rows if row["mhz"] == mhz]
        period = 1e-6 / mhz
        by_freq.append(dict(mhz=mhz, lead=bracketed_window(mine, -1, period),
                            lag=bracketed_window(mine, +1, period),
                            missed=chk.missed(mine, period)))
    out = {
        "lead_window_ps": worst_window([f["lead"] for f in by_freq]),
        "lag_window_ps": worst_window([f["lag"] for f in by_freq]),
        "missed_flags": sum(f["missed"] for f in by_freq),
    }
    for f in by_freq:
        out[f"lead_{f['mhz']:.0f}_ps"] = f["lead"]
        out[f"lag_{f['mhz']:.0f}_ps"] = f["lag"]
    return out


def applied_text(stim):
    """stimulus.spice as applied, so that the run can be repeated in batch mode."""
    return ("* written by benches/checker.py: the walk as applied at 400, 500 and 600 MHz\n"
            f"vref sref 0 pwl({stim.ref.pwl()})\n"
            f"vfb  sfb  0 pwl({stim.fb.pwl()})\n")


def run(corner, folder):
    header, cells, vdd = loop.corner_setup(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # placeholders, replaced before the transient starts
    (folder / "stimulus.spice").write_text("* written by benches/checker.py: set by the walk\n"
                                           "vref sref 0 pwl(0 0)\nvfb  sfb  0 pwl(0 0)\n")
    stop = longest_run()
    with spicekit.Session(deck(header, cells, vdd, stop), folder, "checker", stop=stop) as session:
        stim, answers = steer(session, vdd)
        session.command(f"wrdata chk.dat {' '.join(f'v({p})' for p in PROBES)}")
    (folder / "stimulus.spice").write_text(applied_text(stim))
    wave = spicekit.read_wrdata(folder / "chk.dat", PROBES)
    check_corners(wave["time"], stim.ref, "vref")
    check_corners(wave["time"], stim.fb, "vfb")
    return figures(wave, vdd, stim.cycles, answers)


def main(argv=None):
    parser = argparse.ArgumentParser(description="checker windows at one corner and sample")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/checker"))
    args = parser.parse_args(argv)
    for name, value in run(args.corner, args.folder).items():
        print(f"{name} = {value:.6g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, ValueError) as err:
        print(f"checker bench failed: {err}", file=sys.stderr)
        sys.exit(1)
