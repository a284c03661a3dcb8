# Time step of the closed-loop run

The closed loop at tt took 28 minutes with a maximum step of T/200 over 250 cycles, about 5.7 s of one core a cycle. A run at T/50, meant to halve that, gave 14 ps of static phase error and 16 ps of peak-to-peak jitter where the T/200 run gave 3.3 ps and 0.47 ps. Those figures were integration error, not circuit behaviour, because trapezoidal steps of 40 ps are coarse against the 60 ps edges whose crossings are measured.

A coarse step while the loop settles and a fine one in the judged window was also tried, with a PWL source whose corners force the step. ngspice shortens its step to a tenth of the corner spacing after every breakpoint, so the window ran at about 950 points a cycle and nothing was saved.

A third run at T/100 from the same band and preset gave 2.96 ps of static phase error and 1.12 ps of jitter against 3.26 ps and 0.47 ps at T/200, in 13.5 minutes for the closed part. That is close, but the jitter figure is then more than half integration error.

The loop bench therefore runs at T/200 throughout, and the run length follows the frequency (250 ns of settling after arming, about six loop time constants, then a 30-cycle window) rather than a fixed 250 cycles. One loop run then takes 16 to 22 minutes of one core at tt, ss, ff and ff at 400 MHz (CI run, five runs and the test command side by side on eight cores), against the aim of 10 minutes at ss, which stays listed as unmet. The run at ss and 600 MHz did not finish within an hour. The guard on one closed-loop run is now 30 minutes, so such a run fails rather than holding CI up.

## Run under dll_ctrl

With dll_ctrl in the loop, each run adds 64 reference cycles of reset, register writes, bias wait, precharge and pump wait before arming. At T/200 that would have put every corner past 30 minutes with the cores busy, so the closed loop now runs at T/100 throughout. Against T/200 the jitter then reads about 0.7 ps high, which is on the safe side of its 10 ps limit, and the static phase error moves by about 0.3 ps. The five corner runs took 24.8 to 30.4 minutes of one core with eight runs side by side (hand runs, schematic), so ff at 500 MHz is still just over 30 minutes. The open-loop table of the lock run now has five points inside the window instead of seven, which the band choice needs and which saves about a fifth of its time. The arming run judges no jitter and runs at T/50. Every run is bounded by its cycle count and step, and its wall-clock guard, 80 minutes, only catches a hang.
