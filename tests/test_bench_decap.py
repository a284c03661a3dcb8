# ==============================================================================
# test_bench_decap.py    Quality factor from a known step response
# ==============================================================================

import math

import pytest

from benches import decap

MV    = 1e-3
FINAL = 1.19


def step_for(q, undershoot=10 * MV):
    """Low, high and final levels of a second-order ring with quality factor q."""
    zeta = 1 / (2 * q)
    ratio = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    return FINAL - undershoot, FINAL + undershoot * ratio, FINAL


# ------------------------------------------------------------------------------
# q_from_step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("q", [0.6, 0.8, 2.0, 5.0])
def test_q_from_step(q):
    assert decap.q_from_step(*step_for(q)) == pytest.approx(q, rel=1e-9)


def test_q_from_step_scales_with_ratio_only():
    assert decap.q_from_step(*step_for(2.0, 40 * MV)) == pytest.approx(2.0, rel=1e-9)


def test_q_from_step_without_overshoot():
    assert decap.q_from_step(FINAL - 10 * MV, FINAL, FINAL) == 0.5


@pytest.mark.parametrize(
    "low, high, final",
    [
        (FINAL + 10 * MV, FINAL + 4 * MV, FINAL),
        (FINAL, FINAL + 4 * MV, FINAL),
        (FINAL - 10 * MV, FINAL + 10 * MV, FINAL),
    ],
    ids=["swapped", "no-undershoot", "no-decay"],
)
def test_q_from_step_rejects(low, high, final):
    with pytest.raises((ValueError, ZeroDivisionError)):
        decap.q_from_step(low, high, final)


def test_q_from_step_rejects_growing_ring():
    with pytest.raises(ValueError):
        decap.q_from_step(FINAL - 5 * MV, FINAL + 10 * MV, FINAL)


def test_q_from_step_rejects_high_below_final():
    with pytest.raises(ValueError):
        decap.q_from_step(FINAL - 10 * MV, FINAL - 2 * MV, FINAL)


@pytest.mark.parametrize("which", [0, 1, 2], ids=["low", "high", "final"])
def test_q_from_step_rejects_nan(which):
    levels = list(step_for(2.0))
    levels[which] = math.nan
    with pytest.raises(ValueError):
        decap.q_from_step(*levels)
