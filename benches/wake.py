# ==============================================================================
# wake.py                Standby and wake of the closed loop on transistors
# ==============================================================================

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import loop, measure, spicekit
from model import dll_model

PIN_PROBES = ["standby", "rx_en", "line_en", "spine_en", "chk_en"]

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
STEPS_PER_CYCLE = 50        # maximum time step T/50, relock is judged, not jitter
LOCK_HOLD       = 4         # reference cycles of lock before standby rises
STANDBY_MIN     = 20        # reference cycles with every enable low
STANDBY_SPARE   = 4         # cycles of standby beyond that minimum
QUIET_EDGES     = 5         # clk_div edges from standby rising to the enables falling
WAKE_START      = 4         # reference cycles for the receiver to start
RUN_LIMIT_S     = 1800      # hang guard only


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Band, schedule and deck
# ------------------------------------------------------------------------------
def nearest_band(model, period):
    """Band whose v_mid delay on the model's tables is nearest the period.

    Only a band that holds its lock point inside the vctrl window is taken.
    Returns the band and its start error, delay at v_mid less one period.
    """
    if not period > 0:
        raise ValueError("the period must be positive")
    v_mid = model.vdd / 2
    errors = {band: float(model.delay(band, v_mid)) - period for band in sorted(model.bands)
              if model.lock_point(band, period) is not None}
    if not errors:
        raise BenchError(f"no band covers {period * 1e9:.3f} ns inside the vctrl window")
    band = min(errors, key=lambda b: abs(errors[b]))
    return band, errors[band]


def settle_cycles(model, band, period, cycles=400):
    """Cycles the model takes from v_mid until its error stays within LOCKED_S."""
    errors, _, slipped = dll_model.settle(model, band, model.vdd / 2, period, cycles)
    errors = np.abs(np.asarray(errors))
    if slipped or errors.size < cycles or errors[-1] > dll_model.LOCKED_S:
        raise BenchError(f"the model does not settle in band {band} within {cycles} cycles")
    outside = np.flatnonzero(errors > dll_model.LOCKED_S)
    return int(outside[-1] + 1) if outside.size else 0


def schedule(model, band, period, waits):
    """Standby edges and run length in reference cycles, from the logic's waits.

    The forced band arms about LOGIC_CYCLES after the start. After a wake
    dll_ctrl waits for the receiver, its synchroniser and the bias wait, and
    arms one clk_div edge later.
    """
    lock = dll_model.acquire(model, band, model.vdd / 2, period, waits)
    if lock is None:
        raise BenchError(f"the model does not lock in band {band}")
    sleep = loop.LOGIC_CYCLES + lock + LOCK_HOLD
    quiet = QUIET_EDGES * dll_model.DIV
    wake = sleep + quiet + STANDBY_MIN + STANDBY_SPARE
    arm = WAKE_START + (dll_model.SYNC_STAGES + waits["BIAS_WAIT"] + 1) * dll_model.DIV

    # the window opens once the model's error stays inside LOCKED_S and its lock flag is up
    settle = max(settle_cycles(model, band, period), lock)
    cycles = wake + arm + settle + loop.WINDOW_CYCLES + 2
    return {"sleep": sleep, "wake": wake, "cycles": cycles}


def wake_deck(header, cells, vdd, vddd, fref_mhz, settings, probes=PIN_PROBES):
    """benches/loop.sp with the pins that the figures read written to pins.txt."""
    text = loop.logic_deck(header, cells, vdd, vddd, fref_mhz, settings)
    marker = "wrdata wave.txt"
    if text.count(marker) != 1:
        raise BenchError("loop.sp no longer writes wave.txt once")
    columns = " ".join(f"v({name})" for name in probes)
    return text.replace(marker, f"wrdata pins.txt {columns}\n{marker}")


def merge_pins(w, pins, probes=PIN_PROBES):
    """The probes of wave.txt with those of pins.txt, which must share its time points."""
    if pins["time"].shape != w["time"].shape or not np.array_equal(pins["time"], w["time"]):
        raise BenchError("wave.txt and pins.txt hold different time points")
    return dict(w, **{name: pins[name] for name in probes})


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def first_after(t, v, level, edge, after):
    """First crossing of level on edge after time after, or None."""
    times = measure.crossings(t, v, level, edge)
    times = times[times > after]
    return float(times[0]) if times.size else None


def standby_figures(w, vdd, vddd, period):
    """Standby from the pins: its edges, the time with every enable low, clk_div in it.

    Standby counts from the last enable to fall after standby rises until
    the first to rise again. The band pins must hold one code over it.
    """
    t = w["time"]
    sleep = first_after(t, w["standby"], vddd / 2, "rise", t[0])
    if sleep is None:
        raise BenchError("standby never rose")
    wake = first_after(t, w["standby"], vddd / 2, "fall", sleep)
    if wake is None:
        raise BenchError("standby never fell")

    enables = ("rx_en", "line_en", "spine_en", "chk_en")
    falls = [first_after(t, w[name], vddd / 2, "fall", sleep) for name in enables]
    if any(f is None or f > wake for f in falls):
        raise BenchError("an enable stayed high through standby")
    off = max(falls)
    rises = [first_after(t, w[name], vddd / 2, "rise", off) for name in enables]
    if any(r is None for r in rises):
        raise BenchError("an enable never rose after the wake")
    on = min(rises)

    edges = sum(int(np.sum((c > off) & (c < on)))
                for c in (measure.crossings(t, w["clk_div"], vdd / 2, e) for e in measure.EDGES))

    # band pins
    inside = (t >= off) & (t <= on)
    for name in ("band0", "band1"):
        levels = w[name][inside]
        if np.mean((levels > 0.2 * vdd) & (levels < 0.8 * vdd)) > 0.5:
            raise BenchError(f"{name} is between levels in standby")
    codes = {int(b0) + 2 * int(b1)
             for b0, b1 in zip(w["band0"][inside] > vdd / 2, w["band1"][inside] > vdd / 2)}

    return {
        "sleep": sleep,
        "wake": wake,
        "enables_off": off,
        "enables_on": on,
        "standby_cycles": (on - off) / period,
        "clk_div_edges": edges,
        "standby_bands": sorted(codes),
    }


def relock_figures(w, vdd, vddd, period, wake):
    """Relock from standby falling to the logic's lock, and the error then and settled."""
    t = w["time"]
    arm_at = first_after(t, w["arm"], vddd / 2, "rise", wake)
    if arm_at is None:
        raise BenchError("dll_ctrl never armed after the wake")
    lock_at = first_after(t, w["lock"], vddd / 2, "rise", wake)
    if lock_at is None:
        raise BenchError("dll_ctrl never set lock after the wake")
    drops = measure.crossings(t, w["lock"], vddd / 2, "fall")

    figures, error = loop.loop_figures(w, vdd, period, arm_at)
    far = measure.crossings(t, w["far"], vdd / 2, "rise")
    far = far[far > arm_at][: error.size]
    before = np.flatnonzero(far <= lock_at)
    if before.size == 0:
        raise BenchError("no far-end edge reached the spine before lock")
    lock, cal_fail = loop.logic_flags(w, vddd)
    kept = int(not np.any(drops > lock_at))

    return {
        "relock_ns": (lock_at - wake) * 1e9,
        "wake_to_arm_ns": (arm_at - wake) * 1e9,
        "wake_start_ps": error[0] * 1e12,
        "error_at_lock_ps": error[before[-1]] * 1e12,
        "error_settled_ps": figures["spe_signed_ps"],
        "window_spread_ps": figures["dj_pp_ps"],
        "one_period": figures["one_period"],
        "settled": figures["settled"],
        "checker_passes": figures["checker_passes"],
        "analog_locked": figures["locked"],
        "logic_lock": lock,
        "lock_kept": kept,
        "cal_fail": cal_fail,
        "wake_locked": int(figures["locked"] and lock and kept and not cal_fail),
    }, arm_at, error


def settle_time(error, period, tolerance=dll_model.LOCKED_S):
    """Time from arming until the error stays within tolerance of its final window's mean."""
    error = np.asarray(error, float)
    if error.size < loop.WINDOW_CYCLES or not np.all(np.isfinite(error)):
        raise ValueError("too few or non-finite phase errors")
    final = np.mean(error[-loop.WINDOW_CYCLES:])
    outside = np.flatnonzero(np.abs(error - final) > tolerance)
    return (int(outside[-1]) + 1 if outside.size else 0) * period


def lock_before(w, vddd, sleep):
    """Time at which the logic's lock first rose, which must precede standby."""
    rises = measure.crossings(w["time"], w["lock"], vddd / 2, "rise")
    rises = rises[rises < sleep]
    if rises.size == 0:
        raise BenchError(f"dll_ctrl had not set lock when standby rose at {sleep * 1e9:.1f} ns")
    return float(rises[0])


def model_gap_pct(transistor, model):
    """Relock on transistors against the model's, in percent of the model's."""
    if not model > 0:
        raise ValueError("the model's relock must be positive")
    return (transistor - model) / model * 100


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(corner, fref_mhz, folder, steps=None, log=print):
    period = 1e-6 / fref_mhz
    folder = Path(folder)

    # band, schedule and the model's relock
    model = loop.model_tables(corner)
    waits = dll_model.logic_waits()
    band, table_error = nearest_band(model, period)
    plan = schedule(model, band, period, waits)
    relock_model = dll_model.relock_s(model, fref_mhz * 1e6, band, waits)
    if relock_model is None:
        raise BenchError(f"the model does not relock in band {band}")
    log(f"band {band}, standby from cycle {plan['sleep']} to {plan['wake']}, "
        f"{plan['cycles']} cycles")

    # transient
    header, cells, vdd = loop.corner_setup(corner)
    vddd = loop.corner_vddd(vdd)
    loop.logic_build(folder)
    settings = {"band_code": band, "cycles": plan["cycles"],
                "steps": int(steps or STEPS_PER_CYCLE),
                "t_sleep": f"{plan['sleep'] * period:.6e}",
                "t_wake": f"{plan['wake'] * period:.6e}"}
    deck = wake_deck(header, cells, vdd, vddd, fref_mhz, settings)
    spicekit.run(spicekit.save_written(deck), folder, "wake", timeout=RUN_LIMIT_S)
    w = merge_pins(spicekit.read_wrdata(folder / "wave.txt", loop.LOGIC_PROBES),
                   spicekit.read_wrdata(folder / "pins.txt", PIN_PROBES))

    # standby, band and relock
    stand = standby_figures(w, vdd, vddd, period)
    locked_at = lock_before(w, vddd, stand["sleep"])
    band_before = loop.band_at(w, vdd, stand["sleep"])
    if band_before != band:
        raise BenchError(f"band {band_before} on the line's pins before standby, not the forced {band}")
    relock, arm_at, error = relock_figures(w, vdd, vddd, period, stand["wake"])
    band_after = loop.band_at(w, vdd, arm_at)
    held = int(stand["standby_cycles"] >= STANDBY_MIN and stand["clk_div_edges"] == 0
               and stand["standby_bands"] == [band] and band_after == band_before)

    relock_model_ns = relock_model * 1e9
    gap = model_gap_pct(relock["relock_ns"], relock_model_ns)
    figures = {
        "band": band,
        "start_from_table_ps": table_error * 1e12,
        "lock_before_standby_ns": (stand["sleep"] - locked_at) * 1e9,
        "standby_cycles": stand["standby_cycles"],
        "clk_div_standby_edges": stand["clk_div_edges"],
        "band_before": band_before,
        "band_after": band_after,
        "band_held": held,
        **relock,
        "settle_ns": settle_time(error, period) * 1e9,
        "settle_model_ns": settle_cycles(model, band, period) * period * 1e9,
        "relock_model_ns": relock_model_ns,
        "relock_gap_pct": gap,
        "relock_gap_abs_pct": abs(gap),
        "cycles": plan["cycles"],
    }
    np.savetxt(folder / "error.txt", error)
    record = dict(figures, corner=corner, fref_mhz=fref_mhz, period_s=period,
                  standby_s=stand["sleep"], wake_s=stand["wake"])
    (folder / "figures.json").write_text(json.dumps(record, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="standby and wake of the closed loop")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fref-mhz", type=float,
                        default=float(os.environ.get("SIGNOFF_FREF_MHZ", 500)))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/wake"))
    parser.add_argument("--steps", type=int, default=None, help="time steps a cycle")
    args = parser.parse_args(argv)

    figures = run(args.corner, args.fref_mhz, args.folder, args.steps)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, loop.BenchError, BenchError, ValueError, OSError,
            dll_model.ModelError) as err:
        print(f"wake bench failed: {err}", file=sys.stderr)
        sys.exit(1)
