# Static error at ss and 400 MHz in band 0

## 1. Failure

The loop bench at ss and 400 MHz (design of commit cac2f49, T/100, hand run) forced band 0, whose lock point lies about 40 mV above the window bottom, and locked at one period with the logic's lock flag. Its error over the final window was -29.7 ps, and it was still moving 5 ps across that window; an exponential fit of the last 30 cycles gives a time constant of about 57 cycles and an end near -20 ps. The review asks for 15 ps or less at every corner and at 400, 500 and 600 MHz (R14). The other eight points gave -6.1 to -14.9 ps.

## 2. Cause, as far as read

In the last ten cycles the up and dn pulses were 141.5 and 141.1 ps wide on average, so the detector sees its two inputs, the outputs of the reference and feedback receivers, within a fraction of a picosecond of each other. The error between the pad and the far end of the spine therefore lies outside the detector: the feedback receiver is driven by the spine's far end, whose edge is slower than the pad's, and its delay differs from the reference receiver's by the difference in input slew. In band 0 at the window bottom the line carries its least current, and the edges that reach the spine driver are at their slowest. The slow tail is the loop's own settling at that lock point: vctrl still fell by 5 mV in the last 60 cycles, with up wider than dn by 0.4 ps on average. The logic's own search would keep a higher band at 400 MHz; the bench forces band 0 to start far from lock.

## 3. Fix

Not made yet. The candidates are a receiver whose delay depends less on its input slew, or a reference path that sees the same slew as the far end, and a loop gain that holds at the window bottom at ss. loop:spe_systematic stays in signoff/pending with these figures.
