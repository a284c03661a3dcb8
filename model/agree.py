# ==============================================================================
# agree.py               Model against transistors on a frequency step
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import checker, loop, measure, spicekit
from model import characterise, dll_model

STEP          = 0.04        # reference frequency step, 500 to 520 MHz at typical
LOCK_CYCLES   = 40          # cycles from the preset to the step
MIN_CYCLES    = 40          # cycles after the step, at least
MAX_CYCLES    = 100         # cycles after the step, at most: three time constants at ss
SETTLED       = 0.01        # the model's response this close to its end when the run ends
STEPS         = 100         # time steps a cycle
FINAL_CYCLES  = 10          # the settled error after the step


class AgreeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def normalised(errors, final):
    """Error less its settled value, over the first error less the same."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise AgreeError("a response needs two or more finite errors")
    span = errors[0] - final
    if abs(span) < 1e-15:
        raise AgreeError("the step moved the error by nothing")
    return (errors - final) / span


def step_error_pct(transistor, model):
    """Largest gap between the normalised responses, in percent of the step.

    Both start at the first comparison after the step. The gap is taken over
    the model's first three time constants, where the response is above 5%.
    """
    transistor = np.asarray(transistor, float)
    model = np.asarray(model, float)
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise AgreeError("a response holds a non-finite value")
    above = np.nonzero(np.abs(model) >= 0.05)[0]
    if above.size == 0:
        raise AgreeError("the model's response is below 5% from the start")
    count = above[-1] + 1
    if transistor.size < count:
        raise AgreeError(f"the transistor run has {transistor.size} cycles, {count} needed")
    return float(np.max(np.abs(transistor[:count] - model[:count])) * 100)


def step_cycles(predicted):
    """Cycles after the step for the transistor run, sized on the model's response.

    The run lasts until the model's response has come within SETTLED of its
    end, plus FINAL_CYCLES for the settled error, kept between MIN_CYCLES and
    MAX_CYCLES.
    """
    response = np.abs(normalised(predicted, 0.0))
    outside = np.nonzero(response >= SETTLED)[0]
    needed = (outside[-1] + 1 if outside.size else 0) + FINAL_CYCLES
    return int(min(MAX_CYCLES, max(MIN_CYCLES, needed)))


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def reference_edges(t1, t2, start, cycles):
    before = [start + n * t1 for n in range(LOCK_CYCLES)]
    after = [before[-1] + n * t2 for n in range(1, cycles + 2)]
    return np.array(before + after), [t1] * len(before) + [t2] * (len(after))


def transistor_errors(corner, folder, band, vpreset, t1, t2, cycles):
    """Far-end error of every edge launched after the step, against the new period."""
    header, cells, vdd = loop.corner_setup(corner)
    start = t1 / 4
    edges, periods = reference_edges(t1, t2, start, cycles)
    arm_at = t1 * (loop.EMPTY_CYCLES + 0.6)
    pins = (f"vref ref_s 0 pwl({checker.source(vdd, edges, periods)})\n"
            + loop.pin_source("arm", "arm", vdd, 0, [(arm_at, 1)])
            + loop.pin_source("cp", "cp_en", vdd, 1))
    stop = edges[-1] + t2
    w = loop.direct_run(header, cells, vdd, folder, "agree", pins, band, vpreset, t2, STEPS, stop)

    t = w["time"]
    ref_in = measure.crossings(t, w["ref_in"], vdd / 2, "rise")
    far = measure.crossings(t, w["far"], vdd / 2, "rise")
    linein = measure.crossings(t, w["linein"], vdd / 2, "rise")
    far = far[far > arm_at]
    linein = linein[linein > arm_at]
    if linein.size == 0:
        raise AgreeError("the line passed no edge")
    k0 = int(np.sum(ref_in < linein[0])) - 1
    total = measure.delays_by_count(ref_in[k0:], far)
    launches = ref_in[k0:k0 + total.size]
    step_at = edges[LOCK_CYCLES - 1]
    after = launches > step_at - t1 / 2
    if np.sum(after) < cycles // 2:
        raise AgreeError("too few edges after the step")
    return total[after] - t2


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def choose_band(model, t1, t2):
    """Band that holds both periods in the window, with its lock point nearest v_mid."""
    choices = [b for b in range(4)
               if model.lock_point(b, t1) is not None and model.lock_point(b, t2) is not None]
    if not choices:
        raise AgreeError("no band holds both periods inside the window")
    return min(choices, key=lambda b: abs(model.lock_point(b, t1) - model.vdd / 2))


def step_model(committed, band, curve, vdd, pump, c_vctrl, t1, t2):
    """The model on this run's tables, and the lock point before the step."""
    bands = {str(b): {"vctrl": v.tolist(), "delay": d.tolist()}
             for b, (v, d) in committed.bands.items()}
    bands[str(band)] = curve
    params = {"vdd": vdd, "bands": bands, "pump": pump, "c_vctrl": c_vctrl, "wake": {},
              "checker": committed.checker}
    model = dll_model.Loop.from_params(params)
    v1 = model.lock_point(band, t1)
    if v1 is None or model.lock_point(band, t2) is None:
        raise AgreeError(f"band {band}, chosen on the committed tables, does not hold "
                         "both periods on this run's table")
    return model, v1


def run(corner, folder, fref_mhz):
    folder = Path(folder)
    t1 = 1e-6 / fref_mhz
    t2 = 1e-6 / (fref_mhz * (1 + STEP))

    # Only the stepped band's curve enters the response, so the band is chosen
    # on the committed tables and only its curve is measured again.
    committed = loop.model_tables(corner)
    band = choose_band(committed, t1, t2)
    vdd, curve = characterise.band_table(corner, folder, band)
    pump, c_vctrl = characterise.pump_table(corner, folder)
    model, v1 = step_model(committed, band, curve, vdd, pump, c_vctrl, t1, t2)

    predicted, _, slipped = dll_model.settle(model, band, v1, t2, MAX_CYCLES + 2)
    if slipped:
        raise AgreeError("the model slipped past two periods")
    cycles = step_cycles(predicted)
    errors = transistor_errors(corner, folder / "step", band, v1, t1, t2, cycles)
    final = float(np.mean(errors[-FINAL_CYCLES:]))
    measured = normalised(errors, final)
    expected = normalised(predicted[:errors.size], 0.0)
    return {
        "step_error_pct": step_error_pct(measured, expected),
        "band": band,
        "step_ps": (errors[0] - final) * 1e12,
        "settled_error_ps": final * 1e12,
        "cycle_gain": dll_model.cycle_gain(model, band, v1),
        "step_cycles": cycles,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistors on a frequency step")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fref-mhz", type=float,
                        default=float(os.environ.get("SIGNOFF_FREF_MHZ", 500)))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/agree"))
    args = parser.parse_args(argv)
    for name, value in run(args.corner, args.folder, args.fref_mhz).items():
        print(f"{name} = {value:.6g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, characterise.CharacteriseError, dll_model.ModelError,
            loop.BenchError, AgreeError, ValueError) as err:
        print(f"agree bench failed: {err}", file=sys.stderr)
        sys.exit(1)
