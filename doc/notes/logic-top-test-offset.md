# Band search top test inside the detector offset

## 1. Failure

At ss and 600 MHz band 0 is late at v_mid, so dll_ctrl tests band 0 again with vctrl precharged to the window top. With the top precharge at the 0.7 vdd tap (0.798 V at ss), the logic bench case top_inside_offset set cal_fail 208.0 ns after reset and never locked. Band 0 leads the period there by only 59.7 ps (1.607 ns against 1.667 ns), and the behavioural loop reads a far end that leads by less than the detector offset of 74 ps as late (python3 -m benches.logic on a copy of commit 4aa7ab6 with the planted 0.7 vdd top, model tables of ss from a schematic run, 0.010 CPU-minutes). The transistor loop failed in the same way at 205 ns (design review, review of the logic in the loop, R23).

## 2. Cause

The top test took its decision on one first comparison, with a lead smaller than the offset of the detector and pump plus three sigma of its mismatch at ss. The pdcp bench now gives a mean of -9.36 ps and a sigma of 9.58 ps at ss (CI run of commit 95fe881, schematic), which is 38.1 ps in all. Before its feedback receiver was driven through the spine it gave -17.2 ps and 19.0 ps, which is 74.2 ps. The case uses the larger figure, 74 ps.

## 3. Fix

dll_lf precharges the top test to its 0.9 vdd tap (node t9), and acquisition starts from there. The behavioural loop of the logic bench does the same (TOP_LEVEL, taken as exactly 0.9 vdd) and reads early at the first comparison only when the far end leads by more than the offset that a case sets. The offset is 0 in every other case. dll_ctrl is unchanged.

Case top_inside_offset first checks on the ss tables that band 0 is late at v_mid, early by less than 74 ps at 0.7 vdd and early by more than 74 ps at 0.9 vdd. It then expects a top test, band 0 kept, the last search test read early, cal_fail low and lock at one period. The fault stays planted in a test, which applies the 0.7 vdd top to a copy of the sources and expects exactly this case to fail.

## 4. Result

The figures of the case are given in the table below. Both runs are python3 -m benches.logic on the model tables committed at 4aa7ab6, at that commit (0.011 CPU-minutes) and on a copy with the planted 0.7 vdd top (0.010 CPU-minutes).

| Figure | Top at 0.9 vdd | Top at 0.7 vdd, planted |
|---|---|---|
| vctrl of the top test (V) | 1.026 | 0.798 |
| Band 0 lead at the top test (ps) | 122.5 | 59.7 |
| Offset of the case (ps) | 74.0 | 74.0 |
| Band at the end | 0 | 0 |
| cal_fail | low | set 208.0 ns after reset |
| Lock after reset (ns) | 405.8 | none |

The bench passes its 13 cases with no failure and no unknown output, and the cases above band 0 at 1 GHz and below band 3 at 250 MHz still set cal_fail. The lock time is that of the behavioural loop.

Note that the tables give band 0 a larger lead at 0.7 vdd than the transistor loop showed at its 0.776 V top, 10 to 20 ps (R23). Against the present pdcp figure of 38.1 ps alone, the 59.7 ps lead of the tables would read early, so the case shows the fault only with the older, larger offset.
