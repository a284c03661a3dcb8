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

The pump's up and dn charges per pulse follow the gate waveforms of the steering switches more than their static currents. The detector's outputs rise and fall in 60 to 90 ps at ss, and dn reaches only about 1.0 V in a pulse of 130 ps. With pn near vctrl the nmos switch has little gate drive in the middle and top of the window, so part of the sink's charge comes from pn instead of vctrl, while the pmos switch gains drive as vctrl rises. Played back into the pump alone, the detector's recorded gate waveforms give the same net charge within 0.03 fC a cycle. Above 0.6 V the up source and its enable gate also run short of headroom, and the static up current falls below the dn current (47.3 against 52.5 uA at 0.78 V), which brings the offset back near zero at the top.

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
