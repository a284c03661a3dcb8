# Model's lock test on the checker's windows

## 1. Failure

The model counted a pass only while the phase error stayed under 60 ps, the narrowest checker window that the specification allows, and set lock a fixed 16 reference cycles after the first such cycle. The checker on transistors is wider at every corner. It passed the loop with the far end 81 ps late after a wake at ss and 63 ps early in the cold start at ss and 600 MHz. The model's relock at ss was therefore 19.7% slower than the wake run on transistors, against the 20% bound of wake_model_gap, and its cold lock at ss and 600 MHz was 47% slower than the search-mode loop run (design review, review of the modes on transistors, R27). Any change to the line could move the met row past its bound.

## 2. Fix

The model bench measures the checker's lead and lag windows at its own corner with the checker bench's walk (benches/checker.py), on the nominal sample, at 400, 500 and 600 MHz. The model tables (model/params) carry the windows, and every user of the tables takes them from there: the model's figures, the wake bench's relock and schedule, the loop bench's cold lock beside its search runs, the agreement bench and the logic bench's tables (tb/loop_tables.svh, written by model/tb_tables.py). A table without windows is an error.

A comparison passes when the error e, far end against the reference, lies in -lead <= e <= lag. The window is interpolated linearly in frequency and held at the table's ends. Each window is the largest ladder error that passes, so it lies up to one ladder step (10 ps below 150 ps, 20 ps above) inside the true edge.

Lock follows dll_ctrl. Counting from the clk_div edge that raises arm, the detector ignores the next reference edge, so comparison i is made on reference edge i + 2. clk_div edge m falls on reference edge 4m and samples pass, the registered result of comparison 4m - 3, together with lead_ok and lag_ok of comparison 4m - 2. Both comparisons must pass, because lag_ok settles close to the clk_div edge on transistors. The sample then passes two synchroniser flops, and lock is registered on clk_div edge m + 2 when samples m - 1 and m both pass. The table below gives the count for a loop that passes from the first comparison.

| Step | clk_div edge | Reference cycles after arming |
|---|---|---|
| First sample, comparisons 1 and 2 | 1 | 4 |
| Second sample, comparisons 5 and 6 | 2 | 8 |
| Lock registered | 4 | 16 |

A comparison that fails between two samples is not seen. dll_ctrl gives up on the clk_div edge where its count reaches the timeout less one, so the model allows (TIMEOUT - 1) x 4 reference cycles for lock.

## 3. Windows

The model bench measured the windows below (`make tables`, which runs `python3 -m model.bench --corner C --save model/params/C.json` for tt, ff and ss and then model/tb_tables.py, working copy of commit f08fe0e, schematic). The windows did not move with frequency at any corner. The other tables came out identical to the committed ones, so tb/loop_tables.svh changed only by the window tables, which the logic bench's loop model (tb/loop_model.sv) now reads in place of its fixed windows of 70 and 110 ps.

| Window (ps) | tt | ss | ff |
|---|---|---|---|
| Lead, 400, 500 and 600 MHz | 110 | 150 | 80 |
| Lag, 400, 500 and 600 MHz | 140 | 190 | 100 |

## 4. Result

The table below compares the model with the transistor runs before and after the fix. The wake figures are from the wake bench at 500 MHz, before in the clean-clone CI run of commit 2688642 and after in `signoff sim signoff/dll.toml wake --corner C -j 1` at commit aeaef74 (schematic, T/50). The cold-lock figures on transistors are the search-mode loop runs of the clean-clone CI run of commit 2688642 (bench loop), which the fix does not touch, so they were not run again. The model's cold lock beside them is model_tables_cold_lock_ns of the loop bench (loop.model_cold_lock), computed on the new tables.

| Figure | Before | After |
|---|---|---|
| Relock at tt, transistors against model (ns) | 111.2 against 110.2 | 111.2 against 110.2 |
| relock_gap_abs_pct at tt (%) | 0.9 | 0.9 |
| Relock at ss, transistors against model (ns) | 111.4 against 138.7 | 111.4 against 112.7 |
| relock_gap_abs_pct at ss (%) | 19.7 | 1.2 |
| Cold lock at ss and 600 MHz, transistors against model (ns) | 269.6 against 396.7 | 269.6 against 273.3 |
| Cold lock at ff and 400 MHz, transistors against model (ns) | 663.6 against 680.0 | 663.6 against 680.0 |

The wake runs on transistors gave the same relock as before, although standby now rises 13 cycles earlier at ss, because the model's lock sets the bench's schedule. At ss lock rose with the far end 82.2 ps late, inside the 190 ps lag window, and the model, which starts 104.4 ps late on its tables, now also locks 16 cycles after arming. At tt both start inside the windows, so nothing moved there.

At ss and 600 MHz the model starts 122.5 ps early after the top test, inside the 150 ps lead window, and locks 16 cycles after arming, as the transistors do. Before, it needed 74 cycles to come under 60 ps. At ff and 400 MHz the model's error comes inside the 80 ps lead window on comparison 18, two cycles before it came under 60 ps, and the clk_div sampling takes those two cycles back, so lock stays 36 cycles after arming.

The model bench's rows moved as given in the table below, before in the clean-clone CI run of commit 2688642 and after in `signoff sim signoff/dll.toml model --corner C` at tt and ss and in the ff run of section 3. Bandwidth, random jitter and model_lock did not change.

| Row | Limit | tt before, after | ss before, after | ff before, after |
|---|---|---|---|---|
| relock (ns) | 300 | 191.2, 176.2 | 157.0, 138.7 | 186.1, 186.1 |
| cold_lock (ns) | 2000, stretch | 685, 670 | 645, 630 | 680, 680 |

The worst relock and cold lock are at 400 MHz in band 3 at every corner. The logic bench passes its 13 cases on the new tables as before. Its lock times moved: ss at 600 MHz (top_inside_offset) locks 285.6 ns after reset against 405.8 ns with its former fixed windows of 70 and 110 ps, and the wake from 400 to 600 MHz relocks in 126.6 ns against 133.6 ns.

## 5. CPU

The checker's walk adds 19.3, 16.8 and 19.5 s of one core to the model bench at tt, ss and ff (ngspice CPU of the runs in section 3), and the same again to the planted fault on the model bench. The model bench took 10.54 and 9.61 CPU-minutes in all at tt and ss in `signoff sim signoff/dll.toml model --corner C` on the code of commit aeaef74, where its rows gave the figures of section 4 (schematic).
