# ==============================================================================
# characterise.py        Block simulations that feed the loop model
# ==============================================================================

import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import checker, deck, loop, measure, spicekit
from model import dll_model, isf, noise

WAKE_FREF_MHZ  = 400.0
T_EN           = 20e-9      # line enable of the wake decks, the pump's enable follows
PRECHARGE_V    = 0.010      # precharge done within 10 mV
DELAY_SETTLED  = 0.02       # line and receiver started within 2% of their final delay
PUMP_SETTLED   = 0.10       # pump started within 10% of its final current
PUMP_FLAT_S    = 20e-9      # the pump's final current holds over this tail of the record
JITTER_FREF_HZ = 500e6      # the random jitter row's reference


class CharacteriseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Start-up times from edge and level records
# ------------------------------------------------------------------------------

def first_settled_edge(launch, arrive, start, tolerance):
    """Time after start of the first arrival whose delay stays within tolerance of the last."""
    launch = np.asarray(launch, float)
    arrive = np.asarray(arrive, float)
    if launch.size == 0 or arrive.size == 0:
        raise CharacteriseError("no edges to pair")
    arrive = arrive[arrive > start]
    pairs = []
    for edge in arrive:
        before = launch[launch < edge]
        if before.size:
            pairs.append((edge, edge - before[-1]))
    if len(pairs) < 4:
        raise CharacteriseError("fewer than four edges after the start")
    times = np.array([p[0] for p in pairs])
    delays = np.array([p[1] for p in pairs])
    final = delays[-1]
    bad = np.abs(delays - final) > tolerance * final
    if bad[-1]:
        raise CharacteriseError("the delay never settles")
    if not bad.any():
        return float(times[0] - start)
    return float(times[np.nonzero(bad)[0][-1] + 1] - start)


def settle_time(t, x, start, band):
    """Time after start at which x enters its final value +- band for good."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.size != x.size or t.size < 2 or not np.all(np.isfinite(x)):
        raise CharacteriseError("garbled record")
    after = t >= start
    if not after.any():
        raise CharacteriseError("the record ends before the start")
    final = x[-1]
    outside = after & (np.abs(x - final) > band)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == t.size - 1:
        raise CharacteriseError("the record never settles")
    return float(t[last + 1] - start)


def pump_start(t, i_up, i_dn, start, settled=PUMP_SETTLED, flat=PUMP_FLAT_S):
    """Time after start at which both pump currents stay within settled of their last value.

    The last value stands for the settled current only if the record's tail is
    flat, so a current still moving over the last flat seconds is an error.
    """
    t = np.asarray(t, float)
    times = []
    for name, current in (("up", i_up), ("dn", i_dn)):
        current = np.abs(np.asarray(current, float))
        if current.size != t.size or not np.all(np.isfinite(current)):
            raise CharacteriseError(f"garbled {name} current")
        final = current[-1]
        if not final > 0:
            raise CharacteriseError(f"no {name} current at the end of the record")
        tail = t >= t[-1] - flat
        if np.ptp(current[tail]) > 0.2 * settled * final:
            raise CharacteriseError(f"the {name} current still moves at the end of the record")
        times.append(settle_time(t, current, start, settled * final))
    return max(times)


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

def table_points(vdd):
    """The window and 50 mV past each end, and the top precharge level."""
    return np.round(np.append(np.linspace(0.30, vdd - 0.30, 7), dll_model.TOP_LEVEL * vdd), 3)


def clean_curve(band, points, delays):
    """A band's table without the points that passed no clean edge."""
    points = np.asarray(points, float)
    delays = np.asarray(delays, float)
    if points.size != delays.size:
        raise CharacteriseError(f"band {band}: {points.size} points, {delays.size} delays")
    good = np.isfinite(delays)
    if np.sum(good) < 3:
        raise CharacteriseError(f"band {band}: fewer than three clean points")
    return {"vctrl": points[good].tolist(), "delay": delays[good].tolist()}


def band_tables(corner, folder):
    """Forward delay, receiver to receiver, against vctrl in every band.

    Each band is clocked at its reference in loop.OPEN_MHZ, as in the range
    bench, so the model's range ends sit where the range rows read them.
    """
    header, cells, vdd = loop.corner_setup(corner)
    points = table_points(vdd)
    delays = loop.open_loop(header, cells, vdd, loop.table_periods(), Path(folder) / "bands",
                            points)
    return vdd, {str(band): {**clean_curve(band, points, values), "fref_mhz": loop.OPEN_MHZ[band]}
                 for band, values in delays.items()}


def band_table(corner, folder, band):
    """One band of band_tables, in the same deck and folder."""
    header, cells, vdd = loop.corner_setup(corner)
    points = table_points(vdd)
    delays = loop.open_band(header, cells, vdd, loop.table_periods()[band],
                            Path(folder) / "bands" / f"band{band}", points, band)
    return vdd, {**clean_curve(band, points, delays), "fref_mhz": loop.OPEN_MHZ[band]}


def pump_table(corner, folder):
    """Up and dn current against vctrl, and the capacitance of the vctrl node."""
    folder, log = deck.run_log("model_pump", corner, 500.0, Path(folder) / "pump")
    found = spicekit.measures(log)
    if "c_vctrl" not in found:
        raise CharacteriseError("the pump deck printed no c_vctrl")
    data = np.loadtxt(folder / "pump.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise CharacteriseError("garbled pump sweep")
    return {"vctrl": data[:, 0].tolist(), "i_up": np.abs(data[:, 1]).tolist(),
            "i_dn": np.abs(data[:, 2]).tolist()}, found["c_vctrl"]


def wake_times(corner, folder):
    """Receiver start, line start from either rail, precharge and pump start.

    Every time runs from the line's enable at T_EN. The pump's deck enables
    the pump after it in dll_ctrl's order, so pump_s holds that wait and the
    start of the line's bias.
    """
    pump_folder, _ = deck.run_log("model_wake_pump", corner, WAKE_FREF_MHZ,
                                  Path(folder) / "wake_pump")
    pump = spicekit.read_wrdata(pump_folder / "pump.txt", ["ipump_up", "ipump_dn"])
    t_pump = pump_start(pump["time"], pump["ipump_up"], pump["ipump_dn"], T_EN)

    folder, _ = deck.run_log("model_wake", corner, WAKE_FREF_MHZ, Path(folder) / "wake")
    names = ["ref", "rout", "rbuf", "lo_out", "hi_out", "vlo", "vhi"]
    w = spicekit.read_wrdata(folder / "wake.txt", names)
    t = w["time"]
    vdd = float(np.max(w["ref"]))
    mid = vdd / 2
    ref = measure.crossings(t, w["ref"], mid, "rise")
    rout = measure.crossings(t, w["rout"], mid, "rise")
    rbuf = measure.crossings(t, w["rbuf"], mid, "rise")
    t_rx = first_settled_edge(ref, rout, T_EN, DELAY_SETTLED)
    t_line = max(first_settled_edge(rbuf, measure.crossings(t, w[name], mid, "rise"),
                                    T_EN, DELAY_SETTLED) for name in ("lo_out", "hi_out"))
    t_prechg = max(settle_time(t, w[name], T_EN, PRECHARGE_V) for name in ("vlo", "vhi"))
    return {"rx_s": t_rx, "line_s": t_line, "prechg_s": t_prechg, "pump_s": t_pump,
            "line_mid_s": last_delay(rbuf, measure.crossings(t, w["lo_out"], mid, "rise"))}


def last_delay(launch, arrive):
    """Delay of the last arrival from the launch just before it."""
    launch = np.asarray(launch, float)
    arrive = np.asarray(arrive, float)
    if arrive.size == 0:
        raise CharacteriseError("no arrival")
    before = launch[launch < arrive[-1]]
    if before.size == 0:
        raise CharacteriseError("the last arrival has no launch before it")
    return float(arrive[-1] - before[-1])


def checker_windows(corner, folder):
    """Lead and lag windows of the checker's nominal sample at 400, 500 and 600 MHz."""
    found = checker.run(corner, Path(folder) / "checker")
    return windows_from_figures(found)


def windows_from_figures(found):
    """The model's window table from the checker bench's figures, in seconds."""
    table = {"mhz": [], "lead_s": [], "lag_s": []}
    for mhz in sorted(checker.FREQS_MHZ):
        table["mhz"].append(float(mhz))
        for side in ("lead", "lag"):
            name = f"{side}_{mhz:.0f}_ps"
            if name not in found:
                raise CharacteriseError(f"the checker bench gave no {name}")
            value = float(found[name])
            # a window under the ladder's first error reads as zero
            if not np.isfinite(value) or value < checker.FINE_START:
                raise CharacteriseError(f"{name} of {value:g} is below the checker's ladder")
            table[f"{side}_s"].append(value * 1e-12)
    return table


def characterise(corner, folder):
    """Every table of the model at one corner, saved as params.json in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the band table (four decks) runs beside the short decks, one process each
    with ThreadPoolExecutor(max_workers=2) as pool:
        tables = pool.submit(band_tables, corner, folder)
        pump, c_vctrl = pump_table(corner, folder)
        wake = wake_times(corner, folder)
        bias_noise = noise.characterise(corner, folder)
        windows = checker_windows(corner, folder)
        vdd, bands = tables.result()
    params = {
        "generated_by": f"python3 -m model.bench --corner {corner}, schematic run",
        "corner": corner,
        "source": "schematic",
        "vdd": vdd,
        "bands": bands,
        "pump": pump,
        "c_vctrl": c_vctrl,
        "wake": wake,
        "noise": bias_noise,
        "checker": windows,
    }
    params["isf"] = kick_tables(corner, folder, params)
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    return params


def kick_tables(corner, folder, params, fref=JITTER_FREF_HZ):
    """Charge kicks and node noise at the lock point of the jitter band."""
    band, vctrl, _ = dll_model.jitter_band(dll_model.Loop.from_params(params), fref)
    header, cells, vdd = loop.corner_setup(corner)
    return isf.characterise(header, cells, vdd, Path(folder) / "isf", band, vctrl, fref)


def corner_from_env(default="tt"):
    return os.environ.get("SIGNOFF_CORNER", default)
