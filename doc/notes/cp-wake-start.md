# Pump start after a wake

## 1. Failure

After a wake the pump's up current was still near zero when dll_ctrl armed. The pump wake deck (benches/pump_wake.sp) starts dll_vcdl and dll_cp from their standby operating point, raises line_en at 20 ns and cp_en three clk_div later, and compares each current at arming, six clk_div after line_en (40 ns at 600 MHz), with its settled value. Up or dn is held on, and vctrl is held at 0.35 V, v_mid and vdd - 0.35 V. With the mirror units of commit 90f5634 (pmos bottoms 40u/4u, nmos bottoms 6u/4u) the worst error was 99.7% at tt, 101.3% at ss and 100.1% at ff, against 10%. At tt and v_mid the up current was 0.14 uA at arming against 44.5 uA settled. The dn current was late too at the window bottom, by 22.2% at tt, 34.4% at ss and 9.0% at ff.

## 2. Cause

In standby the line's bias is off, so ibias carries no current, ibias drifts to vss and vbp to about vdd - 0.2 V. On wake the line's bias leg charges ibias, and vbp is then pulled down by the nmos feed. The long bottom devices put about 120 um² of gate on ibias and 584 um² on vbp, so vbp was still near its standby level when dll_ctrl armed. The pump enable deck does not see this, because its line stays enabled and only en moves. The mirrors were never parked for that case (see the note on the slow pump start), and that fix holds only while the line is enabled.

## 3. Fix

The mirror units were shortened, and the pmos diode is two units fed by two nmos units:

- pmos bottoms 8u/0.8u, at W/L 10 as before, so vdsat at the window top is unchanged,
- nmos bottoms 2.25u/1.5u, at the W/L of the earlier units,
- replica tails at half a unit (nmos 1.125u/1.5u, pmos 4u/0.8u),
- top devices unchanged, because they set the switch nodes and the charge that the reset pulse leaves on vctrl.

The gate area is now about 61 um² on vbp and 34 um² on ibias. The doubled diode feed pulls vbp down with twice the current while adding about a third to its gate, and both currents stay 2 x I(ibias). These sizes came from earlier work on another line, and they were measured on the schematic line of this design without change, since the worst wake error left 8.4 points of margin.

The extra nmos feed draws one more I(ibias) from the supply. The cp bench gives 0.121 mW at tt against 0.100 mW before, about 21 uW.

## 4. Result

The table below compares the pump before and after the change. The wake, enable and hold figures are from `signoff sim signoff/dll.toml BENCH --corner tt,ss,ff -j 1`, with `--at fref_mhz=600` for pump_wake. The runs after the change were made on the working copy of commit 916a57c with the wake deck added, and those before on a copy of commit 90f5634 with the same deck and bench added (schematic, hand runs). The mismatch is from `python3 -m benches.cp --corner tt ss ff` (ideal 20 uA bias, window 0.35 V to vdd - 0.35 V) on the same two copies. The hold deck was not run before the change.

| Figure | Before tt | Before ss | Before ff | After tt | After ss | After ff | Limit |
|---|---|---|---|---|---|---|---|
| Pump current error when dll_ctrl arms after a wake (%) | 99.68 | 101.27 | 100.07 | 1.09 | 1.60 | 0.34 | 10 |
| Standby current of one line with its pump (nA) | 9.33 | 94.9 | 1.93 | 2.64 | 37.9 | 0.68 | |
| Pump current error 20 ns after enable, line enabled (%) | 4.78 | 4.89 | 3.25 | 1.22 | 3.02 | 0.72 | 10 |
| vctrl drift, pump disabled, 100 cycles (mV) | | | | 0.0091 | 0.239 | 0.0041 | 2 |
| Up and dn mismatch over the window (%) | 3.58 | 5.69 | 4.76 | 3.01 | 5.20 | 4.28 | |

The standby current is the supply current of the wake deck before line_en, divided by its six legs. Each wake deck took 0.47 to 0.54 CPU-minutes, each enable deck 0.31 to 0.38 and each hold deck 1.85 to 2.05.

The detector-and-pump offset was run with `signoff sim signoff/dll.toml pdcp --corner C -j 1` (20 samples, schematic) on the same copies. The table below gives the sigma and mean of the 20 samples.

| Corner | Sigma before (ps) | Mean before (ps) | Sigma after (ps) | Mean after (ps) | Limit on sigma (ps) |
|---|---|---|---|---|---|
| tt | | | 7.34 | -6.74 | 16.7 |
| ss | 18.64 | -17.06 | 9.58 | -9.36 | 16.7 |
| ff | | | 5.63 | -0.06 | 16.7 |

Only ss was run before the change. The runs after took 5.30, 6.24 and 6.33 CPU-minutes at tt, ss and ff, and the run before at ss 6.15. The ss sigma falls by about half. The slow mirror gates left a start transient in vctrl that the fit partly read as offset (see the note on the detector-and-pump bench that starts with a flop set), and with the short units it has settled before the judged cycles. The bench still ties the detector's arm pin to vdd and drives the feedback receiver from a pad source, so the figure is not yet the one that the offset row asks for.

## 5. Model

The model's wake deck (benches/model_wake.sp) used to start the pump on a line that had been enabled from the start, so its pump start was under 2 ns at every corner. The pump's start now runs in benches/model_wake_pump.sp, with the line leaving standby at 20 ns and cp_en three clk_div later, as dll_ctrl orders them. Its start counts from line_en, and relock_s compares it with dll_ctrl's whole wait from line_en to arming. The start fails if either current still moves by more than 2% of its value over the last 20 ns of the record.

The table below gives the model bench, `signoff sim signoff/dll.toml model --corner tt,ss,ff -j 1` (schematic), before (copy of commit 90f5634) and after the change. The agreement figure is from `signoff sim signoff/dll.toml agree --corner tt,ss,ff -j 1`.

| Figure | Before tt | Before ss | Before ff | After tt | After ss | After ff | Limit |
|---|---|---|---|---|---|---|---|
| Pump start (ns) | 0.61 | 1.25 | 0.45 | 30.64 | 30.77 | 30.46 | |
| Relock (ns) | 188.66 | 158.70 | 183.62 | 191.16 | 157.04 | 186.12 | 300 |
| Cold lock (ns) | 682.5 | 645 | 677.5 | 685 | 645 | 680 | 2000 |
| Least loop bandwidth (MHz) | 5.230 | 1.708 | 7.069 | 5.156 | 1.737 | 7.307 | 1.5 or more |
| Greatest loop bandwidth (MHz) | 7.378 | 4.224 | 11.303 | 7.478 | 4.243 | 11.296 | 12 |
| Random jitter estimate (ps) | 3.709 | 2.717 | 3.336 | 3.712 | 2.721 | 3.335 | 3 |
| Step response against transistors (%) | 7.48 | 9.98 | 11.78 | 11.09 | 9.54 | 12.65 | 20 |
| Model bench (CPU-minutes) | 3.47 | 3.05 | 4.29 | 3.17 | 2.80 | 3.62 | |

Before the change the pump start was counted from the pump's own enable on an enabled line. After it, the start is the 30 ns from line_en to cp_en at the deck's 400 MHz plus under 1 ns, so it sits inside dll_ctrl's wait and the relock moves only with the pump's currents. The random jitter row stays missed at tt and ff, as before. The agreement at tt is 3.6 points further from the transistors than before, with the same band (3) and step (79 ps), and its settled error moved from -12.0 to -13.7 ps. It stays within its limit. The agreement runs took 3.78, 4.64 and 4.27 CPU-minutes before the change and 3.90, 4.12 and 2.85 after it, at tt, ss and ff.

With the pmos units of the planted fault below, the model's pump deck at tt gave an up current of 14.5 uA at 60 ns, 40.8 uA at the record's end and still rising by 7.5 uA over its last 20 ns, so the model bench fails there instead of reading a start.

The committed tables (model/params/*.json and tb/loop_tables.svh) were generated again, because the model's open-loop deck carries the pump as the bias sink and the pump table and pump start moved. The commands were `python3 -m model.bench --corner C --folder /tmp/runs/pump/tables/C --save model/params/C.json` for tt, ff and ss (3.41, 3.88 and 3.03 CPU-minutes) and `python3 -m model.tb_tables model/params/tt.json model/params/ff.json --out tb/loop_tables.svh`. The pump currents moved by up to 5% (up side, at the window ends), c_vctrl by -0.12% to -0.14%, and the band delays by up to 2.1% at ss. The loop bench's forced bands on the new tables are the same at its five points (0, 2, 0, 0 and 2), and the logic bench (`python3 -m benches.logic`) passed its 12 cases on the new tables.

## 6. Planted fault

The planted circuit fault used to add a park device on vbp, which the row pump_start caught. That patch no longer applies to this netlist. Rewritten for it, the same device gave 1.28%, 2.59% and 0.31% on the pump enable deck at tt, ss and ff (hand run of a patched copy, schematic), so pump_start no longer catches it, because the short units slew back within 20 ns. The fault now puts the four pmos bottom units of the diode and the up source back at 40u/4u (tests/faults/pump_mirror_long.patch). On a patched copy, `signoff sim signoff/dll.toml pump_wake --corner tt,ss,ff --at fref_mhz=600 -j 1` gave 100.87%, 100.54% and 100.32%, so the row pump_wake fails at every corner.
