# ==============================================================================
# vcdl.py                Delay, band plan and power of dll_vcdl
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import spicekit as sk

BANDS      = (0, 1, 2, 3)
EDGE       = 80e-12
PERIOD     = 16e-9      # slow clock, so every delay fits inside half a period
POWER_FREQ = 500e6
POWER_NS   = 1.6
WINDOW     = 0.35       # window margin from each rail
SWEEP      = 0.2        # monotonic check margin from each rail
TABLE      = 0.3        # printed table margin from each rail
STEP       = 0.05
KDL_HALF   = 0.025


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def supply(corner):
    return sk.CORNERS[corner]["vdd"]


def sweep_points(vdd):
    grid = np.round(np.arange(SWEEP, vdd - SWEEP + 1e-9, STEP), 4)
    extra = [WINDOW, vdd - WINDOW, vdd / 2, vdd / 2 - KDL_HALF, vdd / 2 + KDL_HALF,
             vdd - SWEEP]
    return sorted(set(float(v) for v in np.round(np.concatenate([grid, extra]), 4)))


def line_block(tag, band, period, enable="vdd"):
    """Pulse source, driver inverter, line, load inverter and pump stand-in."""
    b0 = "vdd" if band & 1 else "0"
    b1 = "vdd" if band & 2 else "0"
    high = period / 2 - EDGE
    return f"""
vclk{tag}  clk{tag} 0 pulse(0 {{vdd}} 1n {EDGE} {EDGE} {high} {period})
rsrc{tag}  clk{tag} drv{tag} 50
xdp{tag}   in{tag} drv{tag} vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn{tag}   in{tag} drv{tag} 0 0 sg13_lv_nmos w=1u l=0.13u
xline{tag} in{tag} out{tag} vctrl {b0} {b1} {enable} ib{tag} vline{tag} 0 dll_vcdl
vsup{tag}  vline{tag} 0 {{vdd}}
xlp{tag}   load{tag} out{tag} vdd vdd sg13_lv_pmos w=2u l=0.13u
xln{tag}   load{tag} out{tag} 0 0 sg13_lv_nmos w=1u l=0.13u
vib{tag}   ib{tag} pump{tag} 0
xpump{tag} pump{tag} pump{tag} 0 0 sg13_lv_nmos w=2u l=0.5u
"""


def common(corner):
    return (f"* dll_vcdl delay bench, corner {corner}\n"
            + sk.header(corner)
            + sk.cells("dll_vcdl")
            + "vdd vdd 0 {vdd}\n"
            + "vctrl vctrl 0 0.6\n"
            + ".options method=trap rshunt=1e12\n")


# ------------------------------------------------------------------------------
# Delay sweep, every band in one deck
# ------------------------------------------------------------------------------

def sweep_deck(corner, points):
    vdd = supply(corner)
    half = vdd / 2
    fall_at = 1e-9                   # line input falls here
    rise_at = fall_at + PERIOD / 2   # and rises here
    stop = rise_at + PERIOD * 0.6
    deck = common(corner)
    for band in BANDS:
        deck += line_block(f"b{band}", band, PERIOD)

    meas = []
    row = ["$&vnow"]
    for band in BANDS:
        tag = f"b{band}"
        meas += [
            f"meas tran df{band} trig v(in{tag}) val={half} fall=1 "
            f"targ v(out{tag}) val={half} td={fall_at - 0.2e-9:.4g} fall=1",
            f"meas tran dr{band} trig v(in{tag}) val={half} rise=1 "
            f"targ v(out{tag}) val={half} td={rise_at - 0.2e-9:.4g} rise=1",
        ]
        row += [f"$&dr{band}", f"$&df{band}"]
    meas.append(f"meas tran ibdc avg i(vibb2) from=0 to={fall_at - 0.1e-9:.4g}")
    meas.append(f"meas tran supdc avg i(vsupb2) from=0 to={fall_at - 0.1e-9:.4g}")
    row += ["$&ibdc", "$&supdc"]
    values = " ".join(f"{v:.4f}" for v in points)
    body = "\n".join(meas)
    deck += f"""
.control
set noaskquit
foreach vset {values}
  alter vctrl dc = $vset
  tran 5p {stop:.4g} 0 {PERIOD / 600:.4g}
  let vnow = $vset
{body}
  echo row {' '.join(row)}
  destroy all
end
.endc
.end
"""
    return deck


def parse_rows(log, points):
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] != ["row"]:
            continue
        try:
            values = [float(p) for p in parts[1:]]
        except ValueError as err:
            raise sk.SimulationError(f"unreadable row: {line.strip()}") from err
        if not np.all(np.isfinite(values)):
            raise sk.SimulationError(f"NaN or inf in row: {line.strip()}")
        rows.append(values)
    width = 3 + 2 * len(BANDS)
    if len(rows) != len(points) or any(len(r) != width for r in rows):
        raise sk.SimulationError(f"expected {len(points)} rows of {width} values, got {len(rows)}")
    return np.array(rows)


def sweep(corner, folder):
    points = sweep_points(supply(corner))
    log = sk.run(sweep_deck(corner, points), Path(folder), f"vcdl_sweep_{corner}")
    data = parse_rows(log, points)
    vctrl = data[:, 0]
    rise = {b: data[:, 1 + 2 * b] for b in BANDS}
    fall = {b: data[:, 2 + 2 * b] for b in BANDS}
    ibias = data[:, -2]
    share = ibias / -data[:, -1]
    if not (np.all(data[:, 1:-2] > 0) and np.all(ibias > 0)):
        raise sk.SimulationError("a delay or bias measure came back non-positive or NaN")
    return vctrl, rise, fall, ibias, share


def delay_table(corner, folder):
    """Delay against vctrl for every band, {band: (vctrl_list, delay_s_list)}."""
    vctrl, rise, fall, _, _ = sweep(corner, folder)
    return {b: (list(vctrl), list((rise[b] + fall[b]) / 2)) for b in BANDS}


# ------------------------------------------------------------------------------
# Power at 500 MHz
# ------------------------------------------------------------------------------

def power_deck(corner, band, vset):
    period = 1 / POWER_FREQ
    start, stop = 20 * period, 30 * period
    half = supply(corner) / 2
    deck = common(corner).replace("vctrl vctrl 0 0.6", f"vctrl vctrl 0 {vset:.4f}")
    deck += line_block("p", band, period)
    deck += line_block("q", band, period, enable="0")
    deck += f"""
.control
set noaskquit
tran 2p {stop:.4g} 0 {period / 200:.4g}
meas tran isup avg i(vsupp) from={start:.4g} to={stop:.4g}
meas tran ibias avg i(vibp) from={start:.4g} to={stop:.4g}
meas tran trise when v(outp)={half} rise=21
meas tran tfall when v(outp)={half} fall=21
meas tran trise2 when v(outp)={half} rise=22
meas tran ioff avg i(vsupq) from={start:.4g} to={stop:.4g}
meas tran iboff avg i(vibq) from={start:.4g} to={stop:.4g}
meas tran outoff max v(outq) from={start:.4g} to={stop:.4g}
.endc
.end
"""
    return deck


def power(corner, folder, band, vset):
    """Power and duty cycle at 500 MHz, and the state of a disabled line."""
    log = sk.run(power_deck(corner, band, vset), Path(folder), f"vcdl_power_{corner}")
    m = sk.measures(log)
    need = ("isup", "ibias", "trise", "tfall", "trise2", "ioff", "iboff", "outoff")
    missing = [n for n in need if n not in m]
    if missing:
        raise sk.SimulationError(f"power run lacks {', '.join(missing)}")
    period = m["trise2"] - m["trise"]
    high = (m["tfall"] - m["trise"]) % period
    return {
        "supply_ua": -m["isup"] * 1e6,
        "power_mw": -m["isup"] * supply(corner) * 1e3,
        "duty_500mhz_pct": 100 * high / period,
        "ibias_ua_500mhz": m["ibias"] * 1e6,
        "off_supply_na": -m["ioff"] * 1e9,
        "off_ibias_na": m["iboff"] * 1e9,
        "off_out_max_mv": m["outoff"] * 1e3,
    }


# ------------------------------------------------------------------------------
# Band plan figures
# ------------------------------------------------------------------------------

def at(vctrl, values, v):
    """Linear interpolation inside the sweep, never held past either end."""
    vctrl, values = np.asarray(vctrl, float), np.asarray(values, float)
    if vctrl.size == 0 or vctrl.size != values.size:
        raise ValueError("sweep is empty or ragged")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(values))):
        raise ValueError("NaN or inf in the sweep")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl is not strictly increasing")
    if not vctrl[0] - 1e-6 <= v <= vctrl[-1] + 1e-6:
        raise ValueError(f"{v:.3f} V lies outside the sweep {vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
    return float(np.interp(v, vctrl, values))


def band_figures(vctrl, delay, vdd):
    """Figures of the band plan from the mean delay of each band."""
    low, mid, top = WINDOW, vdd / 2, vdd - WINDOW
    bot = {b: at(vctrl, delay[b], low) for b in BANDS}
    cen = {b: at(vctrl, delay[b], mid) for b in BANDS}
    up = {b: at(vctrl, delay[b], top) for b in BANDS}
    fig = {}
    for b in BANDS:
        fig[f"band{b}_bottom_ns"] = bot[b] * 1e9
        fig[f"band{b}_mid_ns"] = cen[b] * 1e9
        fig[f"band{b}_top_ns"] = up[b] * 1e9
        slope = (at(vctrl, delay[b], mid + KDL_HALF) - at(vctrl, delay[b], mid - KDL_HALF))
        fig[f"kdl_b{b}_ns_per_v"] = slope / (2 * KDL_HALF) * 1e9
    pairs = list(zip(BANDS[:-1], BANDS[1:]))
    fig["ratio_max"] = max(cen[n + 1] / cen[n] for n, _ in pairs)
    fig["top_over_mid_max"] = max(up[n + 1] / cen[n] for n, _ in pairs)
    fig["overlap_min_pct"] = min(100 * (bot[n] - up[n + 1]) / up[n + 1] for n, _ in pairs)
    fig["monotonic"] = float(all(np.all(np.diff(delay[b]) < 0) for b in BANDS))
    return fig


def duty_skew(vctrl, rise, fall, period, vdd):
    """Worst output duty cycle in the window from the rise and fall delay skew."""
    inside = (vctrl > WINDOW - 1e-6) & (vctrl < vdd - WINDOW + 1e-6)
    if not inside.any():
        raise ValueError("no sweep point inside the window")
    worst = []
    for b in BANDS:
        duty = 50 + 100 * (fall[b][inside] - rise[b][inside]) / period
        if not np.all(np.isfinite(duty)):
            raise ValueError(f"band {b}: NaN or inf delay inside the window")
        worst += [duty.min(), duty.max()]
    return min(worst), max(worst)


def pick_power_point(vctrl, delay, vdd, target):
    """Band and vctrl that give the target delay nearest to mid window."""
    vctrl = np.asarray(vctrl, float)
    if vctrl.size == 0:
        raise ValueError("empty sweep")
    best = None
    for b in BANDS:
        d = np.asarray(delay[b], float)
        if d.size != vctrl.size:
            raise ValueError(f"band {b}: delay and vctrl differ in length")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(d))):
            raise ValueError(f"band {b}: NaN or inf in the sweep")
        if not d.min() <= target <= d.max():
            continue
        v = float(np.interp(target, d[::-1], vctrl[::-1]))
        if best is None or abs(v - vdd / 2) < abs(best[1] - vdd / 2):
            best = (b, v)
    if best is None:
        raise sk.SimulationError(f"no band reaches {target * 1e9:.2f} ns")
    return best


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="dll_vcdl delay bench")
    parser.add_argument("--corner", default="tt", choices=sorted(sk.CORNERS))
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder or f"/tmp/run_vcdl/{args.corner}")
    vdd = supply(args.corner)

    try:
        vctrl, rise, fall, ibias, share = sweep(args.corner, folder)
    except sk.SimulationError as err:
        print(f"simulation failed: {err}", file=sys.stderr)
        return 1
    delay = {b: (rise[b] + fall[b]) / 2 for b in BANDS}

    # table
    shown = (vctrl > TABLE - 1e-6) & (vctrl < vdd - TABLE + 1e-6)
    shown &= np.isclose(np.round(vctrl / STEP) * STEP, vctrl)
    print(f"corner {args.corner}, delay in ns (mean of both edges), ibias in uA")
    print("vctrl  " + "  ".join(f"band{b}" for b in BANDS) + "  ibias")
    for i in np.flatnonzero(shown):
        cells = "  ".join(f"{delay[b][i] * 1e9:5.3f}" for b in BANDS)
        print(f"{vctrl[i]:5.3f}  {cells}  {ibias[i] * 1e6:5.2f}")

    # band plan
    fig = band_figures(vctrl, delay, vdd)
    inside = (vctrl > WINDOW - 1e-6) & (vctrl < vdd - WINDOW + 1e-6)
    fig["ibias_ua_bottom"] = at(vctrl, ibias, WINDOW) * 1e6
    fig["ibias_ua_mid"] = at(vctrl, ibias, vdd / 2) * 1e6
    fig["ibias_ua_top"] = at(vctrl, ibias, vdd - WINDOW) * 1e6
    fig["ibias_share_min"] = float(share[inside].min())
    fig["ibias_share_max"] = float(share[inside].max())
    for b in BANDS:
        fig[f"kdl_x_ibias_b{b}_ns_ua_per_v"] = fig[f"kdl_b{b}_ns_per_v"] * fig["ibias_ua_mid"]
    fig["duty_min_pct"], fig["duty_max_pct"] = duty_skew(vctrl, rise, fall, 1 / POWER_FREQ, vdd)

    # power and disabled state
    try:
        band, vset = pick_power_point(vctrl, delay, vdd, POWER_NS * 1e-9)
        fig["power_band"] = band
        fig["power_vctrl"] = vset
        fig.update(power(args.corner, folder, band, vset))
    except sk.SimulationError as err:
        print(f"simulation failed: {err}", file=sys.stderr)
        return 1

    for name, value in fig.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
