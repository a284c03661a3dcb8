# ==============================================================================
# decap.py               Decoupling value, damping and supply ripple
# ==============================================================================

import argparse
import math
import re
import sys

import numpy as np

from benches import spicekit

PERIOD = 2e-9
EDGE = 100e-12
FEED_OHM = 1.0
FEED_NH = 1.0
SQUARES = 18
SQUARE_UM = 30.0
STEP_AT = 4e-9
STEP_SPAN = 5e-9


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def impedance_deck(corner):
    text = f"* dll_decap impedance, corner {corner}\n" + spicekit.header(corner) + spicekit.cells("dll_decap")
    text += (
        "vac top 0 dc 0 ac 1\n"
        "xdecap top 0 dll_decap\n"
        f"vfeed feed 0 dc 0\n"
        f"rfeed feed fl {FEED_OHM}\n"
        f"lfeed fl node {FEED_NH}n\n"
        "xdecap_n node 0 dll_decap\n"
        "iprobe 0 node dc 0 ac 1\n"
        ".control\n"
        "ac dec 200 10meg 10g\n"
        "let zdecap = -1 / i(vac)\n"
        "let cdecap = -1 / (2 * pi * frequency * imag(zdecap))\n"
        "let rdecap = real(zdecap)\n"
        "let znode = mag(v(node))\n"
        "meas ac c_f find cdecap at=10meg\n"
        "meas ac r_ohm find rdecap at=1g\n"
        "meas ac zpeak max znode\n"
        ".endc\n.end\n")
    return text


def stand_in(net, tag):
    """One 7.5 fF gate load of kit devices on net."""
    return (f"xpl_{tag} sink_{tag} {net} {{supply}} {{supply}} sg13_lv_pmos w=2u l=0.13u\n"
            f"xnl_{tag} sink_{tag} {net} 0 0 sg13_lv_nmos w=1u l=0.13u\n")


def load_block(tag, decap):
    """Receiver pair, spine driver and spine on one fed supply."""
    supply = f"avdd_{tag}"
    text = (f"rfeed_{tag} vdd fl_{tag} {FEED_OHM}\n"
            f"lfeed_{tag} fl_{tag} {supply} {FEED_NH}n\n"
            f"vsrc_{tag} src_{tag} 0 pulse(0 {{vdd}} 0.3n {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})\n"
            f"rsrc_{tag} src_{tag} in_{tag} 50\n"
            f"xref_{tag} in_{tag} rref_{tag} bref_{tag} {supply} {supply} 0 dll_rx\n"
            f"xdrv_{tag} bref_{tag} near_{tag} {supply} {supply} 0 dll_spine_drv\n"
            f"xspine_{tag} near_{tag} far_{tag} 0 dll_spine\n"
            f"xfb_{tag} far_{tag} rfb_{tag} bfb_{tag} {supply} {supply} 0 dll_rx\n")
    for net in ("rref", "rfb", "bfb"):
        for i in (1, 2):
            text += stand_in(f"{net}_{tag}", f"{net}{i}_{tag}").replace("{supply}", supply)
    if decap:
        text += f"xdecap_{tag} {supply} 0 dll_decap\n"
    return text


def ripple_deck(corner):
    stop = 20 * PERIOD
    start = 12 * PERIOD
    text = f"* dll_decap supply ripple, corner {corner}\n" + spicekit.header(corner)
    text += spicekit.cells("dll_rx", "dll_spine_drv", "dll_spine", "dll_decap")
    text += "vdd vdd 0 {vdd}\n" + load_block("damped", True) + load_block("bare", False)

    # ring test, 10 mA step into the decap alone
    text += (f"rfeed_step vdd fl_step {FEED_OHM}\n"
             f"lfeed_step fl_step avdd_step {FEED_NH}n\n"
             "xdecap_step avdd_step 0 dll_decap\n"
             f"istep avdd_step 0 pulse(0 10m {STEP_AT:.4g} 20p 20p {stop:.4g} {2 * stop:.4g})\n")

    control = [f"tran 10p {stop:.4g}", "set wr_singlescale", "set wr_vecnames",
               "wrdata step.txt v(avdd_step)"]
    for tag in ("damped", "bare"):
        control += [
            f"meas tran pp_{tag} pp v(avdd_{tag}) from={start:.4g} to={stop:.4g}",
            f"meas tran avg_{tag} avg v(avdd_{tag}) from={start:.4g} to={stop:.4g}",
            f"meas tran i_{tag} avg i(lfeed_{tag}) from={start:.4g} to={stop:.4g}",
        ]
    control.append(f"meas tran step_end avg v(avdd_step) from={stop - 10e-9:.4g} to={stop:.4g}")
    text += ".options method=trap\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text


def step_levels(time, volts, start, stop):
    """Undershoot after a load step and the peak of the ring that follows it."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size != volts.size:
        raise ValueError("time and waveform differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("NaN or inf in the step response")
    window = (time >= start) & (time <= stop)
    t, v = time[window], volts[window]
    if t.size < 3:
        raise ValueError("too few samples in the step window")

    # The node sits at the pre-step supply when the window opens, so the peak
    # is taken after the undershoot and not from the start of the window.
    lowest = int(np.argmin(v))
    if lowest == v.size - 1:
        raise ValueError("step response is still falling at the end of the window")
    return float(v[lowest]), float(v[lowest + 1:].max())


def q_from_step(low, high, final):
    """Quality factor from the overshoot ratio of a current step response."""
    if not all(math.isfinite(x) for x in (low, high, final)):
        raise ValueError("step levels must be finite")
    undershoot = final - low
    overshoot = high - final
    if undershoot <= 0:
        raise ValueError("step response has no undershoot")
    if overshoot < 0:
        raise ValueError("ring peak after the undershoot lies below the final level")
    if overshoot >= undershoot:
        raise ValueError("step response does not decay")
    if overshoot <= 1e-6 * undershoot:
        return 0.5
    decrement = -math.log(overshoot / undershoot)
    zeta = decrement / math.sqrt(math.pi ** 2 + decrement ** 2)
    return 1 / (2 * zeta)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spicekit.CORNERS))
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = args.folder or f"/tmp/run_decap/{args.corner}"
    vdd = spicekit.CORNERS[args.corner]["vdd"]

    try:
        log = spicekit.run(impedance_deck(args.corner), folder, "impedance")
        found = spicekit.measures(log)
        peak = re.search(r"^zpeak\s*=\s*\S+\s+at=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if peak is None:
            raise ValueError("no impedance peak frequency in the log")
        found["fpeak"] = float(peak.group(1))
        found.update(spicekit.measures(spicekit.run(ripple_deck(args.corner), folder, "ripple")))
        step = spicekit.read_wrdata(f"{folder}/step.txt", ["avdd_step"])
        found["step_min"], found["step_max"] = step_levels(step["time"], step["avdd_step"],
                                                           STEP_AT, STEP_AT + STEP_SPAN)
        cap = found["c_f"]
        damping = found["r_ohm"]
        result = {
            "c_pf": cap * 1e12,
            "r_damp_ohm": damping,
            "q_feed": math.sqrt(FEED_NH * 1e-9 / cap) / (FEED_OHM + damping),
            "q_step": q_from_step(found["step_min"], found["step_max"], found["step_end"]),
            "z_peak_ohm": found["zpeak"],
            "f_peak_mhz": found["fpeak"] / 1e6,
            "mim_area_um2": SQUARES * SQUARE_UM ** 2,
            "ripple_mv": found["pp_damped"] * 1e3,
            "ripple_bare_mv": found["pp_bare"] * 1e3,
            "droop_mv": (vdd - found["avg_damped"]) * 1e3,
            "load_current_ua": found["i_damped"] * 1e6,
        }
    except (spicekit.SimulationError, KeyError, ZeroDivisionError, ValueError) as err:
        print(f"decap bench failed: {err!r}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
