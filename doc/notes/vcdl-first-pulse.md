# vcdl: first pulse after a long empty spell

## 1. Failure

The range bench's v_mid runs arm the line once from its operating point. At ss in band 3 with vctrl at v_mid and the reference at 600 MHz, the first edge takes 2.670 ns from the reference receiver to the feedback receiver, against 2.467 to 2.483 ns for the next three. One of ten mismatch samples at ss (seed 4) loses its first pulse in the line, and so does the nominal line at ss and -40 C. The line's output reaches only 0.64 V and 0.22 V on that pulse. These are hand runs of vmid_band in benches/range.py at commit 0a74523 (schematic), with stage nodes written from a copy of its deck.

## 2. Cause

The band capacitors hang on each stage output through an nmos switch whose gate is at vdd. Such a switch passes a high level quickly only to about a threshold below its gate, and beyond that it charges the capacitor slowly through subthreshold current. In band 3 at ss, the capacitor on the high output of stage 1 sits at 0.74 to 0.80 V while the line runs and for tens of nanoseconds after it stops, and at 1.05 V at the operating point. On the first falling edge of every output that was high, that extra charge must be removed first. The leading edge of the first pulse is therefore delayed at every other stage while its trailing edge is not, and the pulse narrows along the line. In seed 4 it narrows from 847 ps at the line input to 495 ps at stage 6, and a runt reaches the output. Re-armed after 24 empty periods, the first edge takes 2.569 ns, so the effect grows with the time the line has been empty.

## 3. Consequence and fix

With the delay between one and two periods, a lost first edge makes the detector pair E1 with its own copy. That first comparison reads late by the whole delay, which is the right way, and the pairing is right from the next edge. With a delay below one period, the detector would go on pairing every reference edge with its own copy and drive the line to its shortest delay, by the same reading of the detector (not simulated). The search's early test reads the same first edge.

Not mended yet. The band switch must pass the full swing, or the band capacitors must be held at the levels that they reach while the line runs. The row two_period_bound takes the slowest first edge, from the operating point, and a lost edge fails the range bench.
