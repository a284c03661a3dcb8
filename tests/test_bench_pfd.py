# ==============================================================================
# test_bench_pfd.py      Detector bench figures from known pulse trains
# ==============================================================================

import math

import numpy as np
import pytest

from benches import pfd

NS  = 1e-9
PS  = 1e-12
FS  = 1e-15
UA  = 1e-6
VDD = 1.2
MID = VDD / 2

EDGE   = 40 * PS
STEP   = 2 * PS
RESET  = 100 * PS
PERIOD = pfd.PERIOD


def pulses(time, rises, widths, level=VDD):
    """Trapezoid high pulses crossing mid-swing at rise and rise + width."""
    widths = np.broadcast_to(np.asarray(widths, float), np.shape(rises))
    xs, ys = [time[0]], [0.0]
    for rise, width in zip(rises, widths):
        xs += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        ys += [0.0, level, level, 0.0]
    xs.append(max(time[-1], xs[-1] + EDGE))
    ys.append(0.0)
    return np.interp(time, xs, ys)


def complement(time, rises, widths, early_fall, late_rise):
    """Low pulses against high pulses, falling and rising off by the given skews."""
    widths = np.broadcast_to(np.asarray(widths, float), np.shape(rises))
    return VDD - pulses(time, np.asarray(rises) + early_fall, widths - early_fall + late_rise)


# ------------------------------------------------------------------------------
# pulse_widths and mean_width
# ------------------------------------------------------------------------------

TIME  = np.arange(0, 21.5 * NS + STEP / 2, STEP)
RISES = pfd.T0 + PERIOD * np.arange(10)


def test_pulse_widths_window():
    wave = pulses(TIME, RISES, 120 * PS)
    widths = pfd.pulse_widths(TIME, wave, MID, 5 * NS, 11 * NS)
    np.testing.assert_allclose(widths, [120 * PS] * 3, rtol=0, atol=FS)


def test_pulse_widths_is_high_time():
    wave = pulses(TIME, RISES, 300 * PS)
    assert pfd.pulse_widths(TIME, wave, MID, 0, 21 * NS)[0] == pytest.approx(300 * PS, abs=FS)
    assert pfd.pulse_widths(TIME, VDD - wave, MID, 0, 21 * NS)[0] == pytest.approx(1.7 * NS, abs=FS)


def test_pulse_widths_skips_unfinished_pulse():
    wave = pulses(TIME, [20 * NS, 21.3 * NS], 400 * PS)
    widths = pfd.pulse_widths(TIME, wave, MID, 0, 22 * NS)
    np.testing.assert_allclose(widths, [400 * PS], rtol=0, atol=FS)


def test_mean_width():
    wave = pulses(TIME, RISES[:4], [100 * PS, 140 * PS, 100 * PS, 140 * PS])
    assert pfd.mean_width(TIME, wave, MID, 0, 21 * NS, "up") == pytest.approx(120 * PS, abs=FS)


def test_mean_width_needs_two_pulses():
    wave = pulses(TIME, RISES[:1], 100 * PS)
    with pytest.raises(pfd.MeasureError):
        pfd.mean_width(TIME, wave, MID, 0, 21 * NS, "up")


@pytest.mark.parametrize(
    "time, wave",
    [
        (TIME, np.where(TIME > 3 * NS, math.nan, 0.0)),
        (TIME, np.zeros(TIME.size - 1)),
        (np.array([]), np.array([])),
    ],
    ids=["nan", "length", "empty"],
)
def test_pulse_widths_rejects(time, wave):
    with pytest.raises(ValueError):
        pfd.pulse_widths(time, wave, MID, 0, 21 * NS)


# ------------------------------------------------------------------------------
# paired_delays and worst_skew
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [40 * PS, -30 * PS], ids=["late", "early"])
def test_paired_delays_signed(offset):
    launch = pulses(TIME, RISES, 1 * NS)
    arrive = pulses(TIME, RISES + offset, 1 * NS)
    found = pfd.paired_delays(TIME, launch, arrive, MID, "rise", "rise", 5 * NS, 11 * NS, 100 * PS)
    np.testing.assert_allclose(found, [offset] * 3, rtol=0, atol=FS)


def test_paired_delays_edge_choice():
    launch = pulses(TIME, RISES, 1 * NS)
    arrive = pulses(TIME, RISES + 40 * PS, 0.5 * NS)
    found = pfd.paired_delays(TIME, launch, arrive, MID, "fall", "fall", 5 * NS, 11 * NS, 1 * NS)
    np.testing.assert_allclose(found, [-460 * PS] * 3, rtol=0, atol=FS)


def test_paired_delays_beyond_limit():
    launch = pulses(TIME, RISES, 1 * NS)
    arrive = pulses(TIME, RISES + 150 * PS, 1 * NS)
    assert pfd.paired_delays(TIME, launch, arrive, MID, "rise", "rise", 0, 21 * NS, 100 * PS).size == 0


@pytest.mark.parametrize("early_fall, late_rise", [(5 * PS, -8 * PS), (-8 * PS, 5 * PS)])
def test_worst_skew_both_edges(early_fall, late_rise):
    true = pulses(TIME, RISES, 1 * NS)
    comp = complement(TIME, RISES, 1 * NS, early_fall, late_rise)
    assert pfd.worst_skew(TIME, true, comp, MID, 5 * NS, 11 * NS) == pytest.approx(8 * PS, abs=FS)


def test_worst_skew_needs_complement():
    true = pulses(TIME, RISES, 1 * NS)
    with pytest.raises(pfd.MeasureError):
        pfd.worst_skew(TIME, true, np.zeros(TIME.size), MID, 5 * NS, 11 * NS)


# ------------------------------------------------------------------------------
# first_rise
# ------------------------------------------------------------------------------

def test_first_rise():
    wave = pulses(TIME, RISES, 1 * NS)
    assert pfd.first_rise(TIME, wave, MID, 2 * NS) == pytest.approx(3 * NS, abs=FS)
    assert pfd.first_rise(TIME, VDD - wave, MID, 2 * NS) == pytest.approx(4 * NS, abs=FS)
    assert pfd.first_rise(TIME, wave, MID, 20 * NS) is None


# ------------------------------------------------------------------------------
# gain_and_dead_zone
# ------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "plus, minus, gain, lost",
    [
        (5, -5, 1.0, 0),
        (4, -4, 0.8, 1),
        (5, -2, 0.7, 3),
        (2, -5, 0.7, 3),
        (-5, 5, -1.0, 10),
        (6, -6, 1.2, 0),
    ],
    ids=["ideal", "shallow", "short-minus", "short-plus", "inverted", "steep"],
)
def test_gain_and_dead_zone(plus, minus, gain, lost):
    found_gain, found_lost = pfd.gain_and_dead_zone({5: plus * PS, -5: minus * PS})
    assert found_gain == pytest.approx(gain, abs=1e-9)
    assert found_lost == pytest.approx(lost * PS, abs=FS)


def test_gain_and_dead_zone_needs_both_points():
    with pytest.raises(KeyError):
        pfd.gain_and_dead_zone({5: 5 * PS, 50: 50 * PS})


def test_gain_and_dead_zone_rejects_nan():
    with pytest.raises(ValueError):
        pfd.gain_and_dead_zone({5: math.nan, -5: -5 * PS})


# ------------------------------------------------------------------------------
# transfer_figures
# ------------------------------------------------------------------------------

def transfer_wave(response=lambda phase: phase, skew=(3 * PS, -6 * PS), current=-60 * UA):
    """Detector probes of the transfer run, up minus dn following response."""
    wave = {"time": TIME}
    for k, phase in enumerate(pfd.PHASES_PS):
        out = response(phase) * PS
        up_width = RESET + max(out, 0.0)
        dn_width = RESET + max(-out, 0.0)
        up_rises = RISES + max(-phase * PS, 0.0)
        dn_rises = RISES + max(phase * PS, 0.0)
        wave[f"up{k}"] = pulses(TIME, up_rises, up_width)
        wave[f"dn{k}"] = pulses(TIME, dn_rises, dn_width)
        pair = skew if k == 1 else (2 * PS, 2 * PS)
        wave[f"upb{k}"] = complement(TIME, up_rises, up_width, *pair)
        wave[f"dnb{k}"] = complement(TIME, dn_rises, dn_width, 2 * PS, -2 * PS)
        wave[f"refbuf{k}"] = pulses(TIME, RISES + pfd.REFBUF_LAG, PERIOD / 2)
        wave[f"lin{k}"] = pulses(TIME, RISES + pfd.REFBUF_LAG + 45 * PS, PERIOD / 2)
        wave[f"i{k}"] = np.full(TIME.size, current)
    return wave


def test_transfer_figures_ideal():
    out = pfd.transfer_figures(transfer_wave(), VDD)
    for phase in pfd.PHASES_PS:
        assert out["transfer"][phase] == pytest.approx(phase * PS, abs=FS)
    assert out["reset"] == pytest.approx(RESET, abs=FS)
    assert out["gain"] == pytest.approx(1.0, abs=1e-6)
    assert out["dead_zone"] == pytest.approx(0, abs=FS)
    assert out["skew"] == pytest.approx(6 * PS, abs=FS)
    assert out["line_delay"] == pytest.approx(45 * PS, abs=FS)
    assert out["current"] == pytest.approx(60 * UA, rel=1e-9)


def test_transfer_figures_dead_zone():
    def shallow(phase):
        return 3 * np.sign(phase) if abs(phase) == 5 else phase

    out = pfd.transfer_figures(transfer_wave(shallow), VDD)
    assert out["gain"] == pytest.approx(0.6, abs=1e-6)
    assert out["dead_zone"] == pytest.approx(2 * PS, abs=FS)


def test_transfer_figures_judged():
    out = pfd.transfer_figures(transfer_wave(), VDD)
    assert pfd.judge("tt", out, arming_figures_passing(), VDD) == []
    out = pfd.transfer_figures(transfer_wave(skew=(3 * PS, -12 * PS)), VDD)
    assert pfd.judge("tt", out, arming_figures_passing(), VDD) == ["complement skew"]


def test_transfer_figures_rejects_missing_pulses():
    wave = transfer_wave()
    wave["dn3"] = np.zeros(TIME.size)
    with pytest.raises(pfd.MeasureError):
        pfd.transfer_figures(wave, VDD)


def test_transfer_figures_rejects_missing_probe():
    wave = transfer_wave()
    del wave["upb4"]
    with pytest.raises(KeyError):
        pfd.transfer_figures(wave, VDD)


def test_transfer_figures_rejects_nan_probe():
    wave = transfer_wave()
    wave["dnb2"][500] = math.nan
    with pytest.raises(ValueError):
        pfd.transfer_figures(wave, VDD)


def test_transfer_figures_rejects_nan_current():
    wave = transfer_wave()
    wave[f"i{pfd.PHASES_PS.index(0)}"][6000] = math.nan
    with pytest.raises(ValueError):
        pfd.transfer_figures(wave, VDD)


# ------------------------------------------------------------------------------
# arming_figures
# ------------------------------------------------------------------------------

ARM_TIME  = np.arange(0, pfd.ARM2_STOP + STEP / 2, STEP)
ARM_REF   = pfd.T0 + PERIOD * np.arange(14)
LINE_GATE = 30 * PS


def arming_case(ratio, first_gate=LINE_GATE, early=None):
    """One arming case: the line opens on the first pad edge after arm rises."""
    ref = ARM_REF
    armed = ref[(ref > pfd.ARM2_RISE) & (ref < pfd.ARM2_FALL - PERIOD)]
    lin = armed + pfd.REFBUF_LAG + LINE_GATE
    lin[0] = armed[0] + pfd.REFBUF_LAG + first_gate
    fb = lin + ratio * PERIOD

    # each pad edge after the first against the feedback edge nearest it
    compared = armed[1:]
    nearest = fb[np.argmin(abs(fb[:, None] - compared[None, :]), axis=0)]
    lead = nearest - compared
    return {
        "ref":    pulses(ARM_TIME, ref, PERIOD / 2),
        "refbuf": pulses(ARM_TIME, ref + pfd.REFBUF_LAG, PERIOD / 2),
        "lin":    pulses(ARM_TIME, lin, PERIOD / 2),
        "fb":     pulses(ARM_TIME, fb, PERIOD / 2),
        "up":     pulses(ARM_TIME, compared, np.maximum(lead, 0.0) + RESET),
        "dn":     pulses(ARM_TIME, nearest, np.maximum(-lead, 0.0) + RESET),
        "early":  (np.where((ARM_TIME > 8 * NS) & (ARM_TIME < pfd.ARM2_FALL), VDD, 0.0)
                   if early is None else early),
    }


def arming_wave(**late_options):
    wave = {"time": ARM_TIME}
    for k, (label, ratio) in enumerate(pfd.ARM_CASES):
        case = arming_case(ratio, **late_options) if label == "late" else arming_case(ratio)
        if label == "late":
            case["early"] = np.zeros(ARM_TIME.size)
        wave.update({f"{name}{k}": value for name, value in case.items()})
    return wave


def arming_figures_passing():
    return pfd.arming_figures(arming_wave(), VDD)


def test_arm_figures_late():
    late = arming_figures_passing()["late"]
    assert late["ratio"] == 1.4
    assert late["first"] == "up"
    assert late["first_width"] == pytest.approx(
        0.4 * PERIOD + pfd.REFBUF_LAG + LINE_GATE + RESET, abs=FS)
    assert late["forward"] == pytest.approx(pfd.REFBUF_LAG + LINE_GATE + 1.4 * PERIOD, abs=FS)
    assert late["first_delay"] == pytest.approx(LINE_GATE, abs=FS)
    assert late["later_delay"] == pytest.approx(LINE_GATE, abs=FS)
    assert late["early_max"] == 0.0
    assert late["quiet_before"] == 0.0
    assert late["quiet_after"] == 0.0


def test_arm_figures_early():
    early = arming_figures_passing()["early"]
    assert early["first"] == "dn"
    assert early["first_width"] == pytest.approx(
        0.2 * PERIOD - pfd.REFBUF_LAG - LINE_GATE + RESET, abs=FS)
    assert early["forward"] == pytest.approx(pfd.REFBUF_LAG + LINE_GATE + 0.8 * PERIOD, abs=FS)
    assert early["early_min"] == VDD


def test_arm_figures_first_line_edge():
    late = pfd.arming_figures(arming_wave(first_gate=36 * PS), VDD)["late"]
    assert late["first_delay"] == pytest.approx(36 * PS, abs=FS)
    assert late["later_delay"] == pytest.approx(LINE_GATE, abs=FS)


def test_arm_figures_judged():
    tr = pfd.transfer_figures(transfer_wave(), VDD)
    arm = pfd.arming_figures(arming_wave(first_gate=33 * PS), VDD)
    assert pfd.judge("tt", tr, arm, VDD) == ["late: first linein edge"]


def test_arm_figures_rejects_missing_pulses():
    wave = arming_wave()
    wave["up0"] = np.zeros(ARM_TIME.size)
    with pytest.raises(pfd.MeasureError):
        pfd.arming_figures(wave, VDD)


def test_arm_figures_rejects_silent_line():
    wave = arming_wave()
    wave["lin1"] = np.zeros(ARM_TIME.size)
    with pytest.raises(pfd.MeasureError):
        pfd.arming_figures(wave, VDD)


def test_arm_figures_rejects_missing_probe():
    wave = arming_wave()
    del wave["early1"]
    with pytest.raises(KeyError):
        pfd.arming_figures(wave, VDD)


def test_arm_figures_rejects_nan_early():
    wave = arming_wave()
    wave["early1"] = wave["early1"].copy()
    wave["early1"][int(15 * NS / STEP)] = math.nan
    with pytest.raises(ValueError):
        pfd.arming_figures(wave, VDD)
