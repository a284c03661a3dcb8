# ==============================================================================
# spine.py               Spine driver into the spine, delay and edges
# ==============================================================================

import argparse
import math
import sys

from benches import spicekit

PERIOD = 2e-9
EDGE = 100e-12
PAD_EDGE = 80e-12           # reference at the pad, through 50 ohm and 50 fF as in the loop bench
CYCLE = 6


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stand_in(net, tag):
    """One 7.5 fF gate load of kit devices on net."""
    return (f"xpl_{tag} sink_{tag} {net} vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
            f"xnl_{tag} sink_{tag} {net} 0 0 sg13_lv_nmos w=1u l=0.13u\n")


def path(tag, en):
    """Source, driver, spine and the feedback receiver with its loads."""
    text = (f"vsrc_{tag} src_{tag} 0 pulse(0 {{vdd}} 0.3n {EDGE:.4g} {EDGE:.4g} "
            f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})\n"
            f"rsrc_{tag} src_{tag} in_{tag} 50\n"
            f"vsup_{tag} vdd sup_{tag} 0\n"
            f"xdrv_{tag} in_{tag} near_{tag} {en} sup_{tag} 0 dll_spine_drv\n"
            f"xspine_{tag} near_{tag} far_{tag} 0 dll_spine\n"
            f"xrx_{tag} far_{tag} rout_{tag} rbuf_{tag} vdd vdd 0 dll_rx\n")
    for i in (1, 2):
        text += stand_in(f"rout_{tag}", f"{tag}o{i}") + stand_in(f"rbuf_{tag}", f"{tag}b{i}")
    return text


def reference():
    """The reference receiver behind the pad, with the same loads as the feedback one."""
    text = (f"vpad pad_s 0 pulse(0 {{vdd}} 0.3n {PAD_EDGE:.4g} {PAD_EDGE:.4g} "
            f"{PERIOD / 2 - PAD_EDGE:.4g} {PERIOD:.4g})\n"
            "rpad pad_s pad 50\n"
            "cpad pad 0 50f\n"
            "xrx_ref pad ref_out ref_buf vdd vdd 0 dll_rx\n")
    for i in (1, 2):
        text += stand_in("ref_out", f"refo{i}") + stand_in("ref_buf", f"refb{i}")
    return text


def deck(corner):
    vdd = spicekit.CORNERS[corner]["vdd"]
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    stop = 10 * PERIOD
    text = f"* dll_spine_drv and dll_spine bench, corner {corner}\n"
    text += spicekit.header(corner) + spicekit.cells("dll_rx", "dll_spine_drv", "dll_spine")
    text += "vdd vdd 0 {vdd}\n" + path("on", "vdd") + path("off", "0") + reference()

    # spine alone, resistance
    text += ("ispine 0 rnear dc 1m\n"
             "xspine_r rnear rfar 0 dll_spine\n"
             "vfar rfar 0 0\n")

    control = [f"tran 10p {stop:.4g}"]
    for edge in ("rise", "fall"):
        control.append(f"meas tran dfar_{edge} trig v(in_on) val={half} {edge}={CYCLE} "
                       f"targ v(far_on) val={half} {edge}={CYCLE}")
        control.append(f"meas tran dnear_{edge} trig v(in_on) val={half} {edge}={CYCLE} "
                       f"targ v(near_on) val={half} {edge}={CYCLE}")
    # each receiver from its own input to its output, on the rising edge the detector compares
    control.append(f"meas tran rx_fb trig v(far_on) val={half} rise={CYCLE} "
                   f"targ v(rout_on) val={half} rise={CYCLE}")
    control.append(f"meas tran rx_ref trig v(pad) val={half} rise={CYCLE} "
                   f"targ v(ref_out) val={half} rise={CYCLE}")
    for node in ("far", "near"):
        control.append(f"meas tran {node}_tr trig v({node}_on) val={low} rise={CYCLE} "
                       f"targ v({node}_on) val={high} rise={CYCLE}")
        control.append(f"meas tran {node}_tf trig v({node}_on) val={high} fall={CYCLE} "
                       f"targ v({node}_on) val={low} fall={CYCLE}")
    control += [
        f"meas tran iavg_on avg i(vsup_on) from={4 * PERIOD} to={stop}",
        f"meas tran iavg_off avg i(vsup_off) from={4 * PERIOD} to={stop}",
        f"meas tran vfar_off max v(far_off) from={4 * PERIOD} to={stop}",
        "op",
        "let rspine = v(rnear) / 1m",
        "let ipark = i(vsup_off)",
        "print rspine ipark",
    ]
    text += ".options method=trap\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text


def input_cap_deck(corner, level):
    """Small-signal input capacitance with the input parked at one rail."""
    text = f"* dll_spine_drv input capacitance, corner {corner}\n"
    text += spicekit.header(corner) + spicekit.cells("dll_spine_drv", "dll_spine")
    text += ("vdd vdd 0 {vdd}\n"
             f"vin in 0 dc {level} ac 1\n"
             "xdrv in near vdd vdd 0 dll_spine_drv\n"
             "xspine near far 0 dll_spine\n"
             "vnear near_ac 0 dc 0 ac 1\n"
             "xspine_c near_ac far_c 0 dll_spine\n"
             ".control\n"
             "ac lin 3 90meg 110meg\n"
             "let cin = -imag(i(vin)) / (2 * pi * 1e8)\n"
             "let cspine = -imag(i(vnear)) / (2 * pi * 1e8)\n"
             "meas ac cin_f find cin at=100meg\n"
             "meas ac cspine_f find cspine at=100meg\n"
             ".endc\n.end\n")
    return text


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(found, vdd):
    unusable = sorted(n for n, v in found.items() if not math.isfinite(v))
    if unusable:
        raise ValueError(f"measures not finite: {', '.join(unusable)}")

    result = {
        "delay_far_ps": (found["dfar_rise"] + found["dfar_fall"]) / 2 * 1e12,
        "delay_far_rise_ps": found["dfar_rise"] * 1e12,
        "delay_far_fall_ps": found["dfar_fall"] * 1e12,
        "delay_near_ps": (found["dnear_rise"] + found["dnear_fall"]) / 2 * 1e12,
        "far_rise_ps": found["far_tr"] * 1e12,
        "far_fall_ps": found["far_tf"] * 1e12,
        "near_rise_ps": found["near_tr"] * 1e12,
        "near_fall_ps": found["near_tf"] * 1e12,
        "power_uw": found["iavg_on"] * vdd * 1e6,
        "off_toggle_current_ua": found["iavg_off"] * 1e6,
        "off_park_current_na": found["ipark"] * 1e9,
        "off_far_max_mv": found["vfar_off"] * 1e3,
        # feedback receiver on the far end's edge less reference receiver on the pad's;
        # the loop lands the far end early by this much
        "rx_skew_ps": (found["rx_fb"] - found["rx_ref"]) * 1e12,
        "spine_ohm": found["rspine"],
        "spine_ff": found["cspine_low"] * 1e15,
        "cin_ff": max(found["cin_low"], found["cin_high"]) * 1e15,
    }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spicekit.CORNERS))
    args = parser.parse_args(argv)
    folder = f"/tmp/run_spine/{args.corner}"

    try:
        found = spicekit.measures(spicekit.run(deck(args.corner), folder, "spine"))
        for rail, level in (("low", "0"), ("high", "{vdd}")):
            small = spicekit.measures(spicekit.run(input_cap_deck(args.corner, level), folder, f"spine_cin_{rail}"))
            found[f"cin_{rail}"] = small["cin_f"]
            found[f"cspine_{rail}"] = small["cspine_f"]
        result = figures(found, spicekit.CORNERS[args.corner]["vdd"])
    except (spicekit.SimulationError, KeyError, ValueError) as err:
        print(f"spine bench failed: {err!r}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
