# Detector-and-pump bench fed from a pad instead of the spine

## 1. Failure

The pdcp bench drove the feedback receiver from a 50 ohm source and a 50 fF pad, the same as the reference receiver. In the loop that receiver sits on the far end of the spine, whose edge at ss is about 1.26 times slower than the pad's, and the receivers' delay and offset both follow the input slope. The spe_mismatch figure therefore did not describe the loop's feedback path (design review, section "Review of the logic in the loop", R20). The same bench also tied the detector's arm pin to vdd, so its flops took their state from the operating point (note "Detector-and-pump bench starts with a flop set").

## 2. Cause

The bench was built before the spine driver and spine existed, and it kept the pad source and the tied arm pin after they were added to dll_core.

## 3. Fix

The feedback source drives dll_spine_drv through 50 ohm, which stands in for the line's output stage, with the 2 fF wire estimate of dll_core. The driver drives dll_spine, and the feedback receiver sits on the far end. Both clocks start high from the operating point and fall first. The arm pin is driven like a logic output, through 200 ohm with a 100 ps edge, low at the start and high from 0.25 ns, before the first falling edge at 0.5 ns. With arm low both detector flops are held in reset, so every sample starts with up and dn low. The arm flop takes the first falling edge and the release flop the next rise, so the detector compares from the second rise on, as it does after dll_ctrl arms it.

The bench still measures the offset from the pad to the far end, as the loop bench reads its static error. The feedback source leads the reference by the nominal delay from the driver's input to the far end less the pad's own delay (LEAD_PS), so that the zero step puts the far end on the pad. Mismatch in the driver and spine moves the far end off that point, so the error of every cycle is read from the waveforms, far end against pad at vdd/2, and the fit uses the errors read in the judged cycles. The bench fails when the zero step reads more than 20 ps from the pad, because the lead then no longer matches the driver and spine. It prints zero_step_ps beside offset_ps and gain_uv_per_ps.

The schedule judges one cycle at each error. Zero error is held for three rises, the release rise and two compared, and the second compared one is judged. Then -30 and +30 ps are held for two cycles each, and the second of each is judged.

The leads were measured on the nominal sample with the bench itself. A run at a trial lead reads the far end's error at the zero step, and the lead is the trial lead plus that error. The table below gives the hand runs (`python3 -m benches.pdcp --corner C --folder /tmp/runs/i19/pdcp/C_nominal`, hand run on the working copy of commit 3c7f263, schematic, 500 MHz).

| Corner | Trial lead (ps) | zero_step_ps | Lead kept (ps) | offset_ps | CPU (min) |
|---|---|---|---|---|---|
| tt | 183 | -0.32 | 183 | -9.87 | 0.119 |
| ss | 247 | -0.10 | 247 | -18.44 | 0.119 |
| ff | 141 | -0.14 | 141 | +0.61 | 0.129 |

Every error is under half a picosecond, so the trial leads were kept.

The driver and spine are placed after every other instance in the deck. The kit draws mismatch in netlist order, so the cells before them draw the same mismatch for a seed as in a deck without the spine. This was checked on the deck of tt sample 1 with vctrl held at 0.6 V and an operating point only: with the driver and spine removed and the feedback receiver back on a pad, every node of the receivers, detector, pump and filter agreed to within 1 uV, and only 16 floating band-capacitor nodes in the line differed, by up to 27 uV. With the driver and spine placed ahead of the receivers, 166 nodes moved, ibias by 4.2 mV.

## 4. Result

Every run below is `signoff sim signoff/dll.toml pdcp --corner C -j 4 --out /tmp/runs/i19/pdcp/commit_C` at commit 63179b8 with the row's 20 mismatch samples, schematic, 500 MHz and T/100. Earlier runs of the same deck with -j 2 on the working copy gave the same offsets in every sample. The row for the pad feedback is the bench of commit 3c7f263, run with -j 2 at ss beside the new bench's run with -j 2.

The table below gives the offset over the samples and the CPU of the 20 samples.

| Corner | Bench | Mean (ps) | Sigma (ps) | Least (ps) | Greatest (ps) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | far end, armed late | -8.62 | 7.10 | -22.39 | +4.95 | 3.25 |
| ss | far end, armed late | -17.19 | 10.09 | -37.73 | -0.37 | 2.86 |
| ff | far end, armed late | +2.46 | 5.33 | -7.31 | +14.19 | 2.86 |
| ss | pad, armed at the start | -9.36 | 9.43 | -27.74 | +5.61 | 5.23 |

At ss the two benches correlate at 0.993 seed for seed. The far end moves the mean by -7.8 ps, which matches the receivers' skew on the far end's slower edge that the spine bench reports at ss (7.7 ps, note "dll_spine_drv: first taper too slow"), and the difference has a sigma of only 1.35 ps. The sigma grows by 7%, less than the 10 to 15% that the review expected. Twenty samples give a sigma to within about 16%, so that growth is seen only seed for seed. The zero step read the far end within -5.1 to +4.4 ps of the pad in every sample, and the gain was 30 to 39, 22 to 29 and 37 to 48 uV of vctrl a cycle per ps at tt, ss and ff.

No sample moved vctrl before the first compared rise. The two compared cycles at zero error differ by at most 2.3 ps of equivalent error at tt and ss and 0.9 ps at ff, always in the same direction, and the second of them is judged.

spe_mismatch is met at every corner, with 10.09 ps at ss against at most 16.7 ps. With the loop's static error of 5.6 ps (CI run of commit ad0b335), spe_total_ps is 5.6 + 3 x 10.09 = 35.9 ps against at most 50. The offset's mean and three sigma at ss are 47.5 ps, against 37.6 ps from the pad bench in that CI run, which is still less than the 87.5 ps lead of the top test at ss and 600 MHz.

The bench takes 9.0 CPU-minutes for the three corners, against 17.7 to 20.5 in CI before. At ss, run side by side with -j 2 on the same machine, the old bench took 5.23 CPU-minutes and the new one 2.53.
