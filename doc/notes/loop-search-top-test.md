# Band search: the top test at ss and 600 MHz

## 1. Failure

With nothing written to the register port, dll_ctrl could not calibrate the loop at ss and 600 MHz (design review, review of the logic in the loop, R23, on a copy of the loop deck, schematic). Band 0 read late at v_mid, so the test was repeated at the top precharge. dll_lf then took vctrl to its 0.7 vdd tap, 0.776 V against a window top of 0.79 V, and the far end arrived only 10 to 20 ps early. The early flag never rose, dll_ctrl set cal_fail at 205 ns and the loop never locked, although the same point locks with band 0 forced.

## 2. Cause

A search test is one first comparison of the detector, and it cannot resolve a lead smaller than the detector-and-pump offset with three sigma of its mismatch. At ss that is 9.4 + 3 x 9.6 = 38.2 ps (pdcp bench, 20 mismatch samples, CI run of commit 95fe881, schematic). The lead at the 0.7 vdd tap was well inside it.

## 3. Fix

The top precharge of dll_lf is its 0.9 vdd tap (node t9). Band 0 is faster there, so the top test reads early with margin, and acquisition starts from t9 and walks vctrl down on the pump's dn sink. A reference above band 0 even at t9 still reads late and sets cal_fail. The model tests and acquires from 0.9 vdd, and its band tables carry a point there.

## 4. Result

The loop bench was given a search mode in which cfg_we never rises, so dll_ctrl resets, searches, precharges, arms and locks by itself. It is the default at every reference but 500 MHz, so lock_fast_end and lock_slow_end run in it. Each run is sized from the model's tests on the committed tables, its settling time to 1 ps with a margin of 1.2 (at most 250 ns) and the final window of 30 cycles.

The runs below were made with `BENCH_JOBS=1 python3 -m benches.loop --corner C --fref-mhz F --folder DIR` on the working copy of commit a8b8af1, whose benches, model tables and logic-bench tables it matches (schematic, dll_ctrl cosimulated, T/100, vddd = vdd, three runs side by side). The ss run at 700 MHz was given 200 cycles, because the model does not lock there.

| Figure | ss, 600 MHz | ff, 400 MHz | ss, 700 MHz |
|---|---|---|---|
| Tests made by the search (model) | 2 (2) | 4 (4) | 2 (2) |
| Band 0 at v_mid, far-end error at the first comparison (ps) | +241.3 | -1349.5 | +467.2 |
| Top test at t9, vctrl (V) | 0.991 | not made | 0.991 |
| Top test, far-end error (ps) | -87.5, early | not made | +149.2, late |
| Band on the band pins at the last arming (model) | 0 (0) | 3 (3) | 0 (none) |
| cal_fail | 0 | 0 | 1, at 171.3 ns |
| Reset release to the logic's lock (ns) | 269.6 | 663.6 | no lock |
| Cold lock of the model on the committed tables (ns) | 396.7 | 680.0 | no lock |
| Static phase error over the final window (ps) | -8.9 | +4.9 | |
| Deterministic jitter, peak to peak (ps) | 0.99 | 0.51 | |
| Locked at one period with the logic's lock | 1 | 1 | 0 |
| Reference cycles | 332 | 336 | 200 |
| Run time, one core (minutes) | 8.7 | 11.7 | 5.2 |

The same two points run by `signoff sim signoff/dll.toml loop --corner C --at fref_mhz=F -j 1` on the working copy of commit a8b8af1, with the corner's own vddd, gave the same figures, and lock_fast_end and lock_slow_end were met (9.6 and 13.0 minutes of one core, two runs side by side).

The .ci/run from a clean clone of commit ad0b335 gave the same figures for both points, in 10.5 and 14.5 minutes of one core with every core busy.

The top test's lead of 87.5 ps is more than twice the 38.2 ps needed at ss. At ss and 700 MHz the far end is still 149.2 ps late at t9, so dll_ctrl sets cal_fail after its two tests, as the model does.

At ss and 600 MHz the logic set lock 26.7 ns after the acquisition armed, with the far end still 63 ps early, because that lies inside the checker's lead window at ss. The model reports a later lock for two reasons. Its tables put band 0 at t9 123 ps early, against 87.5 ps on transistors, and it waits for the error to fall under 60 ps, the narrowest window allowed. The loop settles at vctrl 0.776 V, 14 mV below the window top, with a static error of -8.9 ps. Band 0 forced from v_mid, which starts from the late side, gave -8.8 ps (CI run of commit 95fe881), so the error does not depend on the side the acquisition starts from.
