# Standby current of the analog cells

## 1. Failure

Settled, the analog cells alone draw 0.29 uA in standby, well inside both the 20 uA limit and the 8 uA aim. On the way there the supply current rises to 29 uA, a mean over 10 us that ends 177 us after the enables drop, and stays above 8 uA for roughly 100 us. dll_div4 draws 27.7 uA of it. clk_div also rises once, about 175 us into standby, with the receiver disabled.

## 2. Cause

dll_div4 is a TSPC divider, and its third stages are dynamic. Once the receiver is disabled its buffer parks the divider's clock low, and a stage output whose pull-up and pull-down are both off keeps only its charge. In the 500 us hold run below, with the divider's nodes also saved (hand run on the working copy), qa stays high and qb starts low and rises by leakage to 0.86 V within 500 us. While it crosses the threshold, the next stage (nb1) and the output buffer conduct from vdd to vss, and the output buffer passes the crossing on to clk_div. Which node is left floating depends on where the reference stopped the divider, so another phase can give a hump of another size and time. Note that every node also carries the 1e12 ohm rshunt of the decks, about 1 pA at vdd. The operating point fails with 1e13 ohm, so this could not be checked.

## 3. Fix

None in this change, because the cells are not edited here. The dynamic nodes of dll_div4 should be parked while the receiver is disabled, for example by a small device on qa and qb gated from rx_en, which needs an enable pin on dll_div4 in dll_core. A static divider would also avoid the hump. dll_ctrl stays in its standby state on the spurious clk_div edge, so that edge does no harm today.

## 4. Result

The settled current and the hold after the enables drop are given in the table below. All runs are at tt, 27 C, 1.2 V on both supplies, band 0, schematic, with the bench of commit 4f38a23.

| Run | Figure | CPU (min) |
|---|---|---|
| `signoff sim signoff/dll.toml standby_analog --corner tt -j 1`, window 20 to 60 ns after the standby operating point, reference running | 0.293 uA (vdd 0.292, vddd 0.0015), of which dll_div4 0.258 | 0.40 |
| `python3 -m benches.standby_analog --hold --hold-us 500 --hold-step-us 1` | largest 10 us mean 29.0 uA, ending 177 us after the enables drop, dll_div4 27.7 uA | 0.88 |
| `python3 -m benches.standby_analog --hold` (1 ms, 10 us steps) | 0.281 uA at 1 ms, of which dll_div4 0.260 | 0.68 |

The row standby_analog reads the settled current only. The hold runs are kept out of CI, and the 1 ms run shows that the settled figure is where the hold ends (0.281 against 0.293 uA with the reference running).
