# Loop settling and relock after a wake

## 1. Run

The wake bench (benches/wake.py) runs loop.sp with dll_ctrl cosimulated. It forces the band whose v_mid delay on the committed model tables lies nearest the period and whose lock point is inside the window, so the first acquisition is short. Standby rises four reference cycles after the model's lock flag and falls after 20 cycles with every enable low, plus four spare. The reference reaches the line after the wake only through dll_ctrl's own rx_en. After the wake's arming the run lasts the model's settling time from v_mid within 5 ps, or its lock time where that is longer, and then the 30-cycle window of the loop bench. The maximum time step is T/50.

## 2. Settling after the wake

At tt and 500 MHz (band 3) the far end was 83 ps late on the first edge after the wake's arming, 57 ps on the second and 69 ps on the third. From there the error closed on its final value by about a tenth a cycle, and it stayed within 5 ps of that value from 48 ns after arming, against 58 ns in the model from its own start of 44 ps. At ss (band 1) the sequence was 148, 141 and 155 ps, then about a twentieth a cycle, settled at 114 ns against the model's 138 ns. The model's cycle gain there is 0.08 at tt and 0.05 at ss. The rise on the third edge (12 ps at tt, 14 ps at ss) is the only step the wrong way, so the pump corrects at about the model's rate within three cycles of arming.

The start error on transistors is 40 and 43 ps above the model's at tt and ss. Part of it is the precharge, which leaves vctrl below v_mid when dll_ctrl arms: 0.593 V at tt and 0.562 V at ss, worth 22 and 21 ps on the tables. The cold arming in the same runs started from 0.593 V and 0.564 V, so this comes from the precharge in dll_ctrl's order and not from the wake. The remaining 17 and 22 ps lie between the committed tables and the closed run.

## 3. Relock against the model

Both arm at about the same time after standby falls: 79.2 ns on transistors against 78.2 ns in the model at tt, and 79.4 ns against 80.7 ns at ss (receiver start, synchroniser, bias wait and one clk_div cycle). dll_ctrl then sets lock 16 reference cycles after arming at both corners, two passes and the synchroniser, because the start error lies inside the checker's windows from the first comparison. At ss lock rose with 80 ps of error. The model counts a pass only under 60 ps, the narrowest window that the specification allows. At tt its start of 44 ps passes at once and the two agree within 1%. At ss it needs 13 cycles to come from 105 ps to under 60 ps, so the model is slower by 19.7%, against the 20% bound of the row wake_model_gap. That margin is thin, and a larger start error at ss on a later design would cross it. The model has since taken the checker's own windows for its pass test, which closes the gap (design note on the model's lock test on the checker's windows).

## 4. Time step

The same runs at T/100 (hand runs, `python3 -m benches.wake --steps 100`, working copy of commit dfaed52, schematic) gave relock within 0.02 ns, a gap of 0.89% at tt and 19.69% at ss, a settled error of -13.0 ps and -21.4 ps, and a start error of 79 and 142 ps, for 4 to 6% more CPU. The settled error is therefore not integration error. It lies inside the 50 ps limit on the loop's static error.

## 5. Result

The table below gives the wake bench at 500 MHz from `signoff sim signoff/dll.toml wake --corner C -j 1` (BENCH_JOBS=1, commit dfaed52, schematic, T/50). The model figures come from the committed tables of the same corner, in the same band and from v_mid.

| Figure | tt | ss |
|---|---|---|
| Band forced, nearest the period at v_mid on the tables | 3 | 1 |
| Start error at v_mid on the tables (ps) | +43.7 | +105.4 |
| Start error after the wake, transistors (ps) | +83.4 | +148.3 |
| Standby with every enable low (reference cycles) | 25.4 | 26.3 |
| clk_div edges in standby | 0 | 0 |
| Band on the line's pins before and after standby | 3, 3 | 1, 1 |
| Standby falling to arming (ns) | 79.2 | 79.4 |
| Relock, standby falling to lock (ns) | 111.2 | 111.4 |
| Relock in the model (ns) | 110.2 | 138.7 |
| Gap to the model (%) | +0.9 | -19.7 |
| Phase error when lock rose (ps) | +13.9 | +79.5 |
| Phase error settled (ps) | -12.2 | -21.8 |
| Peak-to-peak error in the window (ps) | 1.9 | 3.8 |
| Settling after arming, transistors (ns) | 48 | 114 |
| Settling after arming, model (ns) | 58 | 138 |
| Locked at one period after the wake, no cal_fail | 1 | 1 |
| Reference cycles simulated | 229 | 282 |
| CPU time of the run (minutes of one core) | 5.22 | 5.90 |

A positive phase error means that the far end is late. Hand runs of the same commit, two side by side, took 6.17 and 7.18 minutes of one core with the same figures.
