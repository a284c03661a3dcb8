# Detector-and-pump bench starts with a flop set

## 1. Failure

A shorter offset sample (zero error judged on the second compared cycle, two cycles at each step, clocks running from the operating point) took the sigma at tt from 10.92 to 26.68 ps, and sample 9 moved from -12.78 to -107.34 ps (`signoff sim signoff/dll.toml pdcp --corner tt -j 1`, schematic, hand run beside the bench of commit 6c24103).

## 2. Cause

The bench ties the detector's arm pin to vdd, so its flops take their state from the operating point. In 1 to 7 of the 20 samples of a corner a flop starts set, and the pump moves vctrl by 20 to 50 mV before the first reset. The offset of such a sample then depends on which cycles are judged, and starting the clocks high changes which samples are hit (tt samples 1, 2, 10, 17 and 20 with the bench as it is, 7, 8, 9, 10, 11, 13 and 15 with clocks starting high). In the loop dll_ctrl arms the detector only after the line is empty, so no such pulse occurs there.

## 3. Fix

In copies of the bench the detector was armed late, with arm driven low through 200 ohm and raised with a 100 ps edge before the first falling reference edge. The sigma then read 5.47, 8.30 and 3.81 ps at tt, ss and ff, against 10.92, 18.97 and 7.16 ps, and the samples hit before moved by up to 48.7 ps. The arming was taken into the bench together with the feedback through the spine driver and spine, with the shorter sample, and no sample of the three corners moves vctrl before the first compared rise there (note "Detector-and-pump bench fed from a pad instead of the spine").
