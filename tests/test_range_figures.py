# ==============================================================================
# test_range_figures.py  Range figures from a known delay table
# ==============================================================================

import numpy as np
import pytest

from benches import range_figures

VDD    = 1.2
CLOCKS = (600.0, 600.0, 400.0, 400.0)


def table(scale=1.0):
    """1/D linear in vctrl: 1/D = a_band + 1 GHz/V x vctrl, bands 1.2x apart."""
    v = range_figures.vctrl_points(VDD)
    rows = []
    for band in range(4):
        inverse = (0.3e9 + 1.0e9 * v) / 1.2 ** band
        rows.append(scale / inverse)
    return np.array(rows)


def test_known_table():
    delays = table()
    f = range_figures.figures(delays, VDD, CLOCKS)
    # band 0 at the window top 0.85 V: 1/D = 1.15 GHz
    assert f["fmax_mhz"] == pytest.approx(1150.0, rel=1e-6)
    # band 3 at the window bottom 0.35 V: 1/D = 0.65 GHz / 1.728
    assert f["fmin_mhz"] == pytest.approx(650.0 / 1.728, rel=1e-6)
    # 600 MHz in band 0 needs 0.30 V, 550 mV below the top, outside the window
    assert f["margin_top_mv"] == pytest.approx(550.0, rel=1e-6)
    # 400 MHz in band 3 needs 1/D = 0.4 GHz x 1.728
    assert f["margin_bottom_mv"] == pytest.approx((0.4 * 1.728 - 0.3) * 1e3 - 350.0, rel=1e-6)
    # window top of band n+1 against v_mid of band n: 0.9 / (1.15 / 1.2)
    assert f["reach_ratio"] == pytest.approx(0.9 * 1.2 / 1.15, rel=1e-6)


def test_overlap_known():
    delays = table()
    f = range_figures.figures(delays, VDD, CLOCKS)
    # band n spans 1/0.65 to 1/1.15 ns, band n+1 the same times 1.2
    d_slow, d_fast = 1 / 0.65, 1 / 1.15
    shared = d_slow - 1.2 * d_fast
    assert f["overlap_pct"] == pytest.approx(100 * shared / (d_slow - d_fast), rel=1e-6)


def test_overlap_picks_the_worst_pair_in_either_order():
    for worst in (0, 2):
        delays = table()
        delays[worst + 1] *= 1.1
        f = range_figures.figures(delays, VDD, CLOCKS)
        low, high = 0, 6
        span = min(delays[worst, low] - delays[worst, high],
                   delays[worst + 1, low] - delays[worst + 1, high])
        expected = 100 * (delays[worst, low] - delays[worst + 1, high]) / span
        assert f["overlap_pct"] == pytest.approx(expected, rel=1e-9)
        assert f["overlap_pct"] < range_figures.figures(table(), VDD, CLOCKS)["overlap_pct"]


def test_slower_line_moves_margins_the_right_way():
    slow = range_figures.figures(table(1.1), VDD, CLOCKS)
    fast = range_figures.figures(table(1.0), VDD, CLOCKS)
    assert slow["margin_top_mv"] < fast["margin_top_mv"]
    assert slow["margin_bottom_mv"] > fast["margin_bottom_mv"]
    assert slow["fmax_mhz"] == pytest.approx(fast["fmax_mhz"] / 1.1)


def test_missing_top_fails():
    delays = table()
    delays[2, 6] = np.nan
    with pytest.raises(range_figures.RangeError):
        range_figures.figures(delays, VDD, CLOCKS)


def test_missing_bottom_uses_the_next_point():
    delays = table()
    full = range_figures.figures(delays, VDD, CLOCKS)
    delays[3, 0] = np.nan
    f = range_figures.figures(delays, VDD, CLOCKS)
    assert f["fmin_mhz"] == pytest.approx(1e-6 / table()[3, 1], rel=1e-9)
    assert f["fmin_mhz"] > full["fmin_mhz"]
    assert f["overlap_pct"] <= full["overlap_pct"]


@pytest.mark.parametrize("clocks", [(400.0, 600.0, 400.0, 400.0), (600.0, 600.0, 400.0, 600.0),
                                    (400.0, 600.0, 400.0, 600.0)])
def test_margin_read_off_its_frequency_fails(clocks):
    with pytest.raises(range_figures.RangeError, match="must be clocked"):
        range_figures.figures(table(), VDD, clocks)


@pytest.mark.parametrize("clocks", [(600.0, 600.0, 400.0), (600.0, np.nan, 400.0, 400.0),
                                    (600.0, -500.0, 400.0, 400.0), "600 MHz"])
def test_garbled_clocks_fail(clocks):
    with pytest.raises(range_figures.RangeError):
        range_figures.figures(table(), VDD, clocks)


def test_short_table_fails():
    with pytest.raises(range_figures.RangeError):
        range_figures.figures(table()[:3], VDD, CLOCKS)


def test_garbled_delay_fails():
    delays = table()
    delays[1, 3] = -delays[1, 3]
    with pytest.raises(range_figures.RangeError):
        range_figures.figures(delays, VDD, CLOCKS)


def test_rising_delay_fails():
    delays = table()
    delays[2] = delays[2][::-1]
    with pytest.raises(range_figures.RangeError):
        range_figures.figures(delays, VDD, CLOCKS)


# ------------------------------------------------------------------------------
# v_mid delay against two periods at 600 MHz
# ------------------------------------------------------------------------------
PERIOD = 1e-6 / 600.0


def vmid_rows(longest=2.5e-9, band=3):
    """Four first edges a band, 1.5 to 1.95 ns, with one longest edge placed."""
    rows = np.array([[1.50e-9, 1.45e-9, 1.46e-9, 1.47e-9]]) + 0.15e-9 * np.arange(4)[:, None]
    rows[band, 0] = longest
    return rows


def test_vmid_known():
    f = range_figures.vmid_figures(vmid_rows())
    assert f["vmid_delay_max_ns"] == pytest.approx(2.5, rel=1e-9)
    assert f["vmid_delay_band"] == 3
    # two periods at 600 MHz are 3333.3 ps
    assert f["vmid_room_ps"] == pytest.approx(3333.333 - 2500.0, abs=1e-3)


def test_vmid_picks_the_worst_band_in_either_order():
    for band in (0, 3):
        f = range_figures.vmid_figures(vmid_rows(2.2e-9, band))
        assert f["vmid_delay_band"] == band
        assert f["vmid_delay_max_ns"] == pytest.approx(2.2, rel=1e-9)


def test_vmid_takes_the_longest_edge_of_a_band():
    for edge in (0, 3):
        rows = vmid_rows(1.0e-9, 0)
        rows[2, edge] = 2.4e-9
        f = range_figures.vmid_figures(rows)
        assert f["vmid_delay_band"] == 2
        assert f["vmid_room_ps"] == pytest.approx(3333.333 - 2400.0, abs=1e-3)


def test_vmid_past_two_periods_reads_negative():
    f = range_figures.vmid_figures(vmid_rows(3.5e-9, 1))
    assert f["vmid_room_ps"] == pytest.approx(-166.667, abs=1e-3)


@pytest.mark.parametrize("bad", [np.nan, -2.0e-9, 0.0])
def test_vmid_garbled_delay_fails(bad):
    rows = vmid_rows()
    rows[1, 2] = bad
    with pytest.raises(range_figures.RangeError):
        range_figures.vmid_figures(rows)


def test_vmid_missing_band_fails():
    with pytest.raises(range_figures.RangeError):
        range_figures.vmid_figures(vmid_rows()[:3])
    with pytest.raises(range_figures.RangeError):
        range_figures.vmid_figures(np.zeros((4, 0)))


def edge_train(delay, launches=5, armed=7.6 * PERIOD, lost=()):
    """Reference, line and feedback edges of one armed window, 200 ps gate delay."""
    rref = 0.25 * PERIOD + PERIOD * np.arange(16)
    opened = rref[rref > armed][:launches]
    linein = opened + 0.2e-9
    rfb = np.array([t + d for k, (t, d) in enumerate(zip(opened, delay)) if k not in lost])
    return rref, linein, rfb


def test_vmid_edges_known():
    delay = [2.6e-9, 2.45e-9, 2.46e-9, 2.48e-9, 2.48e-9]
    rref, linein, rfb = edge_train(delay)
    d = range_figures.vmid_edge_delays(rref, linein, rfb, (7.6 * PERIOD, 16 * PERIOD),
                                       PERIOD, 4, 3)
    assert d == pytest.approx(delay[:4], abs=1e-15)


def test_vmid_lost_edge_fails():
    rref, linein, rfb = edge_train([2.6e-9] * 5, lost=(0,))
    with pytest.raises(range_figures.RangeError, match="lost an edge"):
        range_figures.vmid_edge_delays(rref, linein, rfb, (7.6 * PERIOD, 16 * PERIOD),
                                       PERIOD, 4, 3)


def test_vmid_arrival_past_the_window_fails():
    rref, linein, rfb = edge_train([2.6e-9] * 4 + [7.0e-9])
    with pytest.raises(range_figures.RangeError):
        range_figures.vmid_edge_delays(rref, linein, rfb, (7.6 * PERIOD, 16 * PERIOD),
                                       PERIOD, 4, 3)


def test_vmid_too_few_edges_fails():
    rref, linein, rfb = edge_train([2.6e-9] * 3, launches=3)
    with pytest.raises(range_figures.RangeError):
        range_figures.vmid_edge_delays(rref, linein, rfb, (7.6 * PERIOD, 16 * PERIOD),
                                       PERIOD, 4, 3)


def test_vmid_line_edge_without_reference_fails():
    rref, linein, rfb = edge_train([2.6e-9] * 5)
    linein = linein + 0.6 * PERIOD
    rfb = rfb + 0.6 * PERIOD
    with pytest.raises(range_figures.RangeError):
        range_figures.vmid_edge_delays(rref, linein, rfb, (7.6 * PERIOD, 17 * PERIOD),
                                       PERIOD, 4, 3)
