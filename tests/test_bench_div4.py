# ==============================================================================
# test_bench_div4.py     Divider edge counts and restart figures
# ==============================================================================

import math

import numpy as np
import pytest

from benches import div4

NS   = 1e-9
PS   = 1e-12
FS   = 1e-15
VDD  = 1.2
MID  = VDD / 2
EDGE = 80 * PS
STEP = 10 * PS


def clock(time, rises, width):
    xs, ys = [time[0]], [0.0]
    for rise in rises:
        xs += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        ys += [0.0, VDD, VDD, 0.0]
    xs.append(max(time[-1], xs[-1] + EDGE))
    ys.append(0.0)
    return np.interp(time, xs, ys)


TIME  = np.arange(0, 40 * NS + STEP / 2, STEP)
RISES = 0.2 * NS + 2 * NS * np.arange(19)


# ------------------------------------------------------------------------------
# rising_edges
# ------------------------------------------------------------------------------

def test_rising_edges():
    found = div4.rising_edges(TIME, clock(TIME, RISES, 1 * NS), MID)
    np.testing.assert_allclose(found, RISES, rtol=0, atol=FS)


def test_rising_edges_ignore_falls():
    found = div4.rising_edges(TIME, VDD - clock(TIME, RISES, 0.6 * NS), MID)
    np.testing.assert_allclose(found, RISES + 0.6 * NS, rtol=0, atol=FS)


def test_rising_edges_sample_on_level():
    time = np.array([0, 1, 2, 3, 4]) * NS
    found = div4.rising_edges(time, [0, MID, VDD, MID, VDD], MID)
    np.testing.assert_allclose(found, [1 * NS], rtol=0, atol=FS)


@pytest.mark.parametrize(
    "time, volts",
    [(TIME[:1], [0.0]), (TIME, np.zeros(TIME.size - 1)), (np.array([]), np.array([]))],
    ids=["one-sample", "length", "empty"],
)
def test_rising_edges_rejects(time, volts):
    with pytest.raises(ValueError):
        div4.rising_edges(time, volts, MID)


def test_rising_edges_rejects_nan():
    with pytest.raises(ValueError):
        div4.rising_edges(TIME, np.full(TIME.size, math.nan), MID)


# ------------------------------------------------------------------------------
# counts_between
# ------------------------------------------------------------------------------

def test_counts_between_divide_by_four():
    out = RISES[2::4] + 150 * PS
    assert div4.counts_between(RISES, out) == [4, 4, 4, 4]


def test_counts_between_edge_on_boundary():
    # a clock edge at the output edge counts in the interval that ends there
    assert div4.counts_between(RISES, RISES[[2, 6, 10]]) == [4, 4]


def test_counts_between_wrong_division():
    out = RISES[[2, 6, 9, 14]] + 150 * PS
    assert div4.counts_between(RISES, out) == [4, 3, 5]


@pytest.mark.parametrize("edges", [np.array([]), np.full(19, math.nan)], ids=["empty", "nan"])
def test_counts_between_rejects_missing_clock(edges):
    with pytest.raises(ValueError):
        div4.counts_between(edges, RISES[2::4])


# ------------------------------------------------------------------------------
# restart_figures
# ------------------------------------------------------------------------------

RESUME = 1000 * NS


def restart_edges(first, counts):
    """Clock edges around a stop, and output edges after the given clock counts."""
    before = 0.2 * NS + 2 * NS * np.arange(17)
    after = RESUME + 0.2 * NS + 2 * NS * np.arange(40)
    clock_edges = np.concatenate([before, after])
    index = np.cumsum([first] + list(counts)) - 1
    out_edges = np.concatenate([before[[2, 6, 10, 14]] + 150 * PS, after[index] + 150 * PS])
    return clock_edges, out_edges


def test_restart_clean():
    assert div4.restart_figures(*restart_edges(3, [4, 4, 4]), RESUME) == (3, 0)


def test_restart_late_first_edge():
    assert div4.restart_figures(*restart_edges(7, [4, 4]), RESUME) == (7, 0)


@pytest.mark.parametrize("counts", [[4, 6, 3, 4], [4, 3, 6, 4]], ids=["long-first", "short-first"])
def test_restart_worst_count_error(counts):
    assert div4.restart_figures(*restart_edges(2, counts), RESUME) == (2, 2)


def test_restart_rejects_no_division():
    clock_edges, out_edges = restart_edges(3, [])
    with pytest.raises(ValueError):
        div4.restart_figures(clock_edges, out_edges, RESUME)


def test_restart_rejects_missing_clock():
    clock_edges, out_edges = restart_edges(3, [4, 4])
    with pytest.raises(ValueError):
        div4.restart_figures(clock_edges[clock_edges < RESUME], out_edges, RESUME)


def test_restart_counts_an_unclocked_output_edge_as_an_error():
    clock = 10e-9 + 2e-9 * np.arange(40)
    out = np.concatenate([[9.5e-9, 10.5e-9], 10e-9 + 8e-9 * np.arange(1, 9) + 0.1e-9])
    first, error = div4.restart_figures(clock, out, resume=9e-9)
    assert first == 0
    assert error >= 4
