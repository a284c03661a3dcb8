# CI's budget held by a count of simulation work

## 1. Work count

CI's budget is a count of simulation work, which does not move with the machine. The work of one ngspice run is its Newton iterations over every analysis times its circuit equations, as ngspice prints them at the end of the run. The counts of a deck are the same on every machine, while its CPU time is not. The kick, pilot and .noise decks of the model bench at tt printed 211250, 21926 and 47597 iterations in both the CI run of commit 2688642 and a hand run of the same design (`signoff sim` of the model bench at tt, working copy of commit f08fe0e, schematic), and took 388.5, 46.8 and 61.0 CPU-seconds in the first against 314.2, 34.1 and 58.0 in the second.

The transient iterations alone would give a zero to .noise runs and to runs with operating points only. The total also counts the operating points, which adds about 1.5% to a transient run (kick deck: 211250 against 207966). A .noise run is counted by the operating points that it solves, and its frequency points are not counted. In the CI run of commit 2688642 the .noise deck of the model bench gave 0.94 M of work a CPU-second, against 0.71 and 0.78 for the pilot and kick transients of the same bench, so the points left out weigh little. Counts are given in M (10^6 iterations times equations).

Every kind of ngspice run that CI makes prints its counts and keeps them in its own log. The table below gives where.

| Run | Log | Counts printed by |
|---|---|---|
| Deck of a command bench, through spicekit.run | NAME.log beside NAME.sp and .spiceinit in the run's folder | `rusage all` as the last line of the control block, or `.options acct` in a deck run from its analysis cards |
| Paused and resumed transient (checker), through spicekit.Session | NAME.log, the transcript | `rusage all` before `quit` |
| Plain deck that signoff runs itself (pump_enable, pump_wake, pump_hold) | build/signoff/dll/spec/BENCH/CORNER/run.log, whose run.log.cmd runs ngspice | `.options acct` in the deck |
| ngspice runs of make test | under build/test, pytest's basetemp | as spicekit |

The counts are cumulative for the circuit, so the last block of a log covers the run, a transient paused and resumed included. spicekit refuses a deck that would lose or miss part of its counts: `reset`, `source`, `remcirc` or `quit` in the control block, more than one control block, or analysis cards beside analyses in the control block. Batch mode runs the cards again after the control block when the deck holds .meas lines (an RC deck with a `.tran` card, a `.meas` line and `run` in its control block ran its transient twice), and counts printed in the control block would miss the second run. The pfd bench's two decks had a `.tran` card and `run`, without .meas lines, and ran once (transfer deck at tt by hand, 126 CPU-seconds). They now run the same transient from the control block. spicekit also refuses a second run into the same log in one process, because the earlier run's count would be lost. A session refuses the same commands once its deck is loaded.

CI counts a make test run only under pytest's basetemp (build/test). Tests of a stand-in ngspice, of a run killed on purpose, of a session that runs no analysis and of garbled logs write their folders outside it (fixture uncounted_path), because none of them is simulation work.

## 2. Gate

.ci/run gives benches/ci_count.py the folder of each configuration it ran and make test's folder. The script sums the work of every ngspice log by bench, adds the allowances of section 4, and prints the work, its share of the limit by bench, the CPU-minutes by bench and the total share. CI fails when any ngspice log lacks its counts or holds a garbled or zero count, when a bench run has neither an ngspice log nor an allowance of its bench, when a configuration has no allowance for signoff's own work, when make test left no ngspice log, or when the total is over the limit. CPU time is printed for information and gates nothing.

## 3. Rate and limit

Each bench was run at tt with `signoff sim signoff/dll.toml BENCH --corner tt -j 1` and BENCH_JOBS=1, two at a time, on the working copy of commit f08fe0e with the count lines (schematic, load average 9 to 14 on 8 cores, beside a CI run and other work). The loop bench at tt runs three points (500, 400 and 600 MHz). The CPU of a command bench is its cpu_minutes, bench and waited children, and that of a plain deck its analysis time, as the CPU table of CI reads them. The same runs at tt in the CI run of commit 2688642 have the same counts, because the design and decks are unchanged, and their CPU is in that run's folders. The table below gives both rates for each bench.

| Bench | Runs at tt | Work (M) | CPU, hand run (s) | Rate, hand run (M/CPU-s) | CPU of the same runs in CI (s) | Rate in CI (M/CPU-s) |
|---|---|---|---|---|---|---|
| loop | 3 | 1080.7 | 1253.6 | 0.862 | 461.3 (500 MHz only) | 0.701 |
| model | 1 | 560.2 | 610.2 | 0.918 | 750.0 | 0.747 |
| wake | 1 | 259.5 | 299.4 | 0.867 | 348.5 | 0.745 |
| checker | 11 | 186.5 | 220.4 | 0.846 | 278.5 | 0.670 |
| agree | 1 | 170.7 | 190.8 | 0.895 | 250.9 | 0.680 |
| range | 1 | 153.2 | 169.9 | 0.902 | 214.1 | 0.716 |
| pdcp | 20 | 120.5 | 148.7 | 0.810 | 181.9 | 0.662 |
| pump_hold | 1 | 92.7 | 101.0 | 0.917 | 141.7 | 0.654 |
| standby_analog | 1 | 53.1 | 69.7 | 0.763 | 77.0 | 0.690 |
| pump_wake | 1 | 22.5 | 26.3 | 0.856 | 35.3 | 0.637 |
| pump_enable | 1 | 18.3 | 21.3 | 0.860 | 28.0 | 0.653 |
| All | 42 | 2718.0 | 3111.3 | 0.874 | | |

The per-bench rates span 0.637 to 0.747 in the CI run and 0.763 to 0.918 in the hand runs, a ratio of 1.17 and 1.20 from the slowest bench to the fastest, so one rate serves every bench. The CI run took 1.24 times the CPU of the hand runs for the same work, weighted by each bench's CPU in CI (1.11 to 1.40 by bench). The limit takes the CI run's own rate, 0.71 M a CPU-second, weighted by the CPU of each bench in that run. That is the rate at which CI itself ran on this machine, and a limit at the hand runs' rate would let a CI that runs as that one did reach 1.24 times its hard limit.

The limit is the work that fits CI's hard limit of 120 minutes on 2 cores at that rate, with make test beside the sign-off runs: 0.71 M x 2 x 120 x 60 = 10224 M. The aim is 60% of it (6134 M), so that a machine 1.4 times slower still fits.

The loop and wake benches run dll_ctrl in Icarus inside ngspice by d_cosim, whose CPU the count does not see. The closed loop at tt ran at 0.862 M a CPU-second against 0.90 to 0.92 for the model bench's four open-loop decks, which hold the receivers, line and spine without the logic (hand runs), so the cosimulation costs about 5% more CPU per count. It lies inside the spread, and the loop takes the common rate with no factor of its own.

## 4. Allowances

Steps that write no ngspice log are given as the work of their CPU time at 0.71 M a CPU-second, in benches/ci_budget.toml. The table below gives each.

| Step | Applies to | Measured | Allowance (M) |
|---|---|---|---|
| Icarus in the logic bench | each run of bench logic (the spec run and the planted logic fault) | `signoff sim signoff/dll.toml logic -j 1`: 1.25 CPU-seconds with signoff's start | 1 |
| signoff's own work, with model loading of the plain decks | configuration dll, once | CI run of commit 2688642: 188.2 CPU-minutes in all less 183.6 for the benches leaves 276 CPU-seconds, of which make test about 224 (its hand run below times 1.24), so about 50 CPU-seconds. The hand runs of section 3 spent 0.34 CPU-seconds a run outside their benches, 43 CPU-seconds for the 125 runs of CI | 40 |
| Python, Icarus and stand-in runs of make test | make test, once | `make test` with BENCH_JOBS=1 (hand run, working copy of commit f08fe0e with the count lines, 820 tests): 180.4 CPU-seconds in all, 167.4 of them in its 17 counted ngspice runs (154.6 M) | 10 |

A later step without an ngspice log (the OpenROAD flow, the DRC, LVS and extraction of a drawn block) fails CI until it has its own row, measured the same way.

## 5. Share of the whole CI

The CI run of commit 2688642 printed the CPU of each bench over all its runs. Each bench's work in that run is its CPU there times its rate in CI from section 3 (the planted faults take the rate of the bench they run). The table below gives the estimate.

| Part | CPU in CI (min) | Work (M) | Share of the limit |
|---|---|---|---|
| loop, five runs | 46.9 | 1972 | 19.3% |
| model, three runs | 36.3 | 1627 | 15.9% |
| planted fault on the model bench, three runs | 31.4 | 1407 | 13.8% |
| wake, two runs | 12.5 | 559 | 5.5% |
| agree, three runs | 12.5 | 510 | 5.0% |
| checker, 31 runs | 12.3 | 494 | 4.8% |
| range, three runs | 10.2 | 438 | 4.3% |
| pdcp, 60 runs | 8.8 | 350 | 3.4% |
| pump_hold, three runs | 6.9 | 271 | 2.7% |
| pump_wake and its planted fault, six runs | 3.1 | 119 | 1.2% |
| pump_enable, three runs | 1.4 | 55 | 0.5% |
| standby_analog, one run | 1.3 | 54 | 0.5% |
| make test, counted runs and allowance | | 165 | 1.6% |
| signoff's own work and the logic bench, allowances | | 42 | 0.4% |
| All | | 8062 | 78.9% |

CI today is under its limit and over the aim of 60%. On a 2-core machine as slow as this one was in that CI run, it would keep both cores busy for about 95 of CI's 120 minutes. The aim needs about 1930 M cut (19% of the limit). The model bench and its planted fault take 29.7% together, and the fault reruns the whole model bench at every corner to move the one row bw_high.

## 6. Parts to come

Each later part states its count when it lands. The table below gives rough estimates from the figures above.

| Part | Work in CI | Basis |
|---|---|---|
| Drawn line, extracted, in every bench that holds dll_vcdl | little change in the count, about 5 to 15% more CPU on those benches (400 to 1200 M at today's rate) | capacitance-only extraction adds capacitors between existing nets, not equations, so the count stays while the matrix holds more entries. The rate must be measured again when the line is swapped in |
| The drawn line's own configuration (DRC, LVS, extraction and its rows) | an allowance "signoff dll_vcdl", roughly 40 to 130 M, and the counts of its benches | one to three CPU-minutes for a block of one cell, to be measured |
| OpenROAD flow of dll_ctrl | an allowance for its bench, about 130 to 210 M | the stock example gcd took 3.3 CPU-minutes here, and dll_ctrl maps to 373 generic cells with 62 flip-flops (`yosys synth -flatten` by hand) |
| Standby bench with gate-level dll_ctrl in ngspice, tt | about 2000 M (1700 to 2300 M) | the wake run at tt counts 259.5 M on 2584 equations, with the 569 transistors of dll_core at about 4.5 equations each. The gate-level logic adds roughly 4500 transistors (62 flip-flops and 311 gates), 14000 to 20000 equations, with at least as many iterations |
| Crossing runs | none | make targets outside CI |

Together these would bring CI to about 100 to 115% of the limit, so CI must be cut before the standby bench with gate-level logic lands.
