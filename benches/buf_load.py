# ==============================================================================
# buf_load.py            Feedback buffer's load twin against the real fan-out
# ==============================================================================
# Two receivers on one input: the reference one drives the detector's clock
# pins and its refbuf pin and the divider, the feedback one the same detector
# pins and dll_buf_load. The figures are the feedback buffer's delay less the
# reference buffer's, on each edge, and the same on out.

import argparse
import math
import sys

from benches import spicekit

PERIOD = 2e-9
EDGE = 80e-12
CYCLE = 4


def deck(corner):
    vdd = spicekit.CORNERS[corner]["vdd"]
    half = vdd / 2
    text = f"* dll_buf_load against the reference fan-out, corner {corner}\n"
    text += spicekit.header(corner) + spicekit.cells("dll_rx", "dll_pfd", "dll_div4", "dll_buf_load")
    text += ("vdd vdd 0 {vdd}\n"
             "varm arm 0 {vdd}\n"
             f"vin in 0 pulse(0 {{vdd}} 0.3n {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})\n"
             # reference side: detector with its line gate, and the divider
             "xrx_ref in out_ref buf_ref vdd vdd 0 dll_rx\n"
             "xpfd_ref out_ref buf_ref out_ref arm lin_ref u1 u2 u3 u4 u5 vdd 0 dll_pfd\n"
             "xdiv buf_ref clk_div vdd vdd 0 dll_div4\n"
             "cdiv clk_div 0 3f\n"
             "clin lin_ref 0 6f\n"
             # feedback side: the same detector pins on out, the twin on buf
             "xrx_fb in out_fb buf_fb vdd vdd 0 dll_rx\n"
             "xpfd_fb out_fb 0 out_fb arm lin_fb w1 w2 w3 w4 w5 vdd 0 dll_pfd\n"
             "xload buf_fb vdd 0 dll_buf_load\n")
    control = [f"tran 2p {(CYCLE + 2) * PERIOD:.4g}"]
    for side in ("ref", "fb"):
        for node in ("buf", "out"):
            for edge in ("rise", "fall"):
                control.append(f"meas tran d{node}_{edge}_{side} trig v(in) val={half} {edge}={CYCLE} "
                               f"targ v({node}_{side}) val={half} {edge}={CYCLE}")
    text += ".options method=trap\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text


def figures(found):
    unusable = sorted(n for n, v in found.items() if not math.isfinite(v))
    if unusable:
        raise ValueError(f"measures not finite: {', '.join(unusable)}")
    result = {}
    for node in ("buf", "out"):
        for edge in ("rise", "fall"):
            result[f"{node}_{edge}_ref_ps"] = found[f"d{node}_{edge}_ref"] * 1e12
            # feedback less reference: positive when the twin loads more
            result[f"{node}_{edge}_skew_ps"] = (found[f"d{node}_{edge}_fb"]
                                                - found[f"d{node}_{edge}_ref"]) * 1e12
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spicekit.CORNERS))
    args = parser.parse_args(argv)
    folder = f"/tmp/run_buf_load/{args.corner}"
    try:
        result = figures(spicekit.measures(spicekit.run(deck(args.corner), folder, "buf_load")))
    except (spicekit.SimulationError, KeyError, ValueError) as err:
        print(f"buf_load bench failed: {err!r}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
