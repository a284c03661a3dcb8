# Receiver mismatch sets the detector offset

## 1. Failure

The pdcp bench at ss with 20 mismatch samples gave offsets from -139 to +54 ps, one sigma 51.6 ps against 16.7 ps (signoff sim of bench pdcp, ss, schematic). At zero input error the pump's net charge per cycle reached 2.7 mV of vctrl.

## 2. Cause

In the worst sample the reference receiver delayed its rising edge by 95.8 ps and the feedback receiver by 152.4 ps, with both inputs aligned to within a femtosecond. The detector added only 10 ps between its up and dn paths. The receiver's rising output comes from n1 falling through a pull-down starved by vbn, and vbn comes from a quarter-size replica of minimum-length devices, so a few tens of mV of threshold mismatch between the replica and the input stage moves the starving current, and the delay, by tens of percent.

## 3. Attempts

Each attempt was run in a copy of the project with `signoff sim signoff/dll.toml pdcp --corner ss` (20 mismatch samples, schematic, pdcp at T/100) Attempts 1 to 3 were not taken into the design. Attempt 4 was, with the line centred again for its forward delay, after the range, model, pdcp and arming runs and the loop at ss and ff ran on both in a copy.

1. The starving device xn2 and its replica xnr2 at four times the width and length (12.8/0.52 um and 3.2/0.52 um), sixteen times the area at the same W/L: sigma 19.4 ps, offsets -58.8 to +9.2 ps.
2. As attempt 1, with the replica's input pair at half instead of a quarter of the input stage (xpr1 1 um, xnr1 0.8 um, xnr2 6.4/0.52 um): sigma 21.0 ps, offsets -58.5 to +8.8 ps.

3. As attempt 1, with the input pair and the replica's pair at twice their width and length (xp1 4/0.26 um, xn1 3.2/0.26 um, xpr1 1/0.26 um, xnr1 0.8/0.26 um): sigma 16.25 ps at ss, 10.0 ps at tt and 7.7 ps at ff. The larger input pair loads n1, whose fall is starved, and the forward path at ss grew by about 75 ps: band 0 then reached 600 MHz only 2 mV below the window top (range bench, ss, copy with the quieter line of doc/notes/model-rj-bias-noise.md), and the line's range cannot give that back within the bandwidth limit at ff.
4. As attempt 1, with the input pair left at its size and the replica's pair at four times its width and length (xpr1 2/0.52 um, xnr1 1.6/0.52 um): sigma 19.0 ps at ss, 10.9 ps at tt and 7.2 ps at ff, offsets -61.2 to +11.7 ps at ss. On the quieter line of the random-jitter attempts the same receiver gave 16.4 ps at ss. The forward path at ss grew by about 20 ps, which the line's degeneration resistor, 28 um instead of 30 um, gives back (doc/notes/vcdl-range-slow-corner.md).
5. As attempt 4, with the input pair at four times its length and its width kept, so that n1 carries no more drain capacitance (xp1 2/0.52 um, xn1 1.6/0.52 um, the replica's pair 2/2.08 um and 1.6/2.08 um): sigma 17.5 ps at ss, but the weaker pull-up and the slower input stage took band 0 at ss to 517 MHz at the window top (range bench, ss, copy). Not taken in.

## 4. Analysis

The starving device's threshold was the main term, and sixteen times its area took the sigma at ss from 51.7 to 19.4 ps. What is left comes mostly from the input pair. The starved pull-down carries little current, and xp1 is still partly on while the input rises, so its threshold sets how much of that current discharges n1; the replica's larger pair alone moved nothing at ss on this line. A larger input pair at minimum width would match better without loading n1, but it changes the trip point of both receivers and the duty cycle, and it needs the loop and checker benches run on it.

## 5. State

Attempt 4 is taken into dll_rx: the starving device and its replica are 12.8/0.52 um and 3.2/0.52 um, and the replica's pair 2/0.52 um and 1.6/0.52 um. The replica's longer devices trip at a slightly different point from the minimum-length input pair; that shift is the same in both receivers and moves their delay, not the offset. spe_mismatch stays pending with 19.0 ps at ss after five recorded attempts, and the goal spe_total_ps with it.
