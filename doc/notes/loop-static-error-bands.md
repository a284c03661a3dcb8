# Static error at ss in the bands that lock inside the window

## 1. Failure

The loop bench read the static error in one band a corner, the band that dll_ctrl is forced into at 500 MHz or keeps after its search at the range ends. At ss that band locks at the window top (band 2 at 500 MHz settles at 0.790 V), where the error is small, and spe_loop read 5.6 ps. Other bands cover the same reference and lock further down the window. Band 1 at ss and 500 MHz settles at 0.653 V with the far end 21.8 ps early, and the total with three sigma of the detector-and-pump offset (3 x 10.09 ps) is 52.1 ps against the goal of 50.

## 2. Cause

The detector-and-pump offset moves with vctrl at ss. With vctrl held by an ideal source and the detector, pump and receivers driven as in the pdcp bench (hand runs of a copy of benches/pdcp.sp, nominal sample, schematic, 500 MHz), the far end sits as follows where the pump's net charge per cycle is zero.

| vctrl (V) | 0.35 | 0.45 | 0.57 | 0.65 | 0.72 | 0.78 |
|---|---|---|---|---|---|---|
| Far end against the pad (ps) | -9.9 | -10.1 | -17.8 | -20.0 | -15.2 | -4.8 |
| Receivers' outputs (ps) | -1.7 | -2.0 | -9.5 | -11.7 | -6.9 | +3.3 |

The far end lies a further 7.7 ps early at every point because the 80 ps pad edge is faster than the far end's edge. The pdcp bench reads the offset only at v_mid. Its sigma there is the one that enters the goal, but its mean (-17.2 ps at ss) was not carried into the total.

The pump's up and dn charges per pulse follow the gate waveforms of the main-side steering switches (upb and dn) more than their static currents. The detector's outputs rise and fall in 60 to 90 ps at ss, and dn reaches only about 1.0 V in a pulse of 130 ps. With pn near vctrl the nmos switch has little gate drive in the middle and top of the window, so part of the sink's charge comes from pn instead of vctrl, while the pmos switch gains drive as vctrl rises. Played back into the pump alone, the detector's recorded gate waveforms give the same net charge within 0.03 fC a cycle. Above 0.6 V the up source and its enable gate also run short of headroom, and the static up current falls below the dn current (47.3 against 52.5 uA at 0.78 V), which brings the offset back near zero at the top.

## 3. Bench

The loop bench now runs, after its own run, every other band that covers the reference at the corner. A band covers the reference where its delay on the committed tables spans the period inside the vctrl window. Each band runs on benches/loop_direct.sp with the loop bench's reference source and supply, from its lock point on the tables, with the pump enabled and the detector armed on an empty line as dll_ctrl arms it. The run lasts five of the model's loop time constants at that point, at least 60 cycles, because the pump's pull on the line's bias settles over about 100 cycles (doc/notes/range-margins-at-frequency.md), and then the window of 30 cycles. spe_ps is the largest static error of the bench's own run and of these band runs. The row spe_bands_settled requires every band run to lock at one period and settle as the loop run does, and the rows spe_fast_end and spe_slow_end hold the static error at ss and 600 MHz and at ff and 400 MHz, with goals on their totals.

The hand runs below are `python3 -m benches.loop --corner C --fref-mhz F` on the working copy of commit 1d8285c with the band runs, at least 40 settling cycles, schematic, T/100.

| Corner, reference | Bench's own run: band, vctrl (V), error (ps) | Other bands: band, vctrl (V), error (ps) |
|---|---|---|
| tt, 500 MHz | 0, 0.439, -1.9 | 1, 0.497, -4.5; 2, 0.561, -8.6; 3, 0.629, -12.9 |
| ss, 500 MHz | 2, 0.790, -5.6 | 0, 0.551, -18.0; 1, 0.653, -21.8 |
| ff, 500 MHz | 0, 0.368, -2.9 | 1, 0.412, +1.3; 2, 0.456, +1.0; 3, 0.502, +1.0 |
| ff, 400 MHz | 3, 0.416, +4.9 | 2, 0.380, +9.8 |

The band runs added 1026 M of work (iterations times equations) to the four runs, against 1502 M for the bench's own runs. At ff band 2 was still moving 1.5 ps across the window after 40 settling cycles, so the least settling time is 60 cycles.

## 4. Attempts

The attempts were read on the same held-vctrl copy of the pdcp bench at ss, nominal sample, schematic, on copies of the cells of commit 297bd67 with the change. The table gives the far end against the pad where the net charge per cycle is zero, at vctrl 0.35, 0.45, 0.57, 0.65, 0.72 and 0.78 V (the first point of attempt 2 was not run).

| Attempt | Change | Far end (ps) |
|---|---|---|
| 0 | design of commit 297bd67 | -9.9, -10.1, -17.8, -20.0, -15.2, -4.8 |
| 1 | always-on transmission gates in the replica paths, twins of the enable gates | +23.1, +8.2, -9.6, -14.9, -15.4, -9.0 |
| 2 | attempt 1, with the detector's output stages and reset drivers doubled | -, +19.3, +8.9, +7.6, +11.4, +22.1 |
| 3 | replica buffer four times wider | -1.6, -7.9, -17.9, -20.9, -16.4, -5.8 |
| 4 | output stages and reset drivers doubled | -18.4, -4.3, -3.8, -1.1, +8.8, +24.5 |
| 5 | half-size switches on the opposite phase at the vctrl side of each pair | -13.2, -18.8, -20.2, -17.5, -12.0, -1.9 |
| 6 | output stages and reset drivers 1.5 times | -16.9, -5.7, -8.1, -7.4, +0.6, +14.5 |
| 7 | every device of both output stages doubled | -41.5, -20.3, -7.7, +2.2, +19.9, +44.0 |
| 8 | dn output's pull-up pair 8u | -42.7, -10.3, -0.9, +2.9, +11.6, +25.3 |
| 9 | dn output's pull-up pair 6u, enable gates three times wider | -13.5, -3.0, -7.0, -7.8, -3.2, +7.6 |
| 10 | dn output's pull-up pair 5u, enable gates three times wider | -5.0, -3.6, -11.9, -13.9, -9.8, +0.3 |

Attempt 1 moves the charge of the switch nodes to the replica side and makes the window bottom far worse at tt and ff (+50.1 and +71.5 ps at 0.35 V). A stronger dn edge takes away the hump in the middle of the window and adds a slope, because the nmos switch has its largest overdrive at the window bottom and loses most channel charge there (attempts 4, 6, 7 and 8). Attempt 6 on the loop (schematic) read -8.1 ps in band 0 at ss and 500 MHz, but its offset reached -19.3 ps at 0.35 V at tt and +22.9 ps at 0.91 V at ff, and its pulses grew to 157 ps. Attempt 9 read -18.0 ps at 0.35 V at tt. Three further changes did no better at ss: the enable gates doubled alone, the replica side's reset edges made earlier, and attempt 4 with wider up switches, enable gates and pmos source units.

## 5. Fix

Attempt 10 is in the design. The dn output of the detector has a 5u pull-up pair (4u before), so dn comes close to vdd within its pulse, and the four enable gates of the pump are three times wider (12u pmos, 6u nmos), which cuts the drop that moves the switch nodes between the replica and vctrl phases. Over the windows of tt (0.35 to 0.85 V) and ff (0.35 to 0.91 V) the held-vctrl offset stays within -6.3 to +10.3 ps. The offset sigma at ss over 20 samples is 10.10 ps against 10.09 before, and its mean at v_mid moves from -17.2 to -10.7 ps. At ss dn's pulse grows from 132 to 146 ps and up's from 146 to 150 ps.

## 6. Result

The runs below are `signoff sim signoff/dll.toml loop` at commit d252e90 (schematic, T/100), with the band runs settling at least 60 cycles. The run at ff and 400 MHz was not finished by hand.

| Corner, reference | Bench's own run: band, vctrl (V), error (ps) | Other bands: band, vctrl (V), error (ps) |
|---|---|---|
| tt, 500 MHz | 0, 0.438, +3.8 | 1, 0.496, +1.3; 2, 0.560, -4.7; 3, 0.627, -7.2 |
| ss, 500 MHz | 2, 0.785, -1.4 | 0, 0.549, -12.6; 1, 0.650, -16.1 |
| ff, 500 MHz | 0, 0.368, -2.2 | 1, 0.412, +2.1; 2, 0.456, +3.7; 3, 0.501, +4.7 |
| ss, 600 MHz | 0, 0.770, -5.0 | none covers |

The worst error is 16.1 ps in band 1 at ss and 500 MHz, and the total with three sigma of offset is 16.1 + 3 x 10.10 = 46.4 ps against 50 (21.8 + 3 x 10.09 = 52.1 ps before). At ss the run of its own locked with the logic's lock, with 1.50 ps of deterministic jitter and 1.53 mW of analog power. The pump rows hold at every corner in `signoff sim` at the same commit: start error 1.4, 2.2 and 4.3% and error at the arming after a wake 1.1, 2.8 and 3.2% at tt, ss and ff against 10%, and vctrl drift with the pump disabled 0.012, 0.38 and 0.009 mV against 2 mV. The offset sigma over 20 samples is 7.23, 10.10 and 5.28 ps, and its mean at v_mid -3.2, -10.7 and +6.2 ps.

The ten band runs in CI add about 1110 M of work, 108 to 163 M each, to the loop bench.
