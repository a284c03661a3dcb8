# Standby current of the analog cells

## 1. Failure

Settled, the analog cells alone drew 0.29 uA in standby, well inside both the 20 uA limit and the 8 uA aim. On the way there the supply current rose to 29 uA, a mean over 10 us that ended 177 us after the enables drop, and stayed above 8 uA for roughly 100 us. dll_div4 drew 27.7 uA of it. clk_div also rose once, about 175 us into standby, with the receiver disabled.

## 2. Cause

dll_div4 is a TSPC divider, and its third stages are dynamic. Once the receiver is disabled its buffer parks the divider's clock low, and a stage output whose pull-up and pull-down are both off keeps only its charge. In the 500 us hold run below, with the divider's nodes also saved (hand run on the working copy), qa stays high and qb starts low and rises by leakage to 0.86 V within 500 us. While it crosses the threshold, the next stage (nb1) and the output buffer conduct from vdd to vss, and the output buffer passes the crossing on to clk_div. Which node is left floating depends on where the reference stopped the divider, so another phase can give a hump of another size and time. Note that every node also carries the 1e12 ohm rshunt of the decks, about 1 pA at vdd. The operating point fails with 1e13 ohm, so this could not be checked.

## 3. Fix

dll_div4 has an en pin, driven by rx_en in dll_core. With en low three minimum devices hold qa and nb2 low and qb high, the state that follows a rising edge of clk_div. dll_ctrl drops rx_en just after such an edge, so entering standby moves no node, and the divider restarts from the same state on the wake. The holding devices are off while the loop runs.

The bench in CI now makes both runs. The settled run starts from the standby operating point with the reference running and averages 20 to 60 ns. The hold run starts awake, drops the pump and then the enables in dll_ctrl's order, holds standby for 500 us at a maximum step of 1 us, and reports its largest 10 us mean as the row standby_analog_peak (at most 20 uA at tt).

## 4. Result

The table below gives both figures before and after the park, at tt, 27 C, 1.2 V on both supplies, band 0, schematic. The figures before the park are from the bench alone (settled run `signoff sim signoff/dll.toml standby_analog --corner tt -j 1`, hold run `python3 -m benches.standby_analog --hold --hold-us 500 --hold-step-us 1`, at commit 4f38a23). The figures after it are from the same sign-off command, which now makes both runs, on the working copy with the parked divider.

| Figure | Before | After | Limit |
|---|---|---|---|
| Settled current, both supplies (uA) | 0.293 | 0.036 | 20 |
| of which dll_div4 (uA) | 0.258 | 0.0004 | |
| Largest 10 us mean in the first 500 us of standby (uA) | 29.0 | 0.027 | 20 |
| CPU time of the bench (minutes of one core) | 0.40 and 0.88 | 1.33 | |

After the park the largest cells in the settled run are dll_decap (0.012 uA) and dll_spine_drv (0.009 uA). The figures are well inside the 8 uA that the plan allows the analog cells and the logic together.

The divider bench at tt (benches/div4.py, hand run, en tied high, schematic) gave the same figures with the park as without: division by exactly four at 500 and 800 MHz, 13.98 uW at 500 MHz, 3.794 fF on the clock input, and the first output edge within four clock edges after a stop at either level.
