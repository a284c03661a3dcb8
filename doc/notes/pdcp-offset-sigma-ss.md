# Offset sigma at ss from twenty samples on an ideal supply

## 1. Failure

The total static error at ss, the loop's worst static error plus three sigma of the detector-and-pump offset, rested on the row spe_mismatch, whose sigma comes from twenty mismatch samples. Twenty samples leave about 16% of standard error in a sigma. A held-vctrl measurement of the offset in a deck like dll_core, with the supply through 1 ohm and 1 nH, gave 12.45 ps over 96 samples at ss and 500 MHz, and 16.1 + 3 x 12.45 = 53.3 ps against the goal of 50. The documented total was 46.4 ps, from 10.10 ps over twenty samples.

## 2. What the bench reads

All runs below are at ss and 500 MHz on the schematic, with the bench's 80 ps reference edges from 50 ohm into 50 fF and fixed seeds 1 upwards.

| Run | Samples | Mean (ps) | Sigma (ps) |
|---|---|---|---|
| `signoff sim signoff/dll.toml pdcp --corner ss --samples 96`, commit 8277b29 (ideal supply) | 96 | -12.40 | 9.39 |
| the same, first 60 samples | 60 | -13.03 | 9.60 |
| the same, first 20 samples | 20 | -10.73 | 10.10 |

More samples do not raise the bench's sigma: 96 samples give 9.39 ps, within one standard error (0.68 ps) of the twenty-sample figure. On a copy of the bench with vctrl held at vdd/2 by an ideal source, and the offset read from the pump's net charge per cycle, eight samples gave the same offsets as the bench within 0.2 ps. A copy with two more error steps (0, -10, +10, -30 and +30 ps, sixty samples) put each sample's zero of net charge, read from the five points, within 0.53 ps rms of the bench's fit through 0, -30 and +30 ps, and the sigma 1% lower (58 samples; in two the zero lay below -30 ps). A fit through 0 and ±10 ps alone extrapolates to offsets near -15 ps and reads 7.7% more. None of these copies gave 12.45 ps.

## 3. Cause

The bench fed its cells from an ideal source, while the loop bench feeds dll_core through 1 ohm and 1 nH. The spine driver's and detector's current bounces vdd while the receivers trip. With that supply and dll_decap in the bench, the far end at the zero step of the nominal sample moved 4.4 to 5.8 ps later at the three corners, and the feedback lead was measured again. On the same sixty seeds at ss every sample's offset then grows by a factor of about 1.03 (correlation 1.000), and the sigma from 9.60 to 9.91 ps.

A copy of the bench built from dll_core itself, with only the driver's input cut from the line and driven as in the bench, adds the running line, the checker, the divider, the buffer load and the wire estimates on the same supply (band 0, vctrl starting at v_mid). Over the same sixty seeds it gives 10.38 ps, 4.6% more than the bench, with a mean of -14.66 ps and a correlation of 0.998 sample for sample. It costs 8.5 M of work a run against 5.8 M, which the CI budget does not hold for 100 runs, so the bench keeps the supply and decoupling without the other cells.

## 4. Fix

- benches/pdcp.sp feeds vdd through 1 ohm and 1 nH onto dll_decap, placed after the spine so the other cells draw the same mismatch for a seed as before. The feedback leads are 188, 253 and 145 ps at tt, ss and ff (zero steps of the nominal sample within -0.6 to +0.9 ps, hand runs of `python3 -m benches.pdcp`).
- The row spe_mismatch_ss in signoff/dll.toml reads the sigma at ss over sixty samples, and the goal spe_total_ss_ps holds spe_loop plus three times it to 50 ps. The locked row spe_mismatch keeps its twenty samples at every corner.

## 5. Result

`signoff sim signoff/dll.toml pdcp` on the working copy of commit 8277b29 with the supply, schematic, 500 MHz:

| Corner | Samples | Mean (ps) | Sigma (ps) | Least to greatest (ps) |
|---|---|---|---|---|
| tt | 20 | -5.29 | 7.34 | -19.8 to +8.9 |
| ss | 60 | -14.43 | 9.91 | -33.4 to +5.6 |
| ss, first 20 | 20 | -12.09 | 10.55 | |
| ff | 20 | +2.94 | 5.50 | -7.2 to +14.4 |

With the loop's worst static error of 16.1 ps (band 1 at ss and 500 MHz, signoff sim of the loop bench at commit d252e90), the total at ss is 16.1 + 3 x 9.91 = 45.8 ps over sixty samples and 16.1 + 3 x 10.55 = 47.7 ps with the twenty-sample row (goal spe_total_ps). The dll_core copy's sigma gives 47.2 ps. The 12.45 ps of section 1 was not reproduced by any deck here; its deck was not at hand to compare.

The circuit is unchanged, because every figure here is within the goal.
