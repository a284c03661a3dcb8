# ==============================================================================
# dll_model.py           Phase-domain model of the deskew loop
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import isf, noise

ROOT = Path(__file__).resolve().parent.parent
WINDOW_V      = 0.35        # vctrl window, this far inside each rail
TOP_LEVEL     = 0.9         # top precharge of dll_lf, fraction of vdd
LOCKED_S      = 5e-12       # phase error that counts as settled
FREQS_MHZ     = (400.0, 500.0, 600.0)
SYNC_STAGES   = 2
DIV           = 4
JITTER_SOURCES = ("bias", "stage", "gate", "rx", "rx_fb", "drv")


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Waits of the logic, read from its source
# ------------------------------------------------------------------------------

def logic_waits(path=ROOT / "rtl" / "dll_ctrl.sv"):
    """Parameter defaults of dll_ctrl, in clk_div cycles."""
    text = Path(path).read_text()
    waits = {}
    for name in ("BIAS_WAIT", "EMPTY_WAIT", "PUMP_WAIT", "READ_WAIT"):
        m = re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
        if not m:
            raise ModelError(f"dll_ctrl has no parameter {name}")
        waits[name] = int(m.group(1))
    m = re.search(r"TIMEOUT_RST\s*=\s*8'd(\d+)", text)
    if not m:
        raise ModelError("dll_ctrl has no TIMEOUT_RST")
    waits["TIMEOUT"] = int(m.group(1)) * 8
    return waits


# ------------------------------------------------------------------------------
# Block tables
# ------------------------------------------------------------------------------

@dataclass
class Loop:
    vdd: float
    bands: dict          # band -> (vctrl, delay), vctrl rising
    pump_v: np.ndarray
    i_up: np.ndarray
    i_dn: np.ndarray
    c_vctrl: float
    wake: dict
    noise_points: list
    checker: dict        # lead and lag windows against frequency

    @classmethod
    def from_params(cls, p):
        bands = {}
        for key, curve in p["bands"].items():
            v = np.asarray(curve["vctrl"], float)
            d = np.asarray(curve["delay"], float)
            if v.size < 3 or v.size != d.size or np.any(np.diff(v) <= 0) or np.any(d <= 0):
                raise ModelError(f"band {key}: bad delay table")
            if np.any(np.diff(d) >= 0):
                raise ModelError(f"band {key}: delay does not fall with vctrl")
            bands[int(key)] = (v, d)
        if sorted(bands) != [0, 1, 2, 3]:
            raise ModelError("the model needs bands 0 to 3")
        pump = p["pump"]
        c = float(p["c_vctrl"])
        if not c > 0:
            raise ModelError("the vctrl capacitance must be positive")
        return cls(float(p["vdd"]), bands, np.asarray(pump["vctrl"], float),
                   np.asarray(pump["i_up"], float), np.asarray(pump["i_dn"], float),
                   c, dict(p["wake"]), list(p.get("noise", {}).get("points", [])),
                   checker_table(p.get("checker")))

    @property
    def window(self):
        return WINDOW_V, self.vdd - WINDOW_V

    @property
    def top(self):
        """vctrl of the top precharge, where band 0 is tested again and acquires."""
        return TOP_LEVEL * self.vdd

    def delay(self, band, v):
        """Forward delay, 1/D interpolated in vctrl and held at the table's ends."""
        vv, dd = self.bands[band]
        return 1.0 / np.interp(v, vv, 1.0 / dd)

    def gain(self, band, v, dv=0.005):
        """Delay gain |dD/dvctrl| in s/V."""
        return abs(self.delay(band, v + dv) - self.delay(band, v - dv)) / (2 * dv)

    def pump(self, v):
        return float(np.interp(v, self.pump_v, self.i_up)), float(np.interp(v, self.pump_v, self.i_dn))

    def checker_window(self, period):
        """Lead and lag window of the checker at this period, in s."""
        mhz = 1e-6 / period
        table = self.checker
        return (float(np.interp(mhz, table["mhz"], table["lead_s"])),
                float(np.interp(mhz, table["mhz"], table["lag_s"])))

    def lock_point(self, band, period):
        """vctrl at which the band's delay is one period, None outside the window."""
        low, high = self.window
        vv = np.linspace(low, high, 241)
        dd = self.delay(band, vv)
        if not dd[-1] <= period <= dd[0]:
            return None
        return float(np.interp(period, dd[::-1], vv[::-1]))


def checker_table(table):
    """The checker's windows from the tables, checked, as lists in MHz and s."""
    if not table:
        raise ModelError("no checker windows in the tables")
    try:
        mhz = np.asarray(table["mhz"], float)
        lead = np.asarray(table["lead_s"], float)
        lag = np.asarray(table["lag_s"], float)
    except (KeyError, TypeError, ValueError) as err:
        raise ModelError(f"garbled checker windows: {err}") from None
    if mhz.ndim != 1 or mhz.size < 1 or lead.shape != mhz.shape or lag.shape != mhz.shape:
        raise ModelError("the checker windows need one lead and one lag at every frequency")
    if np.any(np.diff(mhz) <= 0) or not np.all(mhz > 0):
        raise ModelError("the checker's frequencies must rise")
    # a window in ps or in ns would still pass a sign check
    for name, values in (("lead", lead), ("lag", lag)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(values > 1e-9):
            raise ModelError(f"{name} window outside 0 to 1 ns")
    return {"mhz": mhz.tolist(), "lead_s": lead.tolist(), "lag_s": lag.tolist()}


# ------------------------------------------------------------------------------
# Loop dynamics
# ------------------------------------------------------------------------------

def cycle_gain(loop, band, v):
    """Fraction of the phase error corrected in one reference cycle."""
    i_up, i_dn = loop.pump(v)
    return loop.gain(band, v) * 0.5 * (i_up + i_dn) / loop.c_vctrl


def bandwidth_hz(gain, fref):
    """-3 dB bandwidth of the sampled first-order loop.

    A cycle gain of one or more corrects past zero every cycle, so the loop no
    longer filters at all and its bandwidth is taken as half the reference.
    """
    if not gain > 0:
        raise ModelError(f"cycle gain {gain:.3g} is not positive")
    if gain >= 1:
        return fref / 2
    return min(-math.log(1 - gain) * fref / (2 * math.pi), fref / 2)


def bandwidths(loop, freqs_mhz=None):
    """Bandwidth at every band's lock point over the range."""
    freqs_mhz = freqs_mhz if freqs_mhz is not None else np.arange(400.0, 600.1, 10.0)
    found = []
    for f in freqs_mhz:
        period = 1e-6 / f
        for band in range(4):
            v = loop.lock_point(band, period)
            if v is not None:
                found.append((band, f, v, bandwidth_hz(cycle_gain(loop, band, v), f * 1e6)))
    if not found:
        raise ModelError("no band locks anywhere in the range")
    return found


def settle(loop, band, v0, period, cycles):
    """Cycle-by-cycle acquisition from v0: errors and vctrl, None where a slip occurs."""
    v = v0
    errors = []
    for _ in range(cycles):
        d = loop.delay(band, v)
        if d > 2 * period:
            return errors, v, True
        e = d - period
        i_up, i_dn = loop.pump(v)
        v += (i_up if e > 0 else i_dn) * e / loop.c_vctrl
        v = min(max(v, 0.0), loop.vdd)
        errors.append(e)
    return errors, v, False


def passes(error, lead, lag):
    """The checker passes an error inside its lead window (early) and lag window (late)."""
    if not lead > 0 or not lag > 0:
        raise ModelError("a checker window must be positive")
    return -lead <= error <= lag


def lock_cycles(errors, lead, lag):
    """Reference cycles from the arming clk_div edge to dll_ctrl's lock, or None.

    errors[i] is the comparison on the (i + 2)th reference edge after that
    clk_div edge, since the detector ignores the edge that takes arm. clk_div
    edge m falls on reference edge DIV * m and samples pass, the registered
    result of the edge before, with lead_ok and lag_ok of its own edge.
    Whether lag_ok has settled by then is a race on transistors, so both
    comparisons must pass. dll_ctrl sets lock SYNC_STAGES edges after the
    second of two passing samples in a row.
    """
    errors = np.asarray(errors, float)
    previous = False
    m = 1
    while DIV * m - 2 < errors.size:
        sample = (passes(errors[DIV * m - 3], lead, lag)
                  and passes(errors[DIV * m - 2], lead, lag))
        if sample and previous:
            return DIV * (m + SYNC_STAGES)
        previous = sample
        m += 1
    return None


def search(loop, period):
    """Band kept by the search, whether it acquires from the top precharge, and tests made."""
    v_mid = loop.vdd / 2
    tests = 0
    for band in range(4):
        tests += 1
        if loop.delay(band, v_mid) < period:
            if band == 3:
                return 3, False, tests
            continue
        if band > 0:
            return band, False, tests
        # a table that stops short of the top holds its last, slower delay
        tests += 1
        if loop.delay(0, loop.top) < period:
            return 0, True, tests
        return None, False, tests
    return 3, False, tests


def acquire(loop, band, v0, period, waits):
    """Cycles from arming to the lock flag, or None if the timeout passes first."""
    # dll_ctrl gives up on the clk_div edge where its count reaches the limit less one
    limit = (waits["TIMEOUT"] - 1) * DIV
    errors, _, slipped = settle(loop, band, v0, period, limit)
    if slipped:
        return None
    n = lock_cycles(errors, *loop.checker_window(period))
    return n if n is not None and n <= limit else None


def cold_lock_s(loop, fref, waits):
    period = 1.0 / fref
    band, from_top, tests = search(loop, period)
    if band is None:
        return None, None
    clk = DIV * period
    start = (SYNC_STAGES + waits["BIAS_WAIT"]) * clk
    searching = tests * (waits["EMPTY_WAIT"] + waits["READ_WAIT"]) * clk
    v0 = loop.top if from_top else loop.vdd / 2
    n = acquire(loop, band, v0, period, waits)
    if n is None:
        return None, band
    return start + searching + (waits["EMPTY_WAIT"] + 1) * clk + n * period, band


def relock_s(loop, fref, band, waits):
    """Standby to lock flag with the held band."""
    period = 1.0 / fref
    clk = DIV * period
    wake = loop.wake
    bias_wait = waits["BIAS_WAIT"] * clk
    # Every start counts from line_en, and dll_ctrl arms bias_wait later. A
    # start slower than that delays the first correction by the excess.
    late = max(0.0, wake["line_s"] - bias_wait, wake["prechg_s"] - bias_wait,
               wake["pump_s"] - bias_wait)
    n = acquire(loop, band, loop.vdd / 2, period, waits)
    if n is None:
        return None
    return wake["rx_s"] + SYNC_STAGES * clk + bias_wait + clk + late + n * period


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def line_delay(loop, period):
    """The line's share of one period: the forward delay less the fixed path.

    The fixed path is band 0's forward delay at v_mid less the line's own
    delay there, from the wake deck. Without that figure the whole period is
    taken, which overstates the line's jitter.
    """
    own = loop.wake.get("line_mid_s")
    if own is None:
        return period
    fixed = float(loop.delay(0, loop.vdd / 2)) - own
    if not 0 < fixed < period:
        raise ModelError(f"fixed path of {fixed * 1e12:.0f} ps outside one period")
    return period - fixed


def jitter_band(loop, fref=500e6):
    """The band that locks at fref with the least line current, its vctrl and bandwidth.

    The line's current rises with vctrl, so that band's lock point is the
    lowest. Its stages switch slowest, which gives the most random jitter.
    """
    period = 1.0 / fref
    found = [(loop.lock_point(band, period), band) for band in range(4)]
    found = [(v, band) for v, band in found if v is not None]
    if not found:
        raise ModelError("no band locks at the jitter frequency")
    v, band = min(found)
    return band, v, bandwidth_hz(cycle_gain(loop, band, v), fref)


def jitter_densities(loop, isf_tables, fref=500e6, grid=None):
    """Output edge-time density of every source, s^2/Hz, an estimate.

    The stages, line gate, receivers and spine driver come from their charge
    kicks and .noise at their switching points (model/isf.py), the line's bias
    from .noise of its leg. Each is taken in the band where the kicks ran,
    with that band's loop bandwidth. Returns the grid, the densities and the
    band.
    """
    if not loop.noise_points:
        raise ModelError("no bias noise spectra in the tables")
    band, v, bw = jitter_band(loop, fref)
    if int(isf_tables["band"]) != band or abs(float(isf_tables["fref"]) - fref) > 1:
        raise ModelError(f"the kicks ran in band {isf_tables['band']}, not in band {band}")
    grid = isf.band_grid() if grid is None else np.asarray(grid, float)
    vs = np.asarray([p["vctrl"] for p in loop.noise_points])
    point = loop.noise_points[int(np.argmin(np.abs(vs - v)))]
    densities = {"bias": noise.bias_density(point, line_delay(loop, 1.0 / fref), bw, grid)}
    densities.update(isf.path_density(isf_tables, bw, fref, grid))
    return grid, densities, band


def random_jitter_s(loop, isf_tables, fref=500e6):
    """Added rms jitter at fref, 10 kHz to 250 MHz, and its share by source."""
    grid, densities, band = jitter_densities(loop, isf_tables, fref)
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    shares = {source: math.sqrt(float(trapezoid(d, grid))) for source, d in densities.items()}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares, band


def figures(params):
    """Every model figure at one corner."""
    loop = Loop.from_params(params)
    waits = logic_waits()
    out = {}

    found = bandwidths(loop)
    out["bw_min_mhz"] = min(item[3] for item in found) / 1e6
    out["bw_max_mhz"] = max(item[3] for item in found) / 1e6
    out["cycle_gain_max"] = max(cycle_gain(loop, b, v) for b, _, v, _ in found)

    locks = 1
    cold, relock = [], []
    for f in np.arange(400.0, 600.1, 5.0):
        t, band = cold_lock_s(loop, f * 1e6, waits)
        if t is None:
            locks = 0
            continue
        if f in FREQS_MHZ:
            cold.append(t)
            r = relock_s(loop, f * 1e6, band, waits)
            if r is None:
                locks = 0
            else:
                relock.append(r)
    out["locks"] = locks
    out["cold_lock_ns"] = max(cold) * 1e9 if cold else float("nan")
    out["relock_ns"] = max(relock) * 1e9 if relock else float("nan")

    if "isf" not in params:
        raise ModelError("no charge-kick tables")
    total, shares, band = random_jitter_s(loop, params["isf"])
    out["rj_ps"] = total * 1e12
    for source in JITTER_SOURCES:
        if source not in shares:
            raise ModelError(f"no jitter share for {source}")
        out[f"rj_{source}_ps"] = shares[source] * 1e12
    out["rj_band"] = band
    return out
