# Static error at ss and 400 MHz in band 0

## 1. Failure

The loop bench at ss and 400 MHz (design of commit cac2f49, T/100, hand run) forced band 0, whose lock point lies about 40 mV above the window bottom, and locked at one period with the logic's lock flag. Its error over the final window was -29.7 ps, and it was still moving 5 ps across that window; an exponential fit of the last 30 cycles gives a time constant of about 57 cycles and an end near -20 ps. The review asks for 15 ps or less at every corner and at 400, 500 and 600 MHz (R14). The other eight points gave -6.1 to -14.9 ps.

## 2. Cause

Two terms. The offset comes from the receivers: in lock the feedback receiver took 181 ps and the reference receiver 155 ps, because the spine's far end rose in 104 ps (20 to 80%) against 48 ps at the pad, and the receivers' delay grows with their input's edge; the detector saw its two inputs within 2 ps. At tt and 400 MHz the difference was 16 ps, at ff and 600 MHz 7 ps. The slow tail is the loop's own settling at a lock point where the line carries its least current and the pump's gain is low; the up and dn pulses (141.7 and 140.9 ps wide at vdd/2) do not show the pump's net charge there to a picosecond. The logic's own search would keep a higher band at 400 MHz; the bench forces band 0 to start far from lock.

## 3. Fix

The far-end edge is brought near the pad's, so that both receivers see like edges: the spine driver's later stages are doubled (output 88/44 um) and the spine segments are 18 um wide, 10 ohm each (doc/notes/spine_drv-taper.md, attempt 2; attempt 1 was the same driver with 9 um segments). The receivers' skew in benches/spine.py falls from 24.3 to 7.7 ps at ss and from 14.3 to 1.9 ps at tt.

## 4. Result

Loop bench under dll_ctrl, hand runs of the design with the 18 um spine and the feedback buffer's load twin (doc/notes/ci-wall-time.md, section 5), T/100, schematic, nine runs side by side on eight cores: static error -2.4, -2.9 and -4.7 ps at tt and 400, 500 and 600 MHz; +4.5 and -0.8 ps at ss and 500 and 600 MHz; -2.3, -5.2 and +0.5 ps at ff and 400, 500 and 600 MHz; all locked at one period with the logic's lock. At ss and 400 MHz the run was 300 reference cycles long instead of 202, so that band 0 near the window bottom settles: -8.4 ps over the final window, moving 1.3 ps across it; over the window of the 202-cycle run it read -13.9 ps and was still settling. R14 is met at all nine points. The same nine runs on the design of commit 54e42a3, before the load twin, with the full twin detector and divider, gave the same errors within 0.3 ps (-8.3 ps at ss and 400 MHz). The active power at tt and 500 MHz is 1.55 mW, against 1.34 mW with the weaker driver. The range bench at ss gives 65 mV below the window top (58 mV before) and at ff 57 mV above the window bottom (56 mV before).
