# ==============================================================================
# div4.py                Divider ratio over frequency and stopped-clock restart
# ==============================================================================

import argparse
import sys

import numpy as np

from benches import spicekit

FREQUENCIES_MHZ = (300, 500, 800)
EDGE = 80e-12
RESTART_MHZ = 500
BEFORE = (16, 17, 18, 19)
AFTER = 24
STOP = 1e-6
FIRST_EDGE_LIMIT = 8


# ------------------------------------------------------------------------------
# Edge arithmetic
# ------------------------------------------------------------------------------

def rising_edges(time, volts, level):
    """Times where volts crosses level upward, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.size < 2 or time.size != volts.size:
        raise ValueError("waveform too short or ragged")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("NaN or inf in the waveform")
    below = volts[:-1] < level
    above = volts[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def counts_between(clock_edges, out_edges):
    """Clock rising edges inside each interval between output rising edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if clock_edges.size == 0:
        raise ValueError("no clock edges to count")
    if out_edges.size < 2:
        raise ValueError("fewer than two output edges")
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(out_edges))):
        raise ValueError("NaN or inf among the edge times")
    return [int(np.count_nonzero((clock_edges > a) & (clock_edges <= b)))
            for a, b in zip(out_edges[:-1], out_edges[1:])]


def restart_figures(clock_edges, out_edges, resume):
    """Clock edges to the first output edge after resume, and the worst count error."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(out_edges))
            and np.isfinite(resume)):
        raise ValueError("NaN or inf among the edge times")
    clock_after = clock_edges[clock_edges > resume]
    out_after = out_edges[out_edges > resume]
    if clock_after.size == 0:
        raise ValueError("no clock edge after the restart")
    if out_after.size < 2:
        raise ValueError("no division after the restart")
    first = int(np.count_nonzero(clock_after <= out_after[0]))
    error = max(abs(n - 4) for n in counts_between(clock_after, out_after))

    # an output edge with no clock edge before it is a glitch, a whole count wrong
    if first == 0:
        error = max(error, 4)
    return first, error


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def stand_in(net, tag):
    """About 10 fF of logic input, kit devices."""
    return (f"xpl_{tag} sink_{tag} {net} vdd vdd sg13_lv_pmos w=2.6u l=0.13u\n"
            f"xnl_{tag} sink_{tag} {net} 0 0 sg13_lv_nmos w=1.3u l=0.13u\n")


def divider(tag, source):
    return (f"{source}\n"
            f"rsrc_{tag} src_{tag} clk_{tag} 50\n"
            f"vsup_{tag} vdd sup_{tag} 0\n"
            f"xdiv_{tag} clk_{tag} out_{tag} sup_{tag} sup_{tag} 0 dll_div4\n" + stand_in(f"out_{tag}", tag))


def ratio_deck(corner, folder):
    text = f"* dll_div4 ratio bench, corner {corner}\n" + spicekit.header(corner) + spicekit.cells("dll_div4")
    text += "vdd vdd 0 {vdd}\n"
    names = []
    for mhz in FREQUENCIES_MHZ:
        period = 1e-6 / mhz
        source = (f"vsrc_f{mhz} src_f{mhz} 0 pulse(0 {{vdd}} 0.2n {EDGE:.4g} {EDGE:.4g} "
                  f"{period / 2 - EDGE:.4g} {period:.4g})")
        text += divider(f"f{mhz}", source)
        names += [f"clk_f{mhz}", f"out_f{mhz}"]
    stop = 48 / min(FREQUENCIES_MHZ) * 1e-6
    step = 1 / max(FREQUENCIES_MHZ) * 1e-6 / 200
    control = [
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"meas tran iavg_500 avg i(vsup_f500) from={stop / 4:.4g} to={stop:.4g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {folder}/ratio.txt " + " ".join(f"v({n})" for n in names),
    ]
    text += ".options method=trap\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text, names


def stopped_source(tag, level, before):
    """500 MHz clock that halts at level for STOP after some cycles, then resumes."""
    period = 1e-6 / RESTART_MHZ
    high = "{vdd}"
    points = [(0.0, "0")]
    t = 0.2e-9

    def cycle(t):
        return [(t, "0"), (t + EDGE, high), (t + period / 2, high), (t + period / 2 + EDGE, "0")]

    for _ in range(before):
        points += cycle(t)
        t += period
    if level == "high":
        points += [(t, "0"), (t + EDGE, high)]
        t += STOP
        points += [(t, high), (t + EDGE, "0")]
        resume = t + EDGE
        t += period / 2
    else:
        t += STOP
        resume = t
    for _ in range(AFTER):
        points += cycle(t)
        t += period
    pwl = " ".join(f"{time:.6g} {value}" for time, value in points)
    return f"vsrc_{tag} src_{tag} 0 pwl({pwl})", resume, t


def restart_deck(corner, folder):
    text = f"* dll_div4 restart bench, corner {corner}\n" + spicekit.header(corner) + spicekit.cells("dll_div4")
    text += "vdd vdd 0 {vdd}\n"
    # every counter state at the stop, for both clock levels
    resumes = {}
    names = []
    stop = 0.0
    for level in ("low", "high"):
        for before in BEFORE:
            tag = f"stop{level}{before}"
            source, resumes[tag], end = stopped_source(tag, level, before)
            text += divider(tag, source)
            names += [f"clk_{tag}", f"out_{tag}"]
            stop = max(stop, end)
    # the restart is a functional check, so a coarser step keeps the 1 us stop short
    step = 1 / RESTART_MHZ * 1e-6 / 100
    control = [
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {folder}/restart.txt " + " ".join(f"v({n})" for n in names),
    ]
    text += ".options method=trap\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text, names, resumes


def input_cap_deck(corner, level):
    """Small-signal clk capacitance with clk parked at one rail."""
    text = f"* dll_div4 input capacitance, corner {corner}\n" + spicekit.header(corner) + spicekit.cells("dll_div4")
    text += ("vdd vdd 0 {vdd}\n"
             f"vin clk 0 dc {level} ac 1\n"
             "xdiv clk out vdd vdd 0 dll_div4\n"
             ".control\n"
             "ac lin 3 90meg 110meg\n"
             "let cin = -imag(i(vin)) / (2 * pi * 1e8)\n"
             "meas ac cin_f find cin at=100meg\n"
             ".endc\n.end\n")
    return text


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spicekit.CORNERS))
    args = parser.parse_args(argv)
    folder = f"/tmp/run_div4/{args.corner}"
    half = spicekit.CORNERS[args.corner]["vdd"] / 2
    result = {}

    try:
        deck, names = ratio_deck(args.corner, folder)
        found = spicekit.measures(spicekit.run(deck, folder, "ratio"))
        wave = spicekit.read_wrdata(f"{folder}/ratio.txt", names)
        for mhz in FREQUENCIES_MHZ:
            clock = rising_edges(wave["time"], wave[f"clk_f{mhz}"], half)
            out = rising_edges(wave["time"], wave[f"out_f{mhz}"], half)[2:]
            if out.size < 4:
                raise ValueError(f"{mhz} MHz: only {out.size} output edges")
            counts = counts_between(clock, out)
            result[f"ratio_{mhz}"] = np.mean(np.diff(out)) * mhz * 1e6
            result[f"count_error_{mhz}"] = max(abs(n - 4) for n in counts)
        result["power_500_uw"] = found["iavg_500"] * 2 * half * 1e6

        cin = []
        for rail, level in (("low", "0"), ("high", "{vdd}")):
            log = spicekit.run(input_cap_deck(args.corner, level), folder, f"div4_cin_{rail}")
            cin.append(spicekit.measures(log)["cin_f"])
        result["cin_ff"] = max(cin) * 1e15

        deck, names, resumes = restart_deck(args.corner, folder)
        spicekit.run(deck, folder, "restart")
        wave = spicekit.read_wrdata(f"{folder}/restart.txt", names)
        for level in ("low", "high"):
            worst_first, worst_error = 0, 0
            for before in BEFORE:
                tag = f"stop{level}{before}"
                clock = rising_edges(wave["time"], wave[f"clk_{tag}"], half)
                out = rising_edges(wave["time"], wave[f"out_{tag}"], half)
                first, error = restart_figures(clock, out, resumes[tag])
                worst_first, worst_error = max(worst_first, first), max(worst_error, error)
            result[f"restart_{level}_first_edge"] = worst_first
            result[f"restart_{level}_count_error"] = worst_error
    except (spicekit.SimulationError, KeyError, ValueError) as err:
        print(f"div4 bench failed: {err!r}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    bad = [n for n, v in result.items() if "count_error" in n and v != 0]
    bad += [n for n, v in result.items() if "first_edge" in n and v > FIRST_EDGE_LIMIT]
    if bad:
        print("div4 bench: wrong division in " + ", ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
