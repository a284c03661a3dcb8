# ==============================================================================
# pfd.py                 Detector, arming and line gate bench
# ==============================================================================

import argparse
import sys

import numpy as np

from benches import spicekit
from benches.measure import crossings

PERIOD = 2e-9
EDGE = 80e-12
REFBUF_LAG = 40e-12
STEP = 10e-12
PHASES_PS = (-500, -200, -50, -5, 0, 5, 50, 200, 500)
ARM_CASES = (("late", 1.4), ("early", 0.8))

# limits the figures are judged against
RESET_PS = (80.0, 150.0)
GAIN = (0.6, 1.4)
SMALL_PHASE_TOL_PS = 2.0
SKEW_PS = 10.0
LINE_DELAY_PS = 60.0
FIRST_EDGE_TOL_PS = 2.0

# transfer run timing, ref edges at T0 + n * PERIOD
T0 = 1e-9
ARM_AT = 3.1e-9
WINDOW = (11e-9, 21e-9)
STOP = 21.5e-9

# arming run timing
ARM2_RISE = 6.1e-9
ARM2_FALL = 25.3e-9
ARM2_STOP = 30e-9


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def pulse_widths(t, v, level, t0, t1):
    """Widths of the high pulses that start inside [t0, t1) and end in the record."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    widths = []
    for r in rises[(rises >= t0) & (rises < t1)]:
        later = falls[falls > r]
        if later.size:
            widths.append(later[0] - r)
    return np.array(widths)


def mean_width(t, v, level, t0, t1, name):
    widths = pulse_widths(t, v, level, t0, t1)
    if widths.size < 2:
        raise MeasureError(f"{name}: {widths.size} pulses in the window, expected several")
    return float(widths.mean())


def paired_delays(t, launch, arrive, level, edge_launch, edge_arrive, t0, t1, limit):
    """Delay from each launch edge in [t0, t1) to the next arrive edge within limit."""
    starts = crossings(t, launch, level, edge_launch)
    ends = crossings(t, arrive, level, edge_arrive)
    delays = []
    for s in starts[(starts >= t0) & (starts < t1)]:
        later = ends[(ends > s - limit) & (ends < s + limit)]
        if later.size:
            delays.append(later[np.argmin(abs(later - s))] - s)
    return np.array(delays)


def worst_skew(t, true, comp, level, t0, t1):
    """Largest edge offset between a signal and its complement, either edge."""
    found = []
    for a, b in (("rise", "fall"), ("fall", "rise")):
        found.extend(paired_delays(t, true, comp, level, a, b, t0, t1, 100e-12))
    if not found:
        raise MeasureError("no complementary edges to compare")
    return float(max(abs(x) for x in found))


def first_rise(t, v, level, after):
    rises = crossings(t, v, level, "rise")
    rises = rises[rises > after]
    return float(rises[0]) if rises.size else None


def gain_and_dead_zone(transfer):
    """Slope through the +-5 ps points, and the phase lost inside them."""
    plus, minus = transfer[5], transfer[-5]
    if not (np.isfinite(plus) and np.isfinite(minus)):
        raise ValueError("transfer at +-5 ps is NaN or inf")
    gain = (plus - minus) / 10e-12
    lost = max(5e-12 - plus, 5e-12 + minus, 0.0)
    return gain, lost


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def clock(name, node, delay, vdd_expr="{vdd}"):
    """A 50 ohm clock source with real edges, rising first at T0 + delay."""
    width = PERIOD / 2 - EDGE
    return (
        f"v{name} s{name} 0 pulse(0 {vdd_expr} {T0 + delay - EDGE / 2:.4e} "
        f"{EDGE:.3e} {EDGE:.3e} {width:.4e} {PERIOD:.4e})\n"
        f"r{name} s{name} {node} 50\n"
    )


def loads(k):
    """Pump switch gates, the line input inverter and a synchroniser input."""
    return "".join([
        f"xlu{k} vss up{k} vss vss sg13_lv_nmos w=2u l=0.13u\n",
        f"xlub{k} vss upb{k} vss vss sg13_lv_nmos w=2u l=0.13u\n",
        f"xld{k} vss dn{k} vss vss sg13_lv_nmos w=2u l=0.13u\n",
        f"xldb{k} vss dnb{k} vss vss sg13_lv_nmos w=2u l=0.13u\n",
        f"xlp{k} lo{k} lin{k} vload vload sg13_lv_pmos w=2u l=0.13u\n",
        f"xln{k} lo{k} lin{k} vss vss sg13_lv_nmos w=1u l=0.13u\n",
        f"xep{k} eo{k} early{k} vload vload sg13_lv_pmos w=0.5u l=0.13u\n",
        f"xen{k} eo{k} early{k} vss vss sg13_lv_nmos w=0.3u l=0.13u\n",
    ])


def detector(k):
    return (
        f"xpfd{k} ref{k} refbuf{k} fb{k} arm{k} lin{k} up{k} upb{k} dn{k} dnb{k} "
        f"early{k} vdd{k} vss dll_pfd\n"
        f"vdd{k} vdd{k} 0 {{vdd}}\n"
    )


def common(corner):
    return (
        "* pfd bench\n"
        + (spicekit.signoff_header() or spicekit.header(corner))
        + spicekit.cells("dll_pfd")
        + "vss vss 0 0\nvload vload 0 {vdd}\n"
    )


def transfer_deck(corner):
    deck = [common(corner)]
    for k, phase in enumerate(PHASES_PS):
        lag = (phase * 1e-12) % PERIOD
        deck.append(f"* phase {phase} ps\n")
        deck.append(clock(f"ref{k}", f"ref{k}", 0.0))
        deck.append(clock(f"rb{k}", f"refbuf{k}", REFBUF_LAG))
        deck.append(clock(f"fb{k}", f"fb{k}", lag))
        deck.append(f"varm{k} sarm{k} 0 pulse(0 {{vdd}} {ARM_AT:.4e} {EDGE:.3e} {EDGE:.3e} 1 2)\n")
        deck.append(f"rarm{k} sarm{k} arm{k} 50\n")
        deck.append(detector(k))
        deck.append(loads(k))

    names = []
    for k in range(len(PHASES_PS)):
        names += [f"up{k}", f"upb{k}", f"dn{k}", f"dnb{k}", f"refbuf{k}", f"lin{k}"]
    probes = " ".join(f"v({n})" for n in names)
    currents = " ".join(f"i(vdd{k})" for k in range(len(PHASES_PS)))
    deck.append(
        ".options method=trap\n"
        ".control\nset wr_singlescale\nset wr_vecnames\n"
        f"tran 1p {STOP:.4e} 0 {STEP:.3e}\n"
        f"wrdata transfer.dat {probes} {currents}\n"
        ".endc\n.end\n"
    )
    return "".join(deck), names + [f"i{k}" for k in range(len(PHASES_PS))]


def arming_deck(corner):
    deck = [common(corner)]
    for k, (label, ratio) in enumerate(ARM_CASES):
        deck.append(f"* arming, fb is linein delayed by {ratio} periods\n")
        deck.append(clock(f"ref{k}", f"ref{k}", 0.0))
        deck.append(clock(f"rb{k}", f"refbuf{k}", REFBUF_LAG))
        deck.append(
            f"varm{k} sarm{k} 0 pulse(0 {{vdd}} {ARM2_RISE:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{ARM2_FALL - ARM2_RISE:.4e} 1)\n"
            f"rarm{k} sarm{k} arm{k} 50\n"
        )
        # The bench delay is an ideal matched line, reshaped to a real edge.
        deck.append(
            f"elin{k} dl{k}a 0 lin{k} 0 2\n"
            f"rdl{k}a dl{k}a dl{k}b 50\n"
            f"tdl{k} dl{k}b 0 dl{k}c 0 z0=50 td={ratio * PERIOD:.4e}\n"
            f"rdl{k}c dl{k}c 0 50\n"
            f"edl{k} dl{k}d 0 dl{k}c 0 1\n"
            f"rdl{k}d dl{k}d dl{k}e 1k\n"
            f"cdl{k}e dl{k}e 0 40f\n"
            f"efb{k} sfb{k} 0 dl{k}e 0 1\n"
            f"rfb{k} sfb{k} fb{k} 50\n"
        )
        deck.append(detector(k))
        deck.append(loads(k))

    names = []
    for k in range(len(ARM_CASES)):
        names += [f"ref{k}", f"refbuf{k}", f"fb{k}", f"lin{k}", f"up{k}", f"dn{k}", f"early{k}"]
    probes = " ".join(f"v({n})" for n in names)
    deck.append(
        ".options method=trap\n"
        ".control\nset wr_singlescale\nset wr_vecnames\n"
        f"tran 1p {ARM2_STOP:.4e} 0 {STEP:.3e}\n"
        f"wrdata arming.dat {probes}\n"
        ".endc\n.end\n"
    )
    return "".join(deck), names


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def transfer_figures(wave, vdd):
    half = vdd / 2
    t = wave["time"]
    lo, hi = WINDOW
    out = {"transfer": {}}

    for k, phase in enumerate(PHASES_PS):
        up = mean_width(t, wave[f"up{k}"], half, lo, hi, f"up at {phase} ps")
        dn = mean_width(t, wave[f"dn{k}"], half, lo, hi, f"dn at {phase} ps")
        out["transfer"][phase] = up - dn

    zero = PHASES_PS.index(0)
    both = np.minimum(wave[f"up{zero}"], wave[f"dn{zero}"])
    out["reset"] = mean_width(t, both, half, lo, hi, "reset pulse")

    out["gain"], out["dead_zone"] = gain_and_dead_zone(out["transfer"])

    skews = []
    for k in range(len(PHASES_PS)):
        skews.append(worst_skew(t, wave[f"up{k}"], wave[f"upb{k}"], half, lo, hi))
        skews.append(worst_skew(t, wave[f"dn{k}"], wave[f"dnb{k}"], half, lo, hi))
    out["skew"] = max(skews)

    delays = paired_delays(t, wave[f"refbuf{zero}"], wave[f"lin{zero}"], half,
                           "rise", "rise", lo, hi, 300e-12)
    if delays.size < 2:
        raise MeasureError("no refbuf to linein edges")
    out["line_delay"] = float(delays.mean())

    window = (t >= lo) & (t <= hi)
    supply = wave[f"i{zero}"][window]
    if not np.all(np.isfinite(supply)):
        raise ValueError("supply current is NaN or inf in the window")
    current = -np.trapezoid(supply, t[window]) / (t[window][-1] - t[window][0])
    out["current"] = float(current)
    return out


def arming_figures(wave, vdd):
    half = vdd / 2
    t = wave["time"]
    out = {}

    for k, (label, ratio) in enumerate(ARM_CASES):
        ref, lin, fb = wave[f"ref{k}"], wave[f"lin{k}"], wave[f"fb{k}"]
        up, dn, early = wave[f"up{k}"], wave[f"dn{k}"], wave[f"early{k}"]
        if not np.all(np.isfinite(early)):
            raise ValueError(f"{label}: early flag is NaN or inf")
        before = t < ARM2_RISE
        quiet_before = max(lin[before].max(), up[before].max(), dn[before].max())

        first_up = first_rise(t, up, half, ARM2_RISE)
        first_dn = first_rise(t, dn, half, ARM2_RISE)
        if first_up is None or first_dn is None:
            raise MeasureError(f"{label}: no up or dn pulse after arming")
        first = "up" if first_up < first_dn else "dn"
        compared = min(first_up, first_dn)

        delays = paired_delays(t, wave[f"refbuf{k}"], lin, half, "rise", "rise",
                               ARM2_RISE, ARM2_FALL, 300e-12)
        if delays.size < 3:
            raise MeasureError(f"{label}: too few linein edges")
        lin_first = first_rise(t, lin, half, 0.0)
        ref_rises = crossings(t, ref, half, "rise")
        opened = ref_rises[ref_rises < lin_first][-1]
        fb_first = first_rise(t, fb, half, 0.0)

        settled = (t > compared + PERIOD) & (t < ARM2_FALL)
        after = t > ARM2_FALL + 2e-9
        out[label] = {
            "ratio": ratio,
            "quiet_before": float(quiet_before),
            "first": first,
            "first_width": float(pulse_widths(t, up if first == "up" else dn, half,
                                              compared - 1e-12, compared + 1e-12)[0]),
            "forward": fb_first - opened,
            "first_delay": float(delays[0]),
            "later_delay": float(delays[1:].mean()),
            "early_min": float(early[settled].min()),
            "early_max": float(early[settled].max()),
            "quiet_after": float(max(lin[after].max(), up[after].max(),
                                     dn[after].max(), early[after].max())),
        }
    return out


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def judge(corner, tr, arm, vdd):
    failures = []
    if not RESET_PS[0] <= tr["reset"] * 1e12 <= RESET_PS[1]:
        failures.append("reset pulse out of range")
    if not GAIN[0] <= tr["gain"] <= GAIN[1]:
        failures.append("gain near zero")
    for phase in (-5, 5):
        if abs(tr["transfer"][phase] * 1e12 - phase) > SMALL_PHASE_TOL_PS:
            failures.append(f"transfer at {phase} ps")
    if tr["skew"] * 1e12 > SKEW_PS:
        failures.append("complement skew")
    if corner == "tt" and tr["line_delay"] * 1e12 > LINE_DELAY_PS:
        failures.append("refbuf to linein delay")

    low, high = 0.1 * vdd, 0.9 * vdd
    for label, want, flag in (("late", "up", 0), ("early", "dn", 1)):
        a = arm[label]
        if a["first"] != want:
            failures.append(f"{label}: first correction {a['first']}")
        if (flag and a["early_min"] < high) or (not flag and a["early_max"] > low):
            failures.append(f"{label}: early flag")
        if a["quiet_before"] > low or a["quiet_after"] > low:
            failures.append(f"{label}: not held while disarmed")
        if abs(a["first_delay"] - a["later_delay"]) * 1e12 > FIRST_EDGE_TOL_PS:
            failures.append(f"{label}: first linein edge")
    return failures


def report(corner, tr, arm, vdd):
    ps = 1e12
    print(f"corner        {corner}")
    print(f"reset_ps      = {tr['reset'] * ps:.1f}")
    for phase in PHASES_PS:
        print(f"transfer_{phase:+d}ps".replace("+", "p").replace("-", "m")
              + f" = {tr['transfer'][phase] * ps:.1f}")
    print(f"gain          = {tr['gain']:.3f}")
    print(f"dead_zone_ps  = {tr['dead_zone'] * ps:.1f}")
    print(f"skew_ps       = {tr['skew'] * ps:.1f}")
    print(f"line_delay_ps = {tr['line_delay'] * ps:.1f}")
    print(f"idd_ua        = {tr['current'] * 1e6:.1f}")
    print(f"power_uw      = {tr['current'] * vdd * 1e6:.1f}")
    for label, a in arm.items():
        print(f"arm_{label}_forward_ps     = {a['forward'] * ps:.1f}")
        print(f"arm_{label}_first_is_up    = {int(a['first'] == 'up')}")
        print(f"arm_{label}_first_width_ps = {a['first_width'] * ps:.1f}")
        print(f"arm_{label}_early          = {int(a['early_min'] > vdd / 2)}")
        print(f"arm_{label}_first_edge_ps  = {a['first_delay'] * ps:.2f}")
        print(f"arm_{label}_later_edge_ps  = {a['later_delay'] * ps:.2f}")
        print(f"arm_{label}_quiet_v        = {max(a['quiet_before'], a['quiet_after']):.3f}")


def run_corner(corner):
    vdd = spicekit.CORNERS[corner]["vdd"]
    folder = f"/tmp/run_pfd/{corner}"

    deck, names = transfer_deck(corner)
    spicekit.run(deck, folder, "transfer")
    tr = transfer_figures(spicekit.read_wrdata(f"{folder}/transfer.dat", names), vdd)

    deck, names = arming_deck(corner)
    spicekit.run(deck, folder, "arming")
    arm = arming_figures(spicekit.read_wrdata(f"{folder}/arming.dat", names), vdd)

    report(corner, tr, arm, vdd)
    return judge(corner, tr, arm, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="dll_pfd design bench")
    parser.add_argument("--corner", choices=sorted(spicekit.CORNERS) + ["all"], default="tt")
    args = parser.parse_args(argv)
    corners = sorted(spicekit.CORNERS) if args.corner == "all" else [args.corner]

    failed = False
    for corner in corners:
        try:
            failures = run_corner(corner)
        except (spicekit.SimulationError, MeasureError, ValueError) as err:
            print(f"error {corner}: {err}", file=sys.stderr)
            return 1
        for text in failures:
            print(f"fail {corner}: {text}")
        failed = failed or bool(failures)
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
