# Two-period bound on the v_mid delay

## 1. Failure

A wake after the reference has moved from 400 to 600 MHz during standby (case S3 of the design review) acquires in the held band from v_mid. If the forward delay D there, reference receiver to feedback receiver, reaches two periods, the loop settles at two periods, the XNOR checker passes, and dll_ctrl sets lock. dll_ctrl has no check of its own on the time of the first comparison, so only the line keeps the case safe, and no row held it. The held band after 400 MHz is usually band 3, the slowest, and band 3 moves towards two periods at ss, cold and on the drawn line.

## 2. Cause

The detector pairs edges as set by the arming sequence (design review R1). dll_ctrl holds the line empty for six clk_div cycles with vctrl precharged to v_mid (tap t5 of dll_lf, vdd/2), then raises arm. dll_pfd samples arm on the falling edge of refbuf, so the line gate opens while the reference is low, and the next rising reference edge E0 enters the line and releases the detector, which ignores E0. The first edge that the detector counts is E1, one period later, and the first feedback edge is F0, the copy of E0, at time D. With t_r the time from a feedback edge until the detector's flops are released from reset (its reset pulse, 146.4 ps at ss, doc/notes/pfd-reset-spread.md), the first comparisons go as follows.

| D | First comparison | Loop settles at |
|---|---|---|
| below T | F0 before E1, early by T - D | one period |
| T to 2T - t_r | E1 then F0, late by D - T, and E2 after the reset has ended | one period |
| 2T - t_r to 2T | E2 arrives while the flops are held in reset and is lost, so F1 (at T + D) is paired with E3 and reads early by 2T - D | two periods |
| above 2T | E2 arrives while E1's flop is set, F1 is paired with E3 and reads late by D - 2T | two periods |

At two periods every feedback edge lies on a reference edge, so the checker passes and lock is set. A first feedback edge inside the checker's lead window of E2 also passes the checker from the first tests, while the loop is still near two periods. Therefore the second reference edge must come after the detector's reset and outside the checker's lead window.

The first edge after a long empty spell is the slowest (doc/notes/vcdl-first-pulse.md). At ss in band 3 it took 2.670 ns from the operating point, against 2.467 to 2.483 ns for the next three edges (range bench, commit 0a74523). A line armed again after 24 empty periods took 2.569 ns on its first edge (hand run of an earlier form of the same deck that armed band 3 three times in one transient, working copy of commit f08fe0e, schematic). A wake arms a line that has been idle through standby, so the bound is taken on the first edges from the operating point.

## 3. Fix

The range bench arms the forward path of the loop (benches/loop_forward.spice) once in each band, from its operating point with the band held and vctrl at v_mid, with the reference at 600 MHz (benches/range_vmid.sp, one short transient a band, run beside the 400 MHz table). It times the first four edges from the reference receiver to the feedback receiver. A lost edge or one that stays in the line for four periods after the disarm fails the bench. The bench prints the longest delay over bands and edges (vmid_delay_max_ns), its band (vmid_delay_band), and two periods less that delay (vmid_room_ps). The row two_period_bound holds vmid_room_ps at 510 ps or more at tt, ss and ff.

The margin is made up as listed below, with T = 1666.7 ps at 600 MHz.

| Item | ps | Basis |
|---|---|---|
| Detector reset and checker lead window | 300 | The row checker_lead_flags holds the lead window to 300 ps at most in every sample at every corner (140 to 170 ps at ss over mismatch). The detector's reset pulse of at most 150 ps lies inside it, because both are measured back from E2. |
| Mismatch of the line, three sigma | 170 | ss, band 3, first edge: sigma 55.3 ps over the nine of ten samples that passed every edge, 3 x 55.3 = 166 ps |
| Precharge error of 10 mV | 40 | ss, band 3, first edge: 37.3 ps longer with vctrl 10 mV below v_mid. dll_ctrl arms 40 ns after the precharge starts, and the precharge is within 10 mV after 33.3 ns at ss (datasheet, section 4.3). |
| Total | 510 | 300 + 170 + 40 = 510 ps, 0.306 T |

The mismatch and precharge figures are from hand runs of vmid_band in benches/range.py at commit 0a74523 (schematic). The mismatch runs used the kit's mos_ss_mismatch, res_wcs_mismatch and cap_wcs_mismatch sections with seeds 1 to 10, and the precharge run moved the held vctrl by -10 mV. The three items are added linearly, which errs on the safe side.

The figures below come from `signoff sim signoff/dll.toml range --corner tt` (and ss, ff) at commit 0a74523 (schematic).

| Corner | Longest first-edge delay at v_mid (ns) | Band | Two periods less that delay (ps) |
|---|---|---|---|
| tt | 2.069 | 3 | 1264.7 |
| ss | 2.670 | 3 | 662.9 |
| ff | 1.558 | 3 | 1775.1 |

The row is met at every corner, at ss by 153 ps.

## 4. Cases the margin does not cover

The slow-cold crossing and the drawn line were run by hand with the same vmid_band at commit 0a74523 (schematic). Each breaks the bound by more than the whole room left at ss, so no margin on the nominal corners can carry them.

| Case | Band 0 (ns) | Band 1 (ns) | Band 2 (ns) | Band 3 |
|---|---|---|---|---|
| ss, 1.14 V, 125 C (row) | 1.878 | 2.079 | 2.377 | 2.670 ns |
| ss, 1.14 V, -40 C | 2.328 | 2.561 | 2.812 | first pulse lost in the line, the other four 2.61 to 2.79 ns |
| ss, 125 C, 10 fF a stage output in place of 1.5 fF | 2.810 | 3.066 | two of five edges lost | four of five edges lost |

The crossing used the corner's header at -40 C. The wire case used a copy of dll_vcdl with cwire_out at 10 fF, the design review's estimate for the drawn stage. At -40 C band 2 keeps 521 ps of room and band 3 loses its first pulse. With 10 fF band 1 keeps 268 ps, and bands 2 and 3 no longer carry 600 MHz at v_mid. The lowest supply, 1.14 V, is already that of ss and of the slow-cold crossing.

One stage drawn since then carries 2.25 fF on a line node, and its extracted devices, without the kit's pre-layout overlap allowance, make band 0's top at ss 8.9% faster (doc/notes/vcdl-stage-drawn.md), so the 10 fF case overstates the drawn line. The row must therefore also run at the slow-cold crossing and on the extracted line, after the line is re-centred for the crossings and the drawing (design review R25 and M3). Until then these cases stand in signoff/pending.
