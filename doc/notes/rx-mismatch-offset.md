# Receiver mismatch sets the detector offset

## 1. Failure

The pdcp bench at ss with 20 mismatch samples gave offsets from -139 to +54 ps, one sigma 51.6 ps against 16.7 ps (signoff sim of bench pdcp, ss, schematic). At zero input error the pump's net charge per cycle reached 2.7 mV of vctrl.

## 2. Cause

In the worst sample the reference receiver delayed its rising edge by 95.8 ps and the feedback receiver by 152.4 ps, with both inputs aligned to within a femtosecond. The detector added only 10 ps between its up and dn paths. The receiver's rising output comes from n1 falling through a pull-down starved by vbn, and vbn comes from a quarter-size replica of minimum-length devices, so a few tens of mV of threshold mismatch between the replica and the input stage moves the starving current, and the delay, by tens of percent.

## 3. Attempts

Each attempt was run in a copy of the project with `signoff sim signoff/dll.toml pdcp --corner ss` (20 mismatch samples, schematic, pdcp at T/100) Attempts 1 to 3 were not taken into the design; attempt 4 was, with the line of the random-jitter fix (doc/notes/model-rj-bias-noise.md), after the range, model, pdcp and loop benches ran on both.

1. The starving device xn2 and its replica xnr2 at four times the width and length (12.8/0.52 um and 3.2/0.52 um), sixteen times the area at the same W/L: sigma 19.4 ps, offsets -58.8 to +9.2 ps.
2. As attempt 1, with the replica's input pair at half instead of a quarter of the input stage (xpr1 1 um, xnr1 0.8 um, xnr2 6.4/0.52 um): sigma 21.0 ps, offsets -58.5 to +8.8 ps.

3. As attempt 1, with the input pair and the replica's pair at twice their width and length (xp1 4/0.26 um, xn1 3.2/0.26 um, xpr1 1/0.26 um, xnr1 0.8/0.26 um): sigma 16.25 ps at ss, 10.0 ps at tt and 7.7 ps at ff. The larger input pair loads n1, whose fall is starved, and the forward path at ss grew by about 75 ps: band 0 then reached 600 MHz only 2 mV below the window top (range bench, ss, with the line of the random-jitter attempt).
4. As attempt 1, with the input pair left at its size and the replica's pair at four times its width and length (xpr1 2/0.52 um, xnr1 1.6/0.52 um): sigma 16.4 ps at ss, offsets -55.7 to +9.6 ps. The replica sets vbn for the starving device, so its trip-point mismatch moves the starving current of one receiver against the other; the input pair's own trip point moves the edge by under 1 ps for 10 mV at the pad's slew. The forward path at ss grew by about 20 ps only, and band 0 reaches 600 MHz 62 mV below the window top.

## 4. Fix

Attempt 4 is taken into dll_rx. The starving device and its replica are 12.8/0.52 um and 3.2/0.52 um, and the replica's input pair 2/0.52 um and 1.6/0.52 um. The replica's longer devices trip at a slightly different point from the minimum-length input pair; that shift is the same in both receivers and moves their delay, not the offset. spe_mismatch is met at ss with 0.3 ps to spare; the goal spe_total_ps (the loop's error plus three sigma, at most 50 ps) is not, and stays pending.
