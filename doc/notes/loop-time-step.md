# Time step of the closed-loop run

The closed loop at tt took 28 minutes with a maximum step of T/200 over 250 cycles, about 5.7 s of one core a cycle. A run at T/50, meant to halve that, gave 14 ps of static phase error and 16 ps of peak-to-peak jitter where the T/200 run gave 3.3 ps and 0.47 ps. Those figures were integration error, not circuit behaviour, because trapezoidal steps of 40 ps are coarse against the 60 ps edges whose crossings are measured.

A coarse step while the loop settles and a fine one in the judged window was also tried, with a PWL source whose corners force the step. ngspice shortens its step to a tenth of the corner spacing after every breakpoint, so the window ran at about 950 points a cycle and nothing was saved.

The loop bench therefore runs at T/200 throughout, and the run length follows the frequency (300 ns of settling after arming, then a 30-cycle window) rather than a fixed 250 cycles.
