# CI over its 45 minutes

## 1. Failure

.ci/run from a clean clone took 3047 s and then 3442 s on 8 cores, against 45 minutes (2700 s). In the second run the spec check took 2523 s and the faults 917 s.

## 2. Cause

The run folders of that CI run give each bench's start and end. The benches of the spec check took 17428 s of one core in all: the five loop runs 6747 s, the thirty checker samples and the typical checker run 4685 s, the three agreement runs 2906 s, the sixty pdcp samples 1550 s, the model bench 963 s and the range bench 588 s. With the arming test of make test beside them (about 13 minutes of one core), eight cores could not finish that in under 38 minutes.

The faults ran after the spec check. signoff runs each planted fault with two jobs, so the model fault ran the model bench at tt and ss side by side and then at ff, about 7 minutes each, while six cores stood idle: 15 minutes at the end of every run.

A checker sample at tt took 113 s of analysis for 24334 time points and 93387 Newton iterations (ngspice rusage), and 98 s with the maximum step raised from 33 ps to 100 ps. Its time goes with its reference cycles, because the steps cluster at the edges, not with the step limit.

## 3. Fix

- The open-loop table runs one deck a band, four ngspice processes side by side, in the loop, range, model and agree benches. A band's first point then starts from the operating point, not from the end of the band before, and band 2 at 0.30 V, which settled too slowly in the single deck at tt, is now in the model's table.
- The model bench runs its band table beside the pump, wake and noise decks. The wake deck ends at 140 ns with the pump enabled at 80 ns, against 200 ns and 100 ns; the line bias, the slowest start, settles by 55 ns at ss.
- The checker walks its feedback later through a whole period, lags up to half a period and then leads down from it, so no walk back to zero is needed, and the coarse step above the 300 ps flag threshold is 200 ps. Errors start at 50 ps; a window under 50 ps reads as zero, which fails its 60 ps row either way. A sample is 152 reference cycles instead of 222. At tt the nominal sample gave the same windows in all three frequencies, in 79 s of one core against 139 s.
- The agreement run lasts until the model's response to the step is within 1% of its end, plus the ten cycles of the settled error, between 40 and 100 cycles after the step, instead of 100 cycles at every corner. The model gives 72 cycles at tt, 100 at ss and 45 at ff.

## 4. Result

.ci/run from a clean clone of commit cac2f49, with an empty HOME on 8 cores, took 2116 s: 1975 s for the spec check and 139 s for the faults, with make test (397 tests, the arming run among them, 761 s) beside them. The five loop runs took 22.5 to 29.1 minutes of one core each and are now the longest path; the checker's thirty samples 59 to 77 s each, the model bench under 3 minutes a corner and the agreement run 8 to 11 minutes a corner.

The next run, from a clean clone of commit cdd4c45 with the same design and benches, took 2448 s (2281 s for the spec check, 164 s for the faults) with the same figures; the loop runs took 15 to 21% longer and the range bench 5.2 minutes against 3.3, and the loop runs took 26.8 to 33.5 minutes of one core, so three of them were over their 30-minute bound. The loop runs hold the longest path, and their bound has too little margin.

## 5. Over 45 minutes again, and the feedback buffer's load

.ci/run from a clean clone of commit 54e42a3 (the stronger spine driver) took 2734 s, 34 s over 45 minutes: 2529 s for the spec check and 203 s for the faults, with the same make test beside them (1018 s). The loop runs took 29.7 to 35.6 minutes of one core. The pump hold deck, the last bench that the spec check starts, ran its three corners after the loop runs ended, 4.5 minutes each.

The feedback buffer's equal load was a whole second detector and a second divider, 226 of the loop deck's 870 or so transistors, switching every cycle. The first 40 cycles of the tt loop deck took 216 s with them and 147 s without them (same deck, side by side, idle machine). The receivers' outputs, which the detector compares, do not move with the buffer's load (rx bench at tt: -0.00004 ps a fF), so only the buffer's own delay needs the equal load. dll_buf_load now gives the feedback buffer the gates that the reference buffer drives (line gate, arm-flop clock, divider clock), each with a like load behind it, in 14 transistors; benches/buf_load.py puts both sides on one input, and the buffer delays differ by -0.06 to -0.11 ps on the rising edge and 0.36 to 0.52 ps on the falling edge at tt, ss and ff, with the receivers' outputs equal to 0.0001 ps (schematic).

The pump hold deck's maximum step is T/50 (40 ps) instead of 20 ps: at tt and ss it gave the same drift to 0.001 mV (0.0129 and 0.238 mV at 20 ps, 0.0125 and 0.239 mV at 50 ps, deck by hand) in 200 s instead of 290 s of one core.

.ci/run from a clean clone of commit f979df2, with both changes, took 1765 s: 1630 s for the spec check and 132 s for the faults, with make test (405 tests, 625 s) beside them. The loop runs took 18.2 to 21.4 minutes of one core, against 29.7 to 35.6 in the run of 54e42a3, and their figures moved by under 0.3 ps of static error.

## 6. CPU time counted

Wall time on the CI machines follows whatever else runs on them: the design of commit f979df2 took 1369 s, 1765 s, 2980 s and 4499 s in four clean-clone runs on 8 cores. CI therefore counts CPU time. .ci/run prints the user and system time of all its children in CPU-minutes beside its wall time, and fails when the total is not under 240 CPU-minutes (30 minutes of eight cores). Every command bench reports its own CPU minutes (`cpu_minutes`, user and system time of the bench and of the ngspice runs it waited for). Under signoff the figure is written to cpu_minutes.txt in the run folder and not printed, because a figure that differs from run to run would make every sample and every corner print unlike the others, and signoff would no longer see mismatch that does not act or a corner that a bench does not read. .ci/run gathers these files, and the analysis time of every plain deck, into a table by bench (benches/cpu_table.py). Every ngspice log written by the benches ends with the CPU time of that run alone.

Sign-off runs on every core with one ngspice run a bench at a time (BENCH_JOBS=1), so a bench's side-by-side decks run one after another on the core that signoff gave it. Run by hand, a bench starts a second deck beside the first only when the kernel counts a free core.

The make targets (`make loop`, `make model`, `make range`, `make pump`, `make logic`, `make blocks` and `make tables`) show each transient's progress on stderr, and signoff's runs never do. ngspice 45 in batch mode writes the simulated time to its output as `Reference value : t`, about four times a second of CPU time, but never the stop time, so with BENCH_PROGRESS=1 the deck gets an echo of the stop time before each transient of its control block, and a .tran card's stop time is worked out from the deck's parameters. A line is shown at each further 5% of the stop time, but no more than once in 20 s, so a closed loop run shows about 20 lines.
