# Static error at ss and 400 MHz in band 0

## 1. Failure

The loop bench at ss and 400 MHz (design of commit cac2f49, T/100, hand run) forced band 0, whose lock point lies about 40 mV above the window bottom, and locked at one period with the logic's lock flag. Its error over the final window was -29.7 ps, and it was still moving 5 ps across that window; an exponential fit of the last 30 cycles gives a time constant of about 57 cycles and an end near -20 ps. The review asks for 15 ps or less at every corner and at 400, 500 and 600 MHz (R14). The other eight points gave -6.1 to -14.9 ps.

## 2. Cause

Two terms. The offset comes from the receivers: in lock the feedback receiver took 181 ps and the reference receiver 155 ps, because the spine's far end rose in 104 ps (20 to 80%) against 48 ps at the pad, and the receivers' delay grows with their input's edge; the detector saw its two inputs within 2 ps. At tt and 400 MHz the difference was 16 ps, at ff and 600 MHz 7 ps. The slow tail is the loop's own settling at a lock point where the line carries its least current and the pump's gain is low; the up and dn pulses (141.7 and 140.9 ps wide at vdd/2) do not show the pump's net charge there to a picosecond. The logic's own search would keep a higher band at 400 MHz; the bench forces band 0 to start far from lock.

## 3. Fix

Not made. One attempt, recorded: a driver and spine that bring the far-end edge near the pad's took the error at ss and 400 MHz to -16.6 ps over the final window, still settling towards about -13 ps, and at ss and 600 MHz to -0.9 ps, but made the ff loop runs too slow for their bound (doc/notes/spine_drv-taper.md). The run at ss and 400 MHz is also not long enough for band 0 near the window bottom; that slow settling is the other part of this failure. loop:spe_systematic stays in signoff/pending.
