# ==============================================================================
# cp.py                  Charge pump and loop filter testbench
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import spicekit as sk
from benches.measure import crossings

IBIAS    = 20e-6      # stand-in for the line's bias leg
PERIOD   = 2e-9       # 500 MHz
OVERLAP  = 100e-12    # reset pulse, both switches on
EDGE     = 80e-12     # source rise and fall
OFFSET_V = (0.4, 0.6, 0.8)
SETTLE   = 0.010      # precharge band around the tap


# ------------------------------------------------------------------------------
# Measurement helpers
# ------------------------------------------------------------------------------

def mismatch_pct(vctrl, i_up, i_dn, low, high):
    """Worst |up - dn| over their mean inside [low, high], in percent."""
    vctrl, i_up, i_dn = (np.asarray(x, float) for x in (vctrl, i_up, i_dn))
    if not all(np.all(np.isfinite(x)) for x in (vctrl, i_up, i_dn)):
        raise ValueError("NaN or inf in the pump sweep")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if not inside.any():
        raise ValueError("no sweep point inside the window")
    mean = 0.5 * (i_up[inside] + i_dn[inside])
    if np.any(mean <= 0):
        raise ValueError("pump current is not positive in the window")
    return float(np.max(np.abs(i_up[inside] - i_dn[inside]) / mean) * 100)


def settle_time(time, wave, target, band, start):
    """Time after start at which wave enters target +- band for good."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.size != wave.size:
        raise ValueError("time and waveform differ in length")
    if not np.all(np.isfinite(time)):
        raise ValueError("NaN or inf in the time axis")
    after = time >= start
    if not after.any():
        raise ValueError("waveform ends before the start time")
    if not np.all(np.isfinite(wave[after])) or not np.isfinite([target, band]).all():
        raise ValueError("NaN or inf in the waveform or the band")
    outside = after & (np.abs(wave - target) > band)
    if outside[-1]:
        raise ValueError("waveform never settles inside the band")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    t0, t1 = time[last], time[last + 1]
    e0 = abs(wave[last] - target) - band
    e1 = abs(wave[last + 1] - target) - band
    return float(t0 + (t1 - t0) * e0 / (e0 - e1) - start)


def cross_time(time, wave, level, start):
    """First rising crossing of level after start, minus start."""
    rises = crossings(time, wave, level, "rise")
    rises = rises[rises >= start]
    if rises.size == 0:
        raise ValueError(f"waveform never rises through {level} after the start time")
    return float(rises[0] - start)


def offset_ps(charge, icp):
    """Net charge per cycle as an equivalent phase offset."""
    if not (np.isfinite(charge) and np.isfinite(icp)):
        raise ValueError("charge or pump current is NaN or inf")
    if icp <= 0:
        raise ValueError("pump current must be positive")
    return charge / icp * 1e12


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def sweep_deck(head, vdd):
    return head + sk.cells("dll_cp") + f"""
vdd     vdd   0     {{vdd}}
ven     en    0     {{vdd}}
vhi     hi    0     {{vdd}}
vlo     lo    0     0
iref1   vdd   ib1   {IBIAS}
iref2   vdd   ib2   {IBIAS}
vc      vc    0     {vdd / 2}
vmup    vc    cup   0
vmdn    vc    cdn   0

* up held on, dn held on
xup     hi lo lo hi en ib1 cup vdd 0 dll_cp
xdn     lo hi hi lo en ib2 cdn vdd 0 dll_cp

.control
set wr_singlescale
set wr_vecnames
op
let vibias = v(ib1)
print vibias
dc vc 0.3 {vdd - 0.3 + 1e-6:.6f} 0.05
let iup = -i(vmup)
let idn = i(vmdn)
wrdata sweep.txt iup idn
.endc
.end
"""


def offset_deck(head, vdd):
    pw = OVERLAP - EDGE
    units = []
    for k, v in enumerate(OFFSET_V):
        units.append(f"""
vdd{k}    vcp{k}  0     {{vdd}}
iref{k}   vdd     ib{k}  {IBIAS}
vhold{k}  vc{k}   0     {v}
xdrv{k}   upin upinb dnin dninb up{k} upb{k} dn{k} dnb{k} vdd 0 driver
xcp{k}    up{k} upb{k} dn{k} dnb{k} vdd ib{k} vc{k} vcp{k} 0 dll_cp
.meas tran q{k}   integ i(vhold{k}) from={{tstart}} to={{tstop}}
.meas tran ivdd{k} avg  i(vdd{k})  from={{tstart}} to={{tstop}}
""")
    return head + sk.cells("dll_cp") + f"""
.param tstart={5 * PERIOD} tstop={15 * PERIOD}
.options method=trap

vdd     vdd   0     {{vdd}}

* detector outputs, one inverter from each pulse source
.subckt driver upin upinb dnin dninb up upb dn dnb vdd vss
xp1 up  upinb vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 up  upinb vss vss sg13_lv_nmos w=1u l=0.13u
xp2 upb upin  vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 upb upin  vss vss sg13_lv_nmos w=1u l=0.13u
xp3 dn  dninb vdd vdd sg13_lv_pmos w=2u l=0.13u
xn3 dn  dninb vss vss sg13_lv_nmos w=1u l=0.13u
xp4 dnb dnin  vdd vdd sg13_lv_pmos w=2u l=0.13u
xn4 dnb dnin  vss vss sg13_lv_nmos w=1u l=0.13u
.ends driver

* overlapping up and dn pulses, 50 ohm sources
vupin   upin_s  0  pulse(0 {{vdd}} 1n {EDGE} {EDGE} {pw} {PERIOD})
vupinb  upinb_s 0  pulse({{vdd}} 0 1n {EDGE} {EDGE} {pw} {PERIOD})
vdnin   dnin_s  0  pulse(0 {{vdd}} 1n {EDGE} {EDGE} {pw} {PERIOD})
vdninb  dninb_s 0  pulse({{vdd}} 0 1n {EDGE} {EDGE} {pw} {PERIOD})
rupin   upin_s  upin   50
rupinb  upinb_s upinb  50
rdnin   dnin_s  dnin   50
rdninb  dninb_s dninb  50
{''.join(units)}
.control
tran 2p {16 * PERIOD} 0 {PERIOD / 200}
.endc
.end
"""


def filter_deck(head, vdd):
    return head + sk.cells("dll_lf") + f"""
.options method=trap
vdd     vdd   0     {{vdd}}
vlo     lo    0     0
vhi     hi    0     {{vdd}}
vpc     pc_s  0     pulse(0 {{vdd}} 1n {EDGE} {EDGE} 1u 2u)
rpc     pc_s  pc    50
vps     ps_s  0     pulse(0 {{vdd}} 1n {EDGE} {EDGE} 1u 2u)
rps     ps_s  ps    50

* precharge from both rails to each tap
xmid0   vm0  lo pc lo vdd 0 dll_lf
xmid1   vm1  lo pc lo vdd 0 dll_lf
xtop0   vt0  lo pc hi vdd 0 dll_lf
xtop1   vt1  lo pc hi vdd 0 dll_lf

* preset from ground
xset    vs0  ps lo lo vdd 0 dll_lf

.ic v(vm0)=0 v(vm1)={{vdd}} v(vt0)=0 v(vt1)={{vdd}} v(vs0)=0
.control
set wr_singlescale
set wr_vecnames
tran 10p 60n 0 50p
wrdata filter.txt v(vm0) v(vm1) v(vt0) v(vt1) v(vs0) v(xmid0.t5) v(xtop0.t9)
.endc
.end
"""


def leakage_deck(head, vdd):
    return head + sk.cells("dll_lf", "dll_cp") + f"""
vdd     vdd   0     {{vdd}}
vlo     lo    0     0
vc      vc    0     dc {vdd / 2} ac 1
vmlf    vc    clf   0
vmcp    vc    ccp   0
xlf     clf  lo lo lo vdd 0 dll_lf
xcp     lo hi lo hi lo ib ccp vdd 0 dll_cp

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let cfilter = imag(i(vmlf)) / (2 * pi * 1e6)
print cfilter
dc vc 0.35 {vdd - 0.35 + 1e-6:.6f} 0.05
let ilf = i(vmlf)
let icp = i(vmcp)
wrdata leak.txt ilf icp
.endc
.end
"""


# ------------------------------------------------------------------------------
# Corner run
# ------------------------------------------------------------------------------

def run_corner(corner, folder):
    given = sk.signoff_header()
    head = given if given else sk.header(corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", sk.CORNERS[corner]["vdd"]))
    low, high = 0.35, vdd - 0.35
    fig = {}

    # dc sweep
    log = sk.run(sweep_deck(head, vdd), folder / "sweep", "sweep")
    fig["ibias_v"] = sk.measures(log)["vibias"]
    d = sk.read_wrdata(folder / "sweep" / "sweep.txt", ["iup", "idn"])
    print(f"{'vctrl_v':>8} {'iup_ua':>8} {'idn_ua':>8}")
    for v, iu, idn in zip(d["time"], d["iup"], d["idn"]):
        print(f"{v:8.3f} {iu * 1e6:8.3f} {idn * 1e6:8.3f}")
    fig["mismatch_pct"] = mismatch_pct(d["time"], d["iup"], d["idn"], low, high)
    mid = np.argmin(np.abs(d["time"] - vdd / 2))
    icp = 0.5 * (d["iup"][mid] + d["idn"][mid])
    fig["icp_ua"] = icp * 1e6

    # reset-pulse charge and power
    log = sk.run(offset_deck(head, vdd), folder / "offset", "offset")
    m = sk.measures(log)
    cycles = 10
    for k, v in enumerate(OFFSET_V):
        iu = np.interp(v, d["time"], d["iup"])
        idn = np.interp(v, d["time"], d["idn"])
        charge = m[f"q{k}"] / cycles
        fig[f"offset_ps_{int(round(v * 1000))}"] = offset_ps(charge, 0.5 * (iu + idn))
    fig["offset_ps"] = max((fig[f"offset_ps_{int(round(v * 1000))}"] for v in OFFSET_V), key=abs)
    fig["power_mw"] = -m["ivdd1"] * vdd * 1e3
    fig["power_ref_mw"] = IBIAS * vdd * 1e3

    # precharge and preset
    sk.run(filter_deck(head, vdd), folder / "filter", "filter")
    names = ["vm0", "vm1", "vt0", "vt1", "vs0", "t5", "t9"]
    w = sk.read_wrdata(folder / "filter" / "filter.txt", names)
    start = 1e-9 + EDGE / 2
    taps = {"vm0": w["t5"][-1], "vm1": w["t5"][-1], "vt0": w["t9"][-1], "vt1": w["t9"][-1]}
    fig["prechg_ns"] = max(settle_time(w["time"], w[n], taps[n], SETTLE, start) for n in taps) * 1e9
    fig["tap_mid_v"] = w["t5"][-1]
    fig["tap_top_v"] = w["t9"][-1]
    fig["preset_ns"] = cross_time(w["time"], w["vs0"], 0.99 * vdd, start) * 1e9

    # leakage droop
    log = sk.run(leakage_deck(head, vdd), folder / "leak", "leak")
    cap = sk.measures(log)["cfilter"]
    if not 0.5e-12 < cap < 5e-12:
        raise sk.SimulationError(f"filter capacitance {cap:.3e} F is implausible")
    leak = sk.read_wrdata(folder / "leak" / "leak.txt", ["ilf", "icp"])
    fig["cfilter_pf"] = cap * 1e12
    fig["droop_mv_per_us"] = np.max(np.abs(leak["ilf"])) / cap * 1e-3
    fig["droop_cp_off_mv_per_us"] = np.max(np.abs(leak["ilf"] + leak["icp"])) / cap * 1e-3
    return fig


def main(argv=None):
    parser = argparse.ArgumentParser(description="dll_cp and dll_lf testbench")
    parser.add_argument("--corner", nargs="+", default=[os.environ.get("SIGNOFF_CORNER", "tt")],
                        choices=sorted(sk.CORNERS))
    args = parser.parse_args(argv)

    base = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_cp"))
    status = 0
    for corner in args.corner:
        print(f"# corner {corner}")
        try:
            fig = run_corner(corner, base / corner)
        except (sk.SimulationError, ValueError, KeyError) as err:
            print(f"# {corner} failed: {err}", file=sys.stderr)
            status = 1
            continue
        for name, value in fig.items():
            print(f"{name:<24} = {value:.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
