# ==============================================================================
# rx.py                  Receiver delay, duty cycle, power and load pull
# ==============================================================================

import argparse
import math
import sys

from benches import spicekit

PERIOD = 2e-9
EXTRA_FF = 5.0
LOADS = {
    "nominal": (0.0, 0.0),
    "outload": (EXTRA_FF, 0.0),
    "bufload": (0.0, EXTRA_FF),
}
CYCLE = 6
ENABLE_AT = 2e-9
START_CYCLES = (3, 6, 9)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stand_in(net, tag):
    """One 7.5 fF gate load of kit devices on net."""
    return (f"xpl_{tag} sink_{tag} {net} vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
            f"xnl_{tag} sink_{tag} {net} 0 0 sg13_lv_nmos w=1u l=0.13u\n")


def receiver(tag, edge, extra_out, extra_buf, en="vdd"):
    lines = [
        f"vsrc_{tag} src_{tag} 0 pulse(0 {{vdd}} 0.3n {edge:.4g} {edge:.4g} {PERIOD / 2 - edge:.4g} {PERIOD:.4g})",
        f"rsrc_{tag} src_{tag} in_{tag} 50",
        f"vsup_{tag} vdd sup_{tag} 0",
        f"xrx_{tag} in_{tag} out_{tag} buf_{tag} {en} sup_{tag} 0 dll_rx",
    ]
    text = "\n".join(lines) + "\n"

    # detector and checker on out, line gate and divider on buf
    text += stand_in(f"out_{tag}", f"{tag}o1") + stand_in(f"out_{tag}", f"{tag}o2")
    text += stand_in(f"buf_{tag}", f"{tag}b1") + stand_in(f"buf_{tag}", f"{tag}b2")
    if extra_out:
        text += f"cextra_o_{tag} out_{tag} 0 {extra_out}f\n"
    if extra_buf:
        text += f"cextra_b_{tag} buf_{tag} 0 {extra_buf}f\n"
    return text


def timing(tag, half, stop):
    sig = f"v(in_{tag})"
    rows = []
    for node in ("out", "buf"):
        for edge in ("rise", "fall"):
            rows.append(f"meas tran d{node}_{edge}_{tag} trig {sig} val={half} {edge}={CYCLE} "
                        f"targ v({node}_{tag}) val={half} {edge}={CYCLE}")
    rows += [
        f"meas tran high_{tag} trig v(out_{tag}) val={half} rise={CYCLE} targ v(out_{tag}) val={half} fall={CYCLE}",
        f"meas tran per_{tag} trig v(out_{tag}) val={half} rise={CYCLE} targ v(out_{tag}) val={half} rise={CYCLE + 1}",
        f"meas tran iavg_{tag} avg i(vsup_{tag}) from={4 * PERIOD} to={stop}",
    ]
    return rows


def deck(corner):
    vdd = spicekit.CORNERS[corner]["vdd"]
    half = vdd / 2
    stop = 10 * PERIOD
    text = f"* dll_rx bench, corner {corner}\n" + spicekit.header(corner) + spicekit.cells("dll_rx")
    text += "vdd vdd 0 {vdd}\n"
    for tag, (extra_out, extra_buf) in LOADS.items():
        text += receiver(tag, 100e-12, extra_out, extra_buf)
    text += receiver("slow", 200e-12, 0.0, 0.0)
    text += receiver("off", 100e-12, 0.0, 0.0, en="0")
    text += f"ven_start en_start 0 pwl(0 0 {ENABLE_AT:.4g} 0 {ENABLE_AT + 50e-12:.4g} {{vdd}})\n"
    text += receiver("start", 100e-12, 0.0, 0.0, en="en_start")

    control = [f"tran 10p {stop:.4g}"]
    for tag in list(LOADS) + ["slow"]:
        control += timing(tag, half, stop)
    for cycle in START_CYCLES:
        before = 0.1e-9 + (cycle - 1) * PERIOD
        for name, tag in (("dstart", "start"), ("dsteady", "nominal")):
            control.append(f"meas tran {name}_{cycle} trig v(in_{tag}) val={half} td={before:.4g} rise=1 "
                           f"targ v(out_{tag}) val={half} td={before:.4g} rise=1")
    control += [
        f"meas tran iavg_off avg i(vsup_off) from={4 * PERIOD} to={stop}",
        f"meas tran vout_off max v(out_off) from={4 * PERIOD} to={stop}",
        f"meas tran vbuf_off max v(buf_off) from={4 * PERIOD} to={stop}",
        "op",
        "let ipark = i(vsup_off)",
        "print ipark",
    ]
    text += ".options method=trap\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text


def input_cap_deck(corner, level):
    """Small-signal input capacitance with the input parked at one rail."""
    text = f"* dll_rx input capacitance, corner {corner}\n" + spicekit.header(corner) + spicekit.cells("dll_rx")
    text += ("vdd vdd 0 {vdd}\n"
             f"vin in 0 dc {level} ac 1\n"
             "xrx in out buf vdd vdd 0 dll_rx\n"
             "cload out 0 15f\n"
             ".control\n"
             "ac lin 3 90meg 110meg\n"
             "let cin = -imag(i(vin)) / (2 * pi * 1e8)\n"
             "print cin\n"
             "meas ac cin_f find cin at=100meg\n"
             ".endc\n.end\n")
    return text


def trip_deck(corner):
    """Static switching threshold of in, out against the input sweep."""
    vdd = spicekit.CORNERS[corner]["vdd"]
    text = f"* dll_rx threshold, corner {corner}\n" + spicekit.header(corner) + spicekit.cells("dll_rx")
    text += ("vdd vdd 0 {vdd}\n"
             "vin in 0 dc 0\n"
             "xrx in out buf vdd vdd 0 dll_rx\n"
             ".control\n"
             f"dc vin 0 {vdd} 1m\n"
             f"meas dc trip_v when v(out)={vdd / 2} cross=1\n"
             ".endc\n.end\n")
    return text


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(found, vdd):
    unusable = sorted(n for n, v in found.items() if not math.isfinite(v))
    if unusable:
        raise ValueError(f"measures not finite: {', '.join(unusable)}")

    out = {}
    for tag in list(LOADS) + ["slow"]:
        for node in ("out", "buf"):
            for edge in ("rise", "fall"):
                out[f"{tag}_d{node}_{edge}_ps"] = found[f"d{node}_{edge}_{tag}"] * 1e12
        duty = found[f"high_{tag}"] / found[f"per_{tag}"]
        out[f"{tag}_duty_pct"] = 100 * duty
        out[f"{tag}_power_uw"] = found[f"iavg_{tag}"] * vdd * 1e6

    result = {}
    base = "nominal"
    result["delay_out_ps"] = (out[f"{base}_dout_rise_ps"] + out[f"{base}_dout_fall_ps"]) / 2
    result["delay_buf_ps"] = (out[f"{base}_dbuf_rise_ps"] + out[f"{base}_dbuf_fall_ps"]) / 2
    for node in ("out", "buf"):
        for edge in ("rise", "fall"):
            result[f"delay_{node}_{edge}_ps"] = out[f"{base}_d{node}_{edge}_ps"]
    result["dcd_pct"] = abs(out[f"{base}_duty_pct"] - 50)
    result["power_uw"] = out[f"{base}_power_uw"]
    result["delay_out_slow_edge_ps"] = (out["slow_dout_rise_ps"] + out["slow_dout_fall_ps"]) / 2
    result["dcd_slow_edge_pct"] = abs(out["slow_duty_pct"] - 50)

    # load pull, rising edge at out (the edge the detector compares)
    for name in ("outload", "bufload"):
        where = name[:3]
        result[f"sens_out_per_{where}_ps_ff"] = (out[f"{name}_dout_rise_ps"] - out[f"{base}_dout_rise_ps"]) / EXTRA_FF
        result[f"sens_buf_per_{where}_ps_ff"] = (out[f"{name}_dbuf_rise_ps"] - out[f"{base}_dbuf_rise_ps"]) / EXTRA_FF

    # bias start-up, first rising edges after en rises
    for cycle in START_CYCLES:
        after = 0.3e-9 + (cycle - 1) * PERIOD - ENABLE_AT
        result[f"start_error_{after * 1e9:.0f}ns_ps"] = (found[f"dstart_{cycle}"] - found[f"dsteady_{cycle}"]) * 1e12

    result["off_toggle_current_na"] = found["iavg_off"] * 1e9
    result["off_park_current_na"] = found["ipark"] * 1e9
    result["off_out_max_mv"] = found["vout_off"] * 1e3
    result["off_buf_max_mv"] = found["vbuf_off"] * 1e3
    result["trip_offset_mv"] = (found["trip_v"] - vdd / 2) * 1e3
    result["cin_ff"] = max(found["cin_low"], found["cin_high"]) * 1e15
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spicekit.CORNERS))
    args = parser.parse_args(argv)
    folder = f"/tmp/run_rx/{args.corner}"

    try:
        found = spicekit.measures(spicekit.run(deck(args.corner), folder, "rx"))
        for rail, level in (("low", "0"), ("high", "{vdd}")):
            log = spicekit.run(input_cap_deck(args.corner, level), folder, f"rx_cin_{rail}")
            found[f"cin_{rail}"] = spicekit.measures(log)["cin_f"]
        found.update(spicekit.measures(spicekit.run(trip_deck(args.corner), folder, "rx_trip")))
        result = figures(found, spicekit.CORNERS[args.corner]["vdd"])
    except (spicekit.SimulationError, KeyError, ValueError, ZeroDivisionError) as err:
        print(f"rx bench failed: {err!r}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
