# ==============================================================================
# test_isf.py            Charge-kick sensitivities and node noise against hand answers
# ==============================================================================

import math

import numpy as np
import pytest

from model import isf

VDD = 1.2
PERIOD = 2e-9
TAU = 10e-12            # tanh edges: 5% to 95% is 2 x atanh(0.9) x TAU, 29.4 ps
FREQ = 1e3 * 10 ** (np.arange(32) / 5)      # 1 kHz to 1.6 GHz, five a decade, as the deck
F_LOW, F_HIGH = 10e3, 250e6


# ------------------------------------------------------------------------------
# Edges of one pad cycle
# ------------------------------------------------------------------------------

def clock(t, delay, invert=False):
    """Two cycles high from 0 and from PERIOD for half a period, moved by delay."""
    v = np.zeros_like(t)
    for start in (0.0, PERIOD):
        rise, fall = start + delay, start + delay + PERIOD / 2
        v += VDD / 2 * (np.tanh((t - rise) / TAU) - np.tanh((t - fall) / TAU))
    return VDD - v if invert else v


T = np.arange(0, 2.5 * PERIOD, 1e-12)
WAVES = {"a": clock(T, 0.0), "b": clock(T, 30e-12, invert=True), "c": clock(T, 20e-12),
         "flat": np.zeros_like(T)}


def test_chain_edges_follow_one_pad_edge():
    edges = isf.chain_edges(T, WAVES, PERIOD, PERIOD, VDD, chain=("a", "b", "c"))
    assert edges["a"] == (pytest.approx(PERIOD, abs=0.1e-12), "rise")
    assert edges["b"] == (pytest.approx(PERIOD + 30e-12, abs=0.1e-12), "fall")
    # c crosses 10 ps before b, inside the eighth of a period allowed for skew
    assert edges["c"] == (pytest.approx(PERIOD + 20e-12, abs=0.1e-12), "rise")


def test_chain_edges_without_an_edge_fail():
    with pytest.raises(isf.IsfError):
        isf.chain_edges(T, WAVES, PERIOD, PERIOD, VDD, chain=("a", "flat"))


def test_transition_of_tanh_edges_either_sense():
    half = TAU * math.atanh(0.9)
    t5, t95 = isf.transition(T, WAVES["a"], PERIOD, "rise", VDD, PERIOD)
    assert (t5, t95) == (pytest.approx(PERIOD - half, abs=0.05e-12),
                         pytest.approx(PERIOD + half, abs=0.05e-12))
    # a falling net passes 95% first
    at = PERIOD + 30e-12
    first, last = isf.transition(T, WAVES["b"], at, "fall", VDD, PERIOD)
    assert (first, last) == (pytest.approx(at - half, abs=0.05e-12),
                             pytest.approx(at + half, abs=0.05e-12))


def test_kick_window_known_and_empty_fails():
    start, end = isf.kick_window(1.00e-9, 1.04e-9)
    assert start == pytest.approx(1.00e-9 - isf.LEAD_SHARE * 0.04e-9, abs=1e-18)
    assert end == pytest.approx(1.04e-9 + isf.TRAIL_SHARE * 0.04e-9, abs=1e-18)
    with pytest.raises(isf.IsfError):
        isf.kick_window(1e-9, 1e-9)
    with pytest.raises(isf.IsfError):
        isf.transition(T, WAVES["flat"], PERIOD, "rise", VDD, PERIOD)


# ------------------------------------------------------------------------------
# Kick schedule and sources
# ------------------------------------------------------------------------------

def windows():
    """A 50 ps window for every node, each 10 ps later than the one before."""
    out = {"period": PERIOD}
    for i, node in enumerate(isf.NODES):
        out[node.name] = (0.1e-9 + i * 10e-12, 0.15e-9 + i * 10e-12)
    return out


def by_node(kicks):
    rows = {}
    for name, cycle, at, sign in kicks:
        rows.setdefault(name, []).append((cycle, at, sign))
    return rows


def test_schedule_pairs_on_consecutive_cycles():
    w = windows()
    pad = 21
    kicks, last = isf.schedule(w, pad)
    rows = by_node(kicks)
    forward = [n.name for n in isf.FORWARD]
    assert last == isf.FIRST_KICK + len(forward) * isf.KICKS
    # one forward kick a cycle, every cycle from the first to the last used
    cycles = sorted(c for name in forward for c, _, _ in rows[name])
    assert cycles == list(range(isf.FIRST_KICK, last))
    pairs = isf.KICKS // 2
    for name in forward:
        taken = rows[name]
        assert len(taken) == isf.KICKS
        start, end = w[name]
        for k, (plus, minus) in enumerate(zip(taken[0::2], taken[1::2])):
            assert (plus[2], minus[2]) == (1, -1)
            assert minus[0] == plus[0] + 1
            # both kicks of a pair hit the same phase of their own cycle
            for cycle, at, _ in (plus, minus):
                phase = at - (cycle - pad) * PERIOD
                assert phase == pytest.approx(start + (k + 0.5) / pairs * (end - start),
                                              abs=1e-18)


def test_schedule_feedback_rides_on_forward_cycles():
    kicks, _ = isf.schedule(windows(), 21)
    rows = by_node(kicks)
    for rider, host in zip(isf.FEEDBACK, isf.FORWARD):
        assert [(c, s) for c, _, s in rows[rider.name]] == [(c, s) for c, _, s in rows[host.name]]


def test_schedule_odd_kicks_and_too_many_riders_fail():
    with pytest.raises(isf.IsfError):
        isf.schedule(windows(), 21, kicks=3)
    only_feedback = {"period": PERIOD, "fb_n1": (0.1e-9, 0.15e-9), "fb_out": (0.1e-9, 0.15e-9)}
    with pytest.raises(isf.IsfError):
        isf.schedule(only_feedback, 21)


def test_kick_sources_peak_and_sign():
    kicks = [("rx_n1", 24, 50e-9, 1), ("drv_near", 25, 52e-9, -1)]
    lines = isf.kick_sources(kicks).splitlines()[1:]
    assert len(lines) == 2
    for line, (name, _, at, sign) in zip(lines, kicks):
        node = next(n for n in isf.NODES if n.name == name)
        words = line.replace("pwl(", "").replace(")", "").split()
        # current from ground into the net: a positive kick raises the node
        assert words[1:3] == ["0", node.net]
        times = [float(x) for x in words[3::2]]
        values = [float(x) for x in words[4::2]]
        w = isf.KICK_WIDTH_S
        assert times == pytest.approx([0, at - w / 2, at, at + w / 2], rel=1e-6, abs=0)
        assert values[2] == pytest.approx(2 * sign * node.charge / w, rel=1e-6, abs=0)
        # the triangle carries the node's charge
        assert 0.5 * w * values[2] == pytest.approx(sign * node.charge, rel=1e-6, abs=0)
        assert values[0] == values[1] == values[3] == 0


# ------------------------------------------------------------------------------
# Sensitivities
# ------------------------------------------------------------------------------

D_FAR = 1.6e-9
D_RX = 0.3e-9


def test_sensitivity_of_a_hand_made_pair():
    kicks = [("rx_n1", 30, 60.1e-9, 1), ("rx_n1", 31, 62.1e-9, -1)]
    far = {30: D_FAR + 0.5e-12, 31: D_FAR - 0.5e-12}
    phases, gamma, means = isf.sensitivities(kicks, far, {})["rx_n1"]
    # 1 ps between the pair over twice 0.05 fC
    assert gamma == pytest.approx([1e4], rel=1e-9, abs=0)
    assert phases == pytest.approx([60.1e-9], abs=1e-18)
    assert means == pytest.approx([D_FAR], abs=1e-18)


def test_sensitivity_of_a_feedback_node_is_rfb_less_far():
    # fb_n1 rides on rx_n1's pair: far moves by rx_n1's kicks, rfb by both
    kicks = [("rx_n1", 30, 60.1e-9, 1), ("fb_n1", 30, 61.7e-9, 1),
             ("rx_n1", 31, 62.1e-9, -1), ("fb_n1", 31, 63.7e-9, -1)]
    far = {30: D_FAR + 0.5e-12, 31: D_FAR - 0.5e-12}
    rfb = {30: far[30] + D_RX + 0.2e-12, 31: far[31] + D_RX - 0.2e-12}
    found = isf.sensitivities(kicks, far, rfb)
    assert found["rx_n1"][1] == pytest.approx([1e4], rel=1e-9, abs=0)
    assert found["fb_n1"][1] == pytest.approx([4e3], rel=1e-9, abs=0)
    assert found["fb_n1"][2] == pytest.approx([D_RX], abs=1e-18)


def test_sensitivity_of_garbled_pairs_fails():
    far = {30: D_FAR + 0.5e-12, 31: D_FAR - 0.5e-12, 32: D_FAR}
    swapped = [("rx_n1", 30, 60.1e-9, -1), ("rx_n1", 31, 62.1e-9, 1)]
    with pytest.raises(isf.IsfError):
        isf.sensitivities(swapped, far, {})
    odd = [("rx_n1", 30, 60.1e-9, 1), ("rx_n1", 31, 62.1e-9, -1), ("rx_n1", 32, 64.1e-9, 1)]
    with pytest.raises(isf.IsfError):
        isf.sensitivities(odd, far, {})
    apart = [("rx_n1", 30, 60.1e-9, 1), ("rx_n1", 32, 64.1e-9, -1)]
    with pytest.raises(isf.IsfError):
        isf.sensitivities(apart, far, {})


def test_cycle_edges_known_delays():
    t = np.arange(0, 6.5 * PERIOD, 1e-12)
    pad = np.zeros_like(t)
    out = np.zeros_like(t)
    shift = {1: 0.0, 2: 2e-12, 3: -1e-12}
    for c in range(6):
        rise = c * PERIOD + 0.1e-9
        late = rise + D_FAR + shift.get(c, 0.0)
        pad += VDD / 2 * (np.tanh((t - rise) / TAU) - np.tanh((t - rise - PERIOD / 2) / TAU))
        out += VDD / 2 * (np.tanh((t - late) / TAU) - np.tanh((t - late - PERIOD / 2) / TAU))
    found = isf.cycle_edges(t, pad, out, VDD, PERIOD, [1, 2, 3], D_FAR)
    for c in (1, 2, 3):
        assert found[c] == pytest.approx(D_FAR + shift[c], abs=0.05e-12)
    with pytest.raises(isf.IsfError):
        isf.cycle_edges(t, pad, out, VDD, PERIOD, [9], D_FAR)


def test_settled_spread_known_and_short_fails():
    assert isf.settled_spread([1.0e-9, 1.003e-9, 0.999e-9]) == pytest.approx(4e-12, abs=1e-18)
    with pytest.raises(isf.IsfError):
        isf.settled_spread([1e-9])


# ------------------------------------------------------------------------------
# Noise files and decks
# ------------------------------------------------------------------------------

def spectrum_text(blocks):
    out = []
    for rows in blocks:
        out.append(" frequency           onoise_spectrum")
        out += [f" {f:.9e}  {a:.9e}" for f, a in rows]
    return "\n".join(out) + "\n"


GOOD = [[(1e3, 2e-12), (1e4, 1e-12)], [(1e3, 3e-12), (1e4, 1.5e-12)]]


def test_read_spectra_known(tmp_path):
    path = tmp_path / "isf_noise.txt"
    path.write_text(spectrum_text(GOOD))
    blocks = isf.read_spectra(path, 2)
    assert len(blocks) == 2
    assert blocks[1].ravel().tolist() == pytest.approx(np.ravel(GOOD[1]).tolist(), rel=1e-9, abs=0)


@pytest.mark.parametrize("damage", ["count", "word", "negative", "falling", "headless",
                                    "missing"])
def test_read_spectra_garbled_fails(tmp_path, damage):
    path = tmp_path / "isf_noise.txt"
    text = spectrum_text(GOOD)
    if damage == "count":
        text = spectrum_text(GOOD[:1])
    elif damage == "word":
        text = text.replace("1.500000000e-12", "nope")
    elif damage == "negative":
        text = text.replace(" 1.500000000e-12", "-1.500000000e-12")
    elif damage == "falling":
        text = spectrum_text([GOOD[0], GOOD[1][::-1]])
    elif damage == "headless":
        text = " 1e2 1e-12\n" + text
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(isf.IsfError):
        isf.read_spectra(path, 2)


def test_noise_deck_closes_and_opens_each_forced_branch():
    rx, line = isf.FORWARD[0], isf.FORWARD[6]
    points = [(rx, {rx.net: 0.6, rx.upstream: 0.1}), (line, {line.net: 0.5, line.upstream: 0.7})]
    body, control = isf.noise_deck_lines(points, {"xfwd.xline.pbias": 0.55})
    assert body.count("1e12 noisy=0") == 4
    assert "vfix0 xfwd.xline.pbias 0 dc 0.550000" in body
    lines = control.splitlines()
    assert sum(line.startswith("noise ") for line in lines) == 2
    assert lines.count("wrdata isf_noise.txt onoise_spectrum") == 2
    # every closed switch is opened again before the next run
    closed = [line.split()[1] for line in lines if line.endswith("= 1e-3")]
    opened = [line.split()[1] for line in lines if line.endswith("= 1e12")]
    assert sorted(closed) == sorted(opened) and len(closed) == 4


# ------------------------------------------------------------------------------
# Jitter of one node
# ------------------------------------------------------------------------------

N_PHASES = 10
STEP = 5e-12
PHASES = 1e-9 + STEP * (np.arange(N_PHASES) + 0.5)
INSTANTS = np.linspace(1e-9, 1e-9 + N_PHASES * STEP, isf.BIAS_POINTS)
G0 = 1e4                # s/C
S_WHITE = 1e-24         # A^2/Hz
# The padded grid runs half a step past the outer phases to a zero gamma, so
# its trapezoid counts the ends as half of their half step: (N - 1/2) steps.
WIDTH = (N_PHASES - 0.5) * STEP


def spectra(density):
    """The same amplitude spectrum at every bias instant."""
    block = np.column_stack((FREQ, np.sqrt(density)))
    return [block.copy() for _ in INSTANTS]


def test_white_variance_of_a_flat_node_known():
    gamma = np.full(N_PHASES, G0)
    var, _, slow = isf.node_terms(PHASES, gamma, INSTANTS, spectra(np.full(FREQ.size, S_WHITE)))
    assert var == pytest.approx(0.5 * G0 ** 2 * S_WHITE * WIDTH, rel=1e-9, abs=0)
    assert np.all(slow == 0)
    # a gamma of either sign moves the edge alike
    flipped, _, _ = isf.node_terms(PHASES, -gamma, INSTANTS, spectra(np.full(FREQ.size, S_WHITE)))
    assert flipped == pytest.approx(var, rel=1e-12, abs=0)


def test_slow_excess_adds_coherently():
    # 1/f excess below the white frequency, none at or above it
    excess = np.where(FREQ < isf.WHITE_HZ, 1e-15 / FREQ, 0.0)
    gamma = np.full(N_PHASES, G0)
    var, freq, slow = isf.node_terms(PHASES, gamma, INSTANTS, spectra(S_WHITE + excess))
    # the white level is still read at 1 GHz
    assert var == pytest.approx(0.5 * G0 ** 2 * S_WHITE * WIDTH, rel=1e-9, abs=0)
    assert freq.tolist() == FREQ.tolist()
    # every edge of the window moves alike: amplitudes add, the window counts squared
    assert slow == pytest.approx(G0 ** 2 * excess * WIDTH ** 2, rel=1e-9, abs=0)
    # opposite halves of the window cancel
    split = np.where(np.arange(N_PHASES) < N_PHASES / 2, G0, -G0)
    _, _, none = isf.node_terms(PHASES, split, INSTANTS, spectra(S_WHITE + excess))
    assert np.max(none) < 1e-20 * np.max(slow)


def test_slow_band_ends_at_the_first_point_past_its_top():
    _, freq, slow = isf.node_terms(PHASES, np.full(N_PHASES, G0), INSTANTS,
                                   spectra(np.full(FREQ.size, S_WHITE)), f_top=250e6)
    # five a decade: 158 MHz, then 251 MHz
    assert freq[-1] == pytest.approx(10 ** 8.4, rel=1e-9, abs=0)
    assert freq.size == slow.size == 28


def test_node_terms_garbled_fails():
    gamma = np.full(N_PHASES, G0)
    flat = spectra(np.full(FREQ.size, S_WHITE))
    with pytest.raises(isf.IsfError):
        isf.node_terms(PHASES, gamma, INSTANTS, flat[:-1])
    with pytest.raises(isf.IsfError):
        isf.node_terms(PHASES[::-1], gamma, INSTANTS, flat)
    with pytest.raises(isf.IsfError):
        isf.node_terms(PHASES, gamma[:-1], INSTANTS, flat)
    unlike = [b.copy() for b in flat]
    unlike[3][:, 0] *= 1.01
    with pytest.raises(isf.IsfError):
        isf.node_terms(PHASES, gamma, INSTANTS, unlike)
    with pytest.raises(isf.IsfError):
        isf.node_terms(PHASES, gamma, INSTANTS, flat, f_white=5e9)


# ------------------------------------------------------------------------------
# Jitter of the path in the loop
# ------------------------------------------------------------------------------

def test_transfer_at_the_bandwidth_and_complementary():
    bw = 2e6
    assert isf.transfer("highpass", [bw], bw) == pytest.approx([0.5], rel=1e-12, abs=0)
    assert isf.transfer("lowpass", [bw], bw) == pytest.approx([0.5], rel=1e-12, abs=0)
    f = np.geomspace(1e3, 1e9, 25)
    both = isf.transfer("highpass", f, bw) + isf.transfer("lowpass", f, bw)
    assert both == pytest.approx(np.ones(f.size), rel=1e-12, abs=0)
    # far above the bandwidth the high pass passes, far below the low pass does
    assert isf.transfer("highpass", [1e9], bw)[0] > 0.99
    assert isf.transfer("lowpass", [1e3], bw)[0] > 0.99
    assert isf.transfer("allpass", f, bw).tolist() == [1.0] * f.size
    with pytest.raises(isf.IsfError):
        isf.transfer("bandpass", f, bw)


def white_term(var, count=1, source="stage", path="allpass"):
    """A node with white variance only, its slow spectrum zero over the band."""
    return {"name": "made_up", "source": source, "path": path, "count": count,
            "white_s2": var, "freq": FREQ.tolist(), "slow_s2_hz": [0.0] * FREQ.size}


def jitter(term, bandwidth=1e6, fref=500e6):
    return isf.path_jitter({"nodes": [term]}, bandwidth, fref)[term["source"]]


def test_white_node_jitter_known():
    var, fref = 1e-26, 500e6
    expected = math.sqrt(var * (F_HIGH - F_LOW) / (fref / 2))
    assert jitter(white_term(var)) == pytest.approx(expected, rel=1e-9, abs=0)
    assert jitter(white_term(var, 4)) == pytest.approx(2 * expected, rel=1e-9, abs=0)
    # the loop takes the white part below its bandwidth off a high-passed node
    bw = 20e6
    high = (F_HIGH - F_LOW) - bw * (math.atan(F_HIGH / bw) - math.atan(F_LOW / bw))
    low = bw * (math.atan(F_HIGH / bw) - math.atan(F_LOW / bw))
    assert jitter(white_term(var, path="highpass"), bw) == pytest.approx(
        math.sqrt(2 * var / fref * high), rel=1e-3, abs=0)
    assert jitter(white_term(var, path="lowpass"), bw) == pytest.approx(
        math.sqrt(2 * var / fref * low), rel=1e-3, abs=0)


def test_slow_node_jitter_known():
    # an edge density of a / f^2 integrates to a (1/f_low - 1/f_high)
    a = 1e-20
    term = dict(white_term(0.0), slow_s2_hz=(a / FREQ ** 2).tolist())
    assert jitter(term) == pytest.approx(math.sqrt(a * (1 / F_LOW - 1 / F_HIGH)), rel=1e-3, abs=0)
    # every stage of the kind adds its own
    assert jitter(dict(term, count=4)) == pytest.approx(2 * jitter(term), rel=1e-12, abs=0)
    # high-passed it is a / (f^2 + bw^2), which integrates to a / bw x the arctangents
    bw = 1e6
    assert jitter(dict(term, path="highpass"), bw) == pytest.approx(
        math.sqrt(a / bw * (math.atan(F_HIGH / bw) - math.atan(F_LOW / bw))), rel=1e-3, abs=0)


def test_node_jitter_garbled_fails():
    with pytest.raises(isf.IsfError):
        jitter(white_term(1e-26, path="sideways"))
    # the band must fit under half the reference
    with pytest.raises(isf.IsfError):
        jitter(white_term(1e-26), fref=400e6)
    with pytest.raises(isf.IsfError):
        jitter(white_term(1e-26), bandwidth=0.0)
    # a slow spectrum that stops short of the band's top
    short = dict(white_term(1e-26), freq=FREQ[:26].tolist(), slow_s2_hz=[0.0] * 26)
    with pytest.raises(isf.IsfError):
        jitter(short)


def test_path_jitter_root_sum_square_by_source():
    nodes = [white_term(9e-26, source="rx"), white_term(16e-26, source="rx"),
             white_term(1e-26, 4)]
    shares = isf.path_jitter({"nodes": nodes}, 1e6, 500e6)
    unit = math.sqrt(1e-26 * (F_HIGH - F_LOW) / 250e6)
    assert shares == {"rx": pytest.approx(5 * unit, rel=1e-9, abs=0),
                      "stage": pytest.approx(2 * unit, rel=1e-9, abs=0)}
