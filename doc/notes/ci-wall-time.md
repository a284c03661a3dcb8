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

## 7. Where the CPU went

The clean-clone run of 1369 s on 8 cores (design of commit f979df2, the fastest of the four runs above) took 168 CPU-minutes, of which the five loop runs took 12.6 to 15.5 minutes of one core each, about 70 CPU-minutes. That run kept no table by bench, so the shares below come from hand runs of the design of commit 6c24103 (schematic, BENCH_JOBS=1) on the 8-core machine of this work, with other runs beside them at a load average of about 2 to 8. The loop at tt took 12.7 CPU-minutes here, against 12.6 to 15.5 in that CI run with every core busy. The estimate for one CI run multiplies each bench by the runs that signoff makes. Mismatch samples are taken to cost what the bench's own runs gave, and a corner that was not run is taken to cost what tt cost.

| Part | Runs | Hand runs (CPU minutes) | Estimate for a CI run (CPU minutes) |
|---|---|---|---|
| loop | 5 | 12.73 at tt, 500 MHz | 64 |
| checker | 31 | 10.97, 9.87 and 12.06 for the runs of tt, ss and ff | 33 |
| model, and the planted fault that reruns it | 6 | 3.74 at tt | 22 |
| pdcp | 60 | 6.60, 7.09 and 7.41 for the 20 samples of tt, ss and ff | 21 |
| agree | 3 | 5.92, 5.96 and 5.83 | 18 |
| range | 3 | 2.91 at tt | 9 |
| make test, the arming test with the other tests | 1 | 7.33 and 0.4 | 8 |
| pump_hold, pump_enable and the pump fault | 9 | 1.87 and 0.40 at tt | 8 |
| signoff's own work, about 2 s a run | about 140 | | 5 |
| All | | | 188 |

The loop, checker, pdcp and agreement benches held two thirds of it, and the cuts below were made there.


## 8. Loop bench without its band table

The forced runs of the loop bench choose their band on the committed model tables, with the rule that the open-loop table applied before. The band must cover the period inside the vctrl window, and among those the band whose delay at v_mid lies farthest from one period is forced. No open-loop table runs before a forced run. A committed table can stop inside the window, because the model bench keeps only points with clean edges, and band 2 at ff starts at 0.41 V for that reason. Such a table is carried to the window end along 1/D, the law that the bench interpolates with. The bands are the same as those of the transistor table at all five CI points (0, 2, 0, 0 and 2). The closed run still measures its own start error at arming.

The deck under dll_ctrl (loop.sp) runs with trtol 3 in place of the 1 that ngspice imposes on the whole circuit once XSPICE devices are in it. Every run of loop.sp and loop_direct.sp keeps only the vectors that its wrdata line writes. A 75-cycle loop.sp deck at tt and a 40-cycle loop_direct.sp deck gave byte-identical waveforms with and without the .save line (hand runs, schematic).

The arming test of make test tables band 1 only, the band that the table of all four bands picks at tt and 600 MHz, and settles for 80 cycles after arming instead of 180. Band 0 at 600 MHz has clean edges only from 0.40 V up, where it reaches 2.10 ns, short of the 2.17 ns start. The whole table and the full settling time run with `make rearm`.

### 8.1 Figures and CPU

The bench of commit 6c24103 and that of commit 59a8b0d were run side by side at tt and 500 MHz (hand run, `python3 -m benches.loop`, BENCH_JOBS=1, schematic, load average 3.8 to 8.0). The table below gives every judged figure and the CPU of both runs.

| Figure | 6c24103 | 59a8b0d |
|---|---|---|
| Locked, logic lock, cal_fail | 1, 1, 0 | 1, 1, 0 |
| Band forced, band on the pins | 0, 0 | 0, 0 |
| Start error at arming (ps) | -499.0 | -497.1 |
| Static phase error (ps) | -2.854 | -2.748 |
| Deterministic jitter, peak-to-peak (ps) | 1.541 | 1.128 |
| Analog supply power (mW) | 1.5512 | 1.5529 |
| ngspice CPU of the open-loop table (s) | 104.6 | none |
| ngspice CPU of the closed deck (s) | 658.3 | 512.6 |
| Bench CPU (minutes) | 12.73 | 8.55 |

The static error moved by 0.11 ps and the jitter fell by 0.41 ps. Both are integration error of trtol 3 in a noiseless run.

The other four CI points were run by hand on commit 59a8b0d, two at a time, at a load average of 0.1 to 3.8 (schematic). The table below compares them with the CI run of commit f979df2 (schematic).

| Figure | ss, 500 MHz | ff, 500 MHz | ss, 600 MHz | ff, 400 MHz |
|---|---|---|---|---|
| Locked, band on the pins | 1, 2 | 1, 0 | 1, 0 | 1, 2 |
| Static phase error, f979df2 and 59a8b0d (ps) | +4.5, +4.52 | -5.2, -3.88 | -0.8, -0.73 | -2.3, +0.52 |
| Deterministic jitter, f979df2 and 59a8b0d (ps) | 2.55, 2.69 | 1.80, 1.82 | 2.31, 2.22 | 1.55, 1.24 |
| Analog supply power, f979df2 and 59a8b0d (mW) | 1.49, 1.494 | 1.75, 1.750 | 1.71, 1.713 | 1.47, 1.478 |
| Start error, f979df2 and 59a8b0d (ps) | +390, +391.4 | -855, -852.3 | +236, +236.2 | -1074, -1072.2 |
| Bench CPU, 59a8b0d (minutes) | 7.36 | 9.76 | 7.11 | 7.44 |

The arming tests of both commits were run side by side (hand run, `pytest tests/test_arming.py`, schematic, load average 1.1 to 2.7). The table below compares them.

| Figure | 6c24103 | 59a8b0d |
|---|---|---|
| Bands tabled, band chosen, preset | 4, 1, 0.4352 V | 1, 1, 0.4352 V |
| Start error (ps) | 479.5 | 479.5 |
| First comparison, first correction | +1, +1 | +1, +1 |
| Locked, periods at the end | 1, 1 | 1, 1 |
| Cycles of the closed run | 234 | 134 |
| ngspice CPU of the table and the closed run (s) | 160.5, 278.7 | 43.0, 167.1 |
| Test CPU (minutes) | 7.33 | 3.51 |

The static error of the arming run is not one of its checks. It reads -3.32 ps against -8.99 ps, because the window lies 100 cycles earlier.

### 8.2 Tried and not taken

A settling allowance from the phase-domain model, and forced runs sized on dll_ctrl's own waits, were tried at tt and 500 MHz (hand run, schematic). With both, the bench took 6.67 CPU-minutes against 11.78 for commit 6c24103 run beside it. The static error read -3.95 ps and the jitter 3.48 ps, against -2.85 ps and 1.54 ps. The waveform of commit 6c24103, cut at the shorter lengths, gives -4.52 ps and 3.42 ps at 199 cycles (both cuts) and -3.16 ps and 1.73 ps at 219 cycles (the waits alone). The error therefore comes from the settling and not from trtol. On the committed tables the model is within 1 ps 87 cycles after arming. The transistor loop settles with a time constant of about 21 cycles against the model's 14 and reaches its final error only about 120 cycles after arming. Both cuts were left out, because the window would then hold part of the settling.

## 9. Checker bench: window edges searched

The checker bench searches each window edge on its error ladder instead of walking through every error. The ladder is 50 to 150 ps in steps of 10 ps and 170 to 290 ps in steps of 20 ps. The transient runs in ngspice's pipe mode and is paused in every searched cycle once the flag has settled. The flag is read, and the PWL sources are extended with the cycles that the search chooses next. The first frequency, now 600 MHz, halves the ladder. Each later frequency tests the edge found before and its neighbour, and steps away in strides of 1, 2, 4 and so on where the edge has moved.

Every flag error from 300 ps to half a period is still applied, so missed_flags sees the same errors. The walk follows lead_ok or lag_ok at once and takes the registered pass a cycle later. Each searched error follows a cycle that leaves the flags as the linear walk did (design note "chk: searched window edges in a paused transient"). One zero-error cycle starts the run and one follows each frequency, against four before each frequency. Every source corner must be a time point of the waveform, and every pass flag read from the waveform must equal the one the walk took, or the bench fails.

Before the cut, the nominal sample at tt was 152 reference cycles, 317 ns and 15064 time points, and most of its cycles below the flag threshold lay above the first failing error. It is now 56 cycles, 114.5 ns and 5543 time points, with 28 pauses.

Each corner was run with `signoff sim signoff/dll.toml checker --corner C -j 1` on the schematic. The bench before the cut (commit 6c24103) ran beside the bench after it (commit f2dbf8d), so that both saw the same load (load average 2.5 to 6.7). The table below gives the CPU minutes of the eleven runs of each corner.

| Corner | Before (min) | After (min) | After / before |
|---|---|---|---|
| tt | 10.97 | 4.22 | 0.38 |
| ss | 9.87 | 3.91 | 0.40 |
| ff | 12.06 | 4.55 | 0.38 |
| All | 32.90 | 12.68 | 0.39 |

The nominal sample at tt took 20.66 s of ngspice time against 50.96 s in the same runs. missed_flags is 0 in all 33 runs, and the nominal windows are unchanged at every corner and frequency. Of the 198 windows (33 runs, three frequencies, two signs), 28 moved by one ladder step and none by more, 19 wider and 9 narrower. The lag windows of samples 2 and 4 at ff read one step wider at all three frequencies. Their decks were rerun by hand with fixed errors, each after a zero error and after a lag 10 ps smaller. The flag of sample 4 changes between 99.5 and 100 ps in both cases, at 500 and 600 MHz. That of sample 2 passes at 108 ps, fails at 109 ps and passes again at 109.5 ps after a 99.5 ps lag. These edges lie within about a picosecond of a ladder error, where the walk's history and time steps decide either way. The table below gives the rows' figures where they moved.

| Row figure | Before | After |
|---|---|---|
| lag_window_ps, tt, sample 7 | 150 | 140 |
| checker_lag_margin, tt | 116.86 | 119.03 |
| lag_window_ps, ss, sample 9 | 190 | 210 |
| checker_lag_margin, ss | 143.73 | 141.01 |
| lag_window_ps, ff, samples 2 and 4 | 100, 90 | 110, 100 |
| lead_window_ps, ff, sample 10 | 70 | 80 |
| checker_lead_margin, ff | 54.34 | 56.86 |
| checker_lag_margin, ff | 83.03 | 88.51 |
| checker_lag_passes, ff, least of the samples | 90 | 100 |

Every other row figure is unchanged, the lead_window_typ stretch row at tt among them (110 ps), and every row that was met is met.

## 10. Offset bench: a shorter last step

A pdcp sample holds zero error for eight reference cycles while the detector, bias and replica settle, then steps the feedback through -30, 0 and +30 ps and judges every cycle of a step except its first. The +30 ps step is now held for three cycles instead of five and judged on its second and third. The run ends 0.1 ns after the last reading of vctrl, a quarter period before the next rise would come, instead of a period after a further rise. A sample is 43.6 ns of simulated time instead of 50 ns. The stimulus up to the last reading is unchanged, so the -30 and 0 ps steps give the same vctrl changes as before. The reading of vctrl, the fit and the time step are also unchanged, and the bench fails when the record holds other than the 21 scheduled reference rises.

Each corner was run with `signoff sim signoff/dll.toml pdcp --corner C -j 1` (schematic, 20 samples), with the bench before the cut (commit 6c24103) beside the bench after it (commit 2dd4a98), at a load average of 3.4 to 8.0. The table below gives the offsets and the bench CPU, summed over the samples.

| Corner | Mean before (ps) | Mean after (ps) | Sigma before (ps) | Sigma after (ps) | Largest change of a sample (ps) | Bench CPU before (min) | Bench CPU after (min) |
|---|---|---|---|---|---|---|---|
| tt | -8.37 | -8.33 | 10.92 | 10.79 | 0.70 | 6.60 | 5.97 |
| ss | -17.24 | -17.06 | 18.97 | 18.64 | 1.16 | 7.09 | 6.32 |
| ff | -2.33 | -2.37 | 7.16 | 7.10 | 0.25 | 7.41 | 6.70 |
| All | | | | | | 21.10 | 18.99 |

spe_mismatch stays met at tt and ff and missed at ss, and every sigma is slightly lower. Only samples with a pump pulse before or at the first reference edge moved by more than 0.2 ps (tt samples 10 and 20, ss samples 2, 3, 13, 14 and 16, ff sample 8), because their vctrl change still drifts through the +30 ps step. Every other sample moved by 0.12 ps at most. The cut saves a tenth of the bench, about 2.1 CPU-minutes a CI run.

A shorter schedule was tried and not taken. It held zero error from the start and judged it on the second compared cycle, held -30 and +30 ps for two cycles each and judged the second, and ran both clocks from the operating point, high, falling first. That sample is 15.1 ns. It needs a detector that is armed after the start. In this bench the detector's arm pin is tied to vdd, so its flops take their state from the operating point. In 1 to 7 of the 20 samples a flop starts set, and the pump moves vctrl by 20 to 50 mV before the first reset. The offset of such a sample then depends on which cycles are judged. Clocks that start high also change the operating point, and with it the samples that are hit. The table below compares that schedule (uncommitted, on commit 6c24103) with the bench before the cut at tt, run side by side at a load average of about 5.

| Figure | Before the cut | Shorter schedule |
|---|---|---|
| Samples with a pump pulse at the start | 1, 2, 10, 17, 20 | 7, 8, 9, 10, 11, 13, 15 |
| Mean (ps) | -8.37 | -6.24 |
| Sigma (ps) | 10.92 | 26.68 |
| Largest change of a sample (ps) | | 94.6 (sample 9) |
| Bench CPU (min) | 6.64 | 3.02 |

With the detector armed late (arm driven low through 200 ohm and raised with a 100 ps edge before the first falling reference edge), the shorter schedule holds far better. The table below compares the armed bench with its eight settling cycles against the armed shorter schedule. Both are uncommitted benches on commit 6c24103, run side by side at a load average of 1.2 to 4.0.

| Corner | Sigma, armed (ps) | Sigma, armed and shorter (ps) | Largest change of a sample (ps) | Bench CPU, armed (min) | Bench CPU, armed and shorter (min) |
|---|---|---|---|---|---|
| tt | 5.47 | 5.95 | 0.89 | 6.83 | 2.89 |
| ss | 8.30 | 8.72 | 0.72 | 6.38 | 2.46 |
| ff | 3.81 | 4.08 | 1.26 | 6.88 | 2.42 |

Arming late moves the hit samples by up to 48.7 ps and takes the sigma at ss from 18.97 to 8.30 ps, so it changes the measurement and is not a cut. It stands in signoff/pending as a fault of the bench, to be mended with the bench's other change, the feedback receiver driven through the spine (review item R20). On top of it, the shorter schedule saves about 60% of the bench but raises every sigma by 5 to 9%.

## 11. Agreement bench on one band

The agreement bench steps the reference from 500 to 520 MHz in one band, and only that band's open-loop curve enters the model's response. The bench measured the curves of all four bands, one deck a band, and chose the band on them. The band is now chosen on the committed model tables with the same rule: of the bands that hold both periods inside the vctrl window, the one whose lock point before the step is nearest v_mid. Only that band's curve is then measured again, in the model bench's open-loop deck and at its seven points, and the model of the step is built from it. The other three bands are taken from the committed tables and do not enter the response. The bench fails if the chosen band does not hold both periods on the curve that it measured.

The bench therefore no longer confirms on its own tables that the committed tables choose the right band, so the committed tables must be regenerated whenever the line changes. At commit ac67620 they equal the tables that the runs measured at tt, ss and ff, and the bands are 3, 0 and 3 as before. At ss, band 0 is chosen at 0.044 V from v_mid against 0.051 V for band 1.

The table below compares hand runs of commit 6c24103 and commit ac67620 made side by side at a load average of 4.8 to 5.8 (`python3 -m model.agree`, BENCH_JOBS=1, schematic). The chosen band's curve and the step waveform were byte-identical in each pair.

| Corner | Band | step_error_pct | Step cycles | Band decks (s of CPU) | CPU-minutes |
|---|---|---|---|---|---|
| tt | 3 | 7.4839 in both | 71 | 173.9 against 46.1 | 5.92 against 3.82 |
| ss | 0 | 9.98461 in both | 100 | 161.0 against 49.9 | 5.96 against 4.15 |
| ff | 3 | 11.782 in both | 44 | 181.3 against 42.4 | 5.83 against 3.39 |

The three corners took 11.35 CPU-minutes against 17.70 in these runs. The model bench, whose band tables now share their points and deck with the agreement bench, gave byte-identical tables at tt in hand runs of both commits side by side.

## 12. Result

.ci/run from a clean clone of commit 9dcc029, with an empty HOME on 8 cores on the machine of the hand runs above, ended SIGNOFF OPEN with exit 0 in 1341 s of wall time and 120.5 CPU-minutes, against 240. Every row met in the CI run of commit f979df2 is met, the same 30 of 37 spec items pass, the three planted faults are caught and 529 tests passed. The table below compares the shares of section 7, estimated from hand runs before the cuts, with the CPU of each bench in that run, as .ci/run printed it.

| Part | Before, estimate (CPU minutes) | CI run of commit 9dcc029 (CPU minutes) | Longest run (minutes) |
|---|---|---|---|
| loop, five runs | 64 | 39.3 | 8.5 |
| checker, 31 runs | 33 | 10.5 | 0.4 |
| model and its planted fault, six runs | 22 | 21.6 | 4.4 |
| pdcp, 60 runs | 21 | 18.5 | 0.4 |
| agree, three runs | 18 | 10.5 | 3.8 |
| range, three runs | 9 | 8.9 | 3.3 |
| pump_hold, pump_enable and the pump fault | 8 | 7.3 | 1.9 |
| make test and signoff's own work | 13 | 4.0 | |
| All | 188 | 120.5 | |

The loop runs took 7.3 to 8.5 CPU-minutes each, within the plan's 30-minute bound and its aim of 10, and no run was longer than 8.5 minutes of one core. The model bench and its planted fault now hold the second largest share, and the offset bench the third. The offset bench's shorter schedule waits on a detector armed after the start (section 10), which would also save about 11 CPU-minutes a run.
