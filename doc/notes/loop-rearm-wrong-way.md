# Wrong-way correction after re-arming

The arming test lets the line run unlocked about 1.4 periods late at 600 MHz (tt, schematic), disarms it, and arms it again on an empty line. The detector behaved as intended: its first comparison after arming gave an up pulse of about 0.4 T and a dn pulse of only the reset width, and it did so every cycle after. vctrl nevertheless fell, from 0.373 V at arming to 0.343 V eight cycles later, so the line lengthened instead of shortening, and the run ended with the edge count broken and the far end no longer one period behind the pad. The preset for this run was 0.404 V, inside the window.

During the same run, in the ten cycles before the disarm, the pump was disabled while the detector still switched, and vctrl drifted from 0.404 V to 0.373 V. A disabled pump must leave vctrl alone whatever its switches do. In dll_cp, en low parks the mirror gates but not the steering switches, so pu and pn float and share charge with vctrl whenever up or dn toggles. The mend is to hold the vctrl side of both pairs open while en is low.

A block run of the pump alone (benches/cp_pulses.py: dll_cp and dll_lf, tt, 600 MHz, 10 uA into ibias from a bench source, switches driven by inverters, vctrl preset by .ic, schematic) rules out its steady response to long pulses. Over 12 cycles it gave the following changes of vctrl.

| vctrl at start | up 670 ps, dn 100 ps | up and dn 100 ps |
|---|---|---|
| 0.37 V | +60.9 mV | -12.5 mV |
| 0.45 V | +64.2 mV | -12.4 mV |
| 0.60 V | +65.5 mV | -7.1 mV |

Long up pulses move vctrl the right way, at about 70% of the ideal charge (+87.7 mV), so the pump's steady answer to long pulses is not the cause.

The arming run of the test command (tt, 600 MHz, schematic) gives the widths of the detector's pulses after arming. The first comparison is an up pulse of 1019 ps, as it must be. The second is a dn pulse of 963 ps. From the third on, up runs 700 to 800 ps every cycle and dn only its 89 ps reset width. vctrl still falls, from 0.371 V to 0.336 V over eight cycles. Below the window the line stops delivering edges, up then stays high for 115 ns, and vctrl does not move at all.

So in the loop, near 0.34 to 0.37 V, the pump sources almost nothing, while the same pump alone with 10 uA into ibias sources properly. What differs is the loop's context: ibias comes from the line's mirror at that vctrl, the pump was enabled six cycles before arming, and up and dn come from the detector's own drivers. Those three are the next runs, one at a time, in the pump bench.

The same block run shows a second fault. With equal 100 ps pulses, as at lock, the pump removes about 1.6 fC a cycle, which is about 80 ps of equivalent phase offset at 20 uA of pump current. That matches the sign of the static phase error of the loop at tt and ss (-12 ps and -35 ps) and must be mended before the mismatch budget can be met.

Until the arming fault is mended, the two arming checks that follow from it are listed misses. The normal loop runs, which start about 350 ps late in the middle of the window, lock at every corner.

## Cause found

A copy of the arming run that armed 200 cycles after the pump enable corrected the right way and locked at one period. The pump took 100 to 250 ns to start because its mirror gates were parked at the rails while it was disabled, so the source was still off when the first long up pulses came. The note on the slow pump start gives the fix. With it, the arming run corrects the right way and locks at one period, and its two checks are no longer listed misses.
