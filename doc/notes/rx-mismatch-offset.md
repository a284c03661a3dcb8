# Receiver mismatch sets the detector offset

## 1. Failure

The pdcp bench at ss with 20 mismatch samples gave offsets from -139 to +54 ps, one sigma 51.6 ps against 16.7 ps (signoff sim of bench pdcp, ss, schematic). At zero input error the pump's net charge per cycle reached 2.7 mV of vctrl.

## 2. Cause

In the worst sample the reference receiver delayed its rising edge by 95.8 ps and the feedback receiver by 152.4 ps, with both inputs aligned to within a femtosecond. The detector added only 10 ps between its up and dn paths. The receiver's rising output comes from n1 falling through a pull-down starved by vbn, and vbn comes from a quarter-size replica of minimum-length devices, so a few tens of mV of threshold mismatch between the replica and the input stage moves the starving current, and the delay, by tens of percent.

## 3. Attempts

Each attempt was run in a copy of the project with `signoff sim signoff/dll.toml pdcp --corner ss` (20 mismatch samples, schematic, pdcp at T/100) and not taken into the design yet, because the loop, range and checker benches must run on the new receiver first.

1. The starving device xn2 and its replica xnr2 at four times the width and length (12.8/0.52 um and 3.2/0.52 um), sixteen times the area at the same W/L: sigma 19.4 ps, offsets -58.8 to +9.2 ps.
2. As attempt 1, with the replica's input pair at half instead of a quarter of the input stage (xpr1 1 um, xnr1 0.8 um, xnr2 6.4/0.52 um): sigma 21.0 ps, offsets -58.5 to +8.8 ps.

The starving device's threshold was the main term, and sixteen times its area cut the sigma from 51.7 to about 20 ps. A larger replica gave nothing more, so the rest lies in the minimum-length input devices xp1 and xn1, in the detector, or in the mean offset of about -25 ps that every sample carries. The next attempt is to take the receiver's rising edge off the starved path altogether, so that vbn sets only the trip point. spe_mismatch stays pending until then.
