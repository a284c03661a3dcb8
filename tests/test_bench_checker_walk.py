# ==============================================================================
# test_bench_checker_walk.py  Checker walk, its search and its readers
# ==============================================================================

import re

import numpy as np
import pytest

from benches import checker, chk, spicekit

VDD = 1.2


def oracle(lead_edge, lag_edge):
    """A checker that passes every error from -lead_edge to +lag_edge."""
    return lambda e: -lead_edge <= e <= lag_edge


def run_walk(passes, early=None):
    """Every cycle of the walk, with each paused cycle answered by passes().

    early, if given, stands in for lead_ok and lag_ok, which the walk reads
    before the registered pass.
    """
    early = early or passes
    cycles, answers = [], {}
    gen = checker.walk()
    cycle = next(gen)
    while True:
        cycles.append(cycle)
        try:
            if cycle.pause:
                before = cycles[-2] if len(cycles) > 1 else None
                registered = passes(before.error_ps) if before is not None else True
                if before is not None and before.sign:
                    answers[len(cycles) - 2] = registered
                cycle = gen.send((early(cycle.error_ps) if cycle.sign else None, registered))
            else:
                cycle = next(gen)
        except StopIteration:
            return cycles, answers


# ------------------------------------------------------------------------------
# Ladder and search
# ------------------------------------------------------------------------------

def test_ladder_known():
    assert checker.grid() == [50, 60, 70, 80, 90, 100, 110, 120, 130, 140, 150,
                              170, 190, 210, 230, 250, 270, 290]
    assert checker.flag_errors(2.5e-9) == [300, 500, 700, 900, 1100, 1250]
    assert checker.flag_errors(2e-9) == [300, 500, 700, 900, 1000]
    assert checker.flag_errors(1e-6 / 600) == pytest.approx([300, 500, 700, 833.333])


@pytest.mark.parametrize("guess", [None, -1, 0, 3, 9, 16, 17])
def test_search_finds_every_edge(guess):
    size = len(checker.grid())
    for edge in range(-1, size):
        search = checker.EdgeSearch(size, guess)
        tests = 0
        while (index := search.next()) is not None:
            search.record(index, index <= edge)
            tests += 1
        assert search.edge == edge
        if guess is None:
            assert tests <= 5
        elif min(max(guess, 0), size - 1) == edge or (guess == -1 and edge == -1):
            # the guess and its neighbour, or the guess alone at a ladder end
            assert tests <= 2


def test_search_from_the_right_guess_takes_two_tests():
    search = checker.EdgeSearch(18, 6)
    assert search.next() == 6
    search.record(6, True)
    assert search.next() == 7
    search.record(7, False)
    assert search.next() is None and search.edge == 6


def test_search_strides_away_from_a_wrong_guess():
    # guess 2, edge 12: 2, 3, 5, 9, 17 pass or fail, then halving
    search = checker.EdgeSearch(18, 2)
    tested = []
    while (index := search.next()) is not None:
        tested.append(index)
        search.record(index, index <= 12)
    assert tested[:5] == [2, 3, 5, 9, 17]
    assert search.edge == 12


def test_search_takes_a_corrected_answer():
    search = checker.EdgeSearch(18, 6)
    search.record(6, True)
    search.record(7, False)
    assert search.next() is None and search.edge == 6
    # 6 read as passing at first, failing once registered
    search.record(6, False)
    assert search.next() == 5
    search.record(5, True)
    assert search.next() is None and search.edge == 5


def test_search_ends_on_contradicting_answers():
    search = checker.EdgeSearch(18)
    search.record(8, False)
    search.record(12, True)
    assert search.next() is None
    assert search.edge == 7


def test_search_refuses_an_index_outside_the_ladder_and_an_open_edge():
    with pytest.raises(ValueError):
        checker.EdgeSearch(18).record(18, True)
    with pytest.raises(ValueError):
        checker.EdgeSearch(18).record(-1, True)
    with pytest.raises(ValueError):
        checker.EdgeSearch(0)
    with pytest.raises(ValueError):
        checker.EdgeSearch(18).edge


# ------------------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lead, lag", [(110, 140), (70, 100), (150, 210), (0, 0), (290, 290), (45, 300)])
def test_walk_applies_every_flag_error_and_finds_both_edges(lead, lag):
    cycles, answers = run_walk(oracle(lead, lag))
    ladder = checker.grid()
    for mhz in checker.FREQS_MHZ:
        mine = [c for c in cycles if c.mhz == mhz]
        period = 1e-6 / mhz
        flags = checker.flag_errors(period)
        applied = [c.error_ps for c in mine if not c.sign]
        for e in flags:
            assert e in applied and -e in applied
        # each frequency ends on a zero error, which reads the pass of the last lead
        assert mine[-1].error_ps == 0.0 and mine[-2].sign < 0
        rows = [dict(error_ps=c.error_ps, **{"pass": oracle(lead, lag)(c.error_ps)})
                for c in mine if c.error_ps != 0 and not c.lead_in]
        expect_lag = max([0.0] + [e for e in ladder + flags if e <= lag])
        expect_lead = max([0.0] + [e for e in ladder + flags if e <= lead])
        assert checker.bracketed_window(rows, +1, period) == expect_lag
        assert checker.bracketed_window(rows, -1, period) == expect_lead
    assert [c.error_ps for c in cycles[:checker.LOCK_CYCLES]] == [0.0] * checker.LOCK_CYCLES


@pytest.mark.parametrize("early_lead, early_lag", [(120, 150), (100, 130), (110, 150), (90, 170)])
def test_walk_follows_the_registered_pass_where_the_early_flags_differ(early_lead, early_lag):
    passes = oracle(110, 140)
    cycles, answers = run_walk(passes, early=oracle(early_lead, early_lag))
    for mhz in checker.FREQS_MHZ:
        period = 1e-6 / mhz
        rows = [dict(error_ps=c.error_ps, **{"pass": passes(c.error_ps)})
                for c in cycles if c.mhz == mhz and c.error_ps != 0 and not c.lead_in]
        assert checker.bracketed_window(rows, +1, period) == 140.0
        assert checker.bracketed_window(rows, -1, period) == 110.0
    assert all(answers[i] == passes(cycles[i].error_ps) for i in answers)


def test_walk_later_frequencies_start_at_the_edge_found():
    cycles, _ = run_walk(oracle(110, 140))
    searched = [c for c in cycles if c.sign and c.mhz == checker.FREQS_MHZ[1]]
    # lags from the edge up, leads from one step outside it down
    assert [c.error_ps for c in searched] == [140.0, 150.0, -120.0, -110.0]
    assert len([c for c in cycles if c.sign]) <= 10 + 4 * 2


@pytest.mark.parametrize("lead, lag", [(110, 140), (70, 100), (150, 210), (0, 0), (290, 290)])
def test_searched_lags_follow_a_pass_and_leads_a_fail(lead, lag):
    passes = oracle(lead, lag)
    cycles, _ = run_walk(passes)
    for before, cycle in zip(cycles, cycles[1:]):
        if cycle.sign > 0:
            assert passes(before.error_ps)
        elif cycle.sign < 0:
            assert not passes(before.error_ps)
        if before.lead_in:
            assert cycle.sign != 0


def test_walk_cuts_the_cycles_of_a_linear_walk_by_half():
    cycles, _ = run_walk(oracle(110, 140))
    linear = sum(checker.LOCK_CYCLES + 2 * len(checker.grid()) + 2 * len(checker.flag_errors(1e-6 / f))
                 for f in checker.FREQS_MHZ)
    assert len(cycles) < linear / 2


def test_walk_needs_an_answer():
    gen = checker.walk()
    cycle = next(gen)
    while not cycle.sign:
        cycle = next(gen)
    with pytest.raises(ValueError):
        gen.send(None)


def test_feedback_never_moves_earlier_than_the_flag_threshold():
    for lead, lag in [(110, 140), (0, 290), (290, 0)]:
        cycles, _ = run_walk(oracle(lead, lag))
        stim = checker.Stimulus(VDD)
        for c in cycles:
            stim.add(c)
        fb = np.asarray(stim.fb.rises)
        periods = np.array([c.period for c, edge in stim.cycles])
        ref = np.array([edge for c, edge in stim.cycles])
        shorter = []
        for a, b in zip(fb[:-1], fb[1:]):
            period = periods[np.searchsorted(ref, a + 1e-15) - 1]
            shorter.append(period - (b - a))
        assert max(shorter) <= checker.FLAG_PS * 1e-12 + 1e-15


def test_longest_run_bounds_any_walk():
    for lead, lag in [(0, 0), (290, 290), (110, 140)]:
        cycles, _ = run_walk(oracle(lead, lag))
        stim = checker.Stimulus(VDD)
        for c in cycles:
            stim.add(c)
        assert stim.end() < checker.longest_run()


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def test_source_rises_and_tail_from_a_pause():
    src = checker.Source(VDD)
    src.rise(2e-9, 2e-9)
    src.rise(4.1e-9, 2e-9)
    assert src.pwl() == ("0f 0 1960000f 0 2040000f 1.2 2960000f 1.2 3040000f 0 "
                         "4060000f 0 4140000f 1.2 5060000f 1.2 5140000f 0")
    # a pause on the falling ramp keeps that ramp and holds its start level back to 0
    assert src.pwl(3.0e-9) == "0f 1.2 2960000f 1.2 3040000f 0 4060000f 0 4140000f 1.2 5060000f 1.2 5140000f 0"
    assert src.pwl(3.5e-9) == "0f 0 3040000f 0 4060000f 0 4140000f 1.2 5060000f 1.2 5140000f 0"
    with pytest.raises(ValueError):
        src.rise(5.0e-9, 2e-9)


def test_stimulus_shares_the_feedback_edge_at_half_a_period():
    stim = checker.Stimulus(VDD, start=2e-9)
    stim.add(checker.Cycle(500.0, 2e-9, 1000.0))
    stim.add(checker.Cycle(500.0, 2e-9, -1000.0))
    stim.add(checker.Cycle(500.0, 2e-9, -900.0))
    assert stim.ref.rises == pytest.approx([2e-9, 4e-9, 6e-9])
    assert stim.fb.rises == pytest.approx([3e-9, 5.1e-9])
    mark = stim.mark()
    stim.add(checker.Cycle(500.0, 2e-9, -1000.0))
    assert stim.first_corner(mark) == pytest.approx(7e-9 - chk.EDGE / 2)
    mark = stim.mark()
    assert stim.first_corner(mark) is None
    assert stim.end() == pytest.approx(10e-9)


def test_source_text_for_the_offset_bench():
    text = checker.source(VDD, [2e-9], [2e-9])
    assert text == "0f 0 1960000f 0 2040000f 1.2 2960000f 1.2 3040000f 0"


# ------------------------------------------------------------------------------
# Steering a paused run
# ------------------------------------------------------------------------------

class FakeSession:
    """A paused run that answers from the sources it was given and a checker oracle."""

    def __init__(self, passes):
        self.passes = passes
        self.pwl = {}
        self.at = None
        self.log = []
        self.pauses = []
        self.seen = {}

    def command(self, line):
        self.log.append(line)
        m = re.match(r"alter @(\w+)\[pwl\] = \[ (.*) \]$", line)
        if m:
            words = m.group(2).split()
            corners = [(int(t[:-1]) * 1e-15, float(v)) for t, v in zip(words[0::2], words[1::2])]
            if self.pauses:
                # the segment holding the pause is kept
                assert corners[1][0] <= self.pauses[-1] < corners[2][0]
            self.pwl[m.group(1)] = corners
            self.seen.setdefault(m.group(1), set()).update(
                (a[0] + b[0]) / 2 for a, b in zip(corners, corners[1:]) if a[1] == 0 and b[1] > 0)
        m = re.match(r"stop when time > (\S+)$", line)
        if m:
            self.at = spicekit.spice_number(m.group(1))
        return ""

    def rises(self, name):
        return sorted(self.seen[name])

    def error(self, ref):
        fb = min(self.rises("vfb"), key=lambda t: abs(t - ref))
        return round((fb - ref) * 1e12, 3)

    def values(self, *expressions):
        now = self.at + 7e-12
        self.pauses.append(now)
        refs = [t for t in self.rises("vref") if t <= now]
        passed = self.passes(self.error(refs[-1]))
        registered = len(refs) < 2 or self.passes(self.error(refs[-2]))
        return [now, VDD if passed else 0.0, VDD if registered else 0.0]


def test_steer_answers_from_the_sources_it_sent():
    session = FakeSession(oracle(110, 140))
    stim, answers = checker.steer(session, VDD)
    assert session.log[2].startswith("stop when") and session.log[3].startswith("tran ")
    # a pause for every paused cycle, the first started by tran, and one at the end
    paused = sum(1 for c, _ in stim.cycles if c.pause)
    assert sum(1 for line in session.log if line == "resume") == paused
    assert sorted(answers) == [i for i, (c, _) in enumerate(stim.cycles) if c.sign]
    # every pause is followed by a spare corner of each source, kept in the next alter
    for pause in session.pauses[:-1]:
        for src in (stim.ref, stim.fb):
            assert any(pause < t < pause + 0.5e-9 for t, _ in src.corners)
    for index, passed in answers.items():
        cycle, _ = stim.cycles[index]
        assert passed == oracle(110, 140)(cycle.error_ps)
    assert session.pauses[-1] >= stim.end()


def test_steer_fails_on_a_pause_far_from_its_time():
    session = FakeSession(oracle(110, 140))
    session.values = lambda *e: [session.at + 5e-9, VDD, VDD]
    with pytest.raises(spicekit.SimulationError):
        checker.steer(session, VDD)


# ------------------------------------------------------------------------------
# Reading the flags
# ------------------------------------------------------------------------------

def square(t, highs):
    return np.where(np.any([(t >= a) & (t < b) for a, b in highs], axis=0), VDD, 0.0)


def test_rows_read_lead_and_lag_at_0p9_and_pass_a_period_later():
    period = 2e-9
    cycles = [(checker.Cycle(500.0, period, 0.0), 2e-9),
              (checker.Cycle(500.0, period, 120.0, +1), 4e-9),
              (checker.Cycle(500.0, period, -80.0, -1), 6e-9)]
    t = np.linspace(0, 12e-9, 12001)
    wave = {"time": t,
            # lag_ok low in the lag cycle, lead_ok high throughout
            "lag_ok": square(t, [(0, 4.2e-9), (6.2e-9, 20e-9)]),
            "lead_ok": square(t, [(0, 20e-9)]),
            # pass registered on the next edge
            "pass": square(t, [(0, 6.1e-9), (8.1e-9, 20e-9)])}
    rows = checker.read_rows(wave, VDD, cycles)
    assert [r["error_ps"] for r in rows] == [120.0, -80.0]
    assert [(r["lead_ok"], r["lag_ok"], r["pass"]) for r in rows] == [(True, False, False),
                                                                      (True, True, True)]
    short = {k: v[t < 9e-9] for k, v in wave.items()}
    with pytest.raises(spicekit.SimulationError):
        checker.read_rows(short, VDD, cycles)


def rows_of(pairs):
    return [{"error_ps": e, "pass": p} for e, p in pairs]


def test_bracketed_window_known_in_either_order():
    pairs = [(130.0, True), (210.0, False), (170.0, False), (150.0, True),
             (300.0, False), (-130.0, False), (-90.0, True), (-110.0, True), (-120.0, False)]
    for order in (pairs, pairs[::-1]):
        assert checker.bracketed_window(rows_of(order), +1, 2e-9) == 150.0
        assert checker.bracketed_window(rows_of(order), -1, 2e-9) == 110.0


def test_bracketed_window_ends_of_the_ladder():
    assert checker.bracketed_window(rows_of([(50.0, False), (130.0, False)]), +1, 2e-9) == 0.0
    assert checker.bracketed_window(rows_of([(290.0, True), (300.0, False)]), +1, 2e-9) == 290.0
    # a missed flag carries the window on, as the linear walk read it
    assert checker.bracketed_window(rows_of([(290.0, True), (300.0, True), (500.0, False)]),
                                    +1, 2e-9) == 300.0


def test_bracketed_window_unresolved_fails():
    # 140 ps passes, but 150 ps was never applied
    with pytest.raises(ValueError):
        checker.bracketed_window(rows_of([(140.0, True), (170.0, False)]), +1, 2e-9)
    with pytest.raises(ValueError):
        checker.bracketed_window(rows_of([(-40.0, True)]), +1, 2e-9)


def test_figures_fail_when_pass_disagrees_with_the_walk():
    period = 2e-9
    cycles = [(checker.Cycle(500.0, period, 120.0, +1), 2e-9)]
    t = np.linspace(0, 8e-9, 801)
    wave = {"time": t, "lead_ok": square(t, [(0, 9e-9)]), "lag_ok": square(t, [(0, 9e-9)]),
            "pass": square(t, [(0, 9e-9)])}
    with pytest.raises(spicekit.SimulationError):
        checker.figures(wave, VDD, cycles, {0: False})


def test_corner_check_finds_a_step_over_an_edge():
    src = checker.Source(VDD)
    src.rise(2e-9, 2e-9)
    times = np.array([0.0] + [t for t, _ in src.corners[1:]] + [4e-9])
    checker.check_corners(times, src, "vref")
    with pytest.raises(spicekit.SimulationError):
        checker.check_corners(np.delete(times, 2), src, "vref")
