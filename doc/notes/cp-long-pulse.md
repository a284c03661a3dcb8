# Pump response to long pulses near the window bottom

The arming test lets the line run unlocked about 1.4 periods late at 600 MHz (tt, schematic), disarms it, and arms it again on an empty line. The detector behaved as intended: its first comparison after arming gave an up pulse of about 0.4 T and a dn pulse of only the reset width, and it did so every cycle after. vctrl nevertheless fell, from 0.373 V at arming to 0.343 V eight cycles later, so the line lengthened instead of shortening, and the run ended with the edge count broken and the far end no longer one period behind the pad. The preset for this run was 0.404 V, inside the window.

During the same run, in the ten cycles before the disarm, the pump was disabled while the detector still switched, and vctrl drifted from 0.404 V to 0.373 V. A disabled pump must leave vctrl alone whatever its switches do.

The pump bench characterised up and dn with the switches held, and a 100 ps overlap at lock, and its note already recorded that the replica buffer sources only about 20 uA, so the dummy node drifts during long unbalanced pulses. Charge shared between vctrl and the pump's internal nodes at each switch, while the buffer lets the dummy node wander, is the suspected cause of both faults. It has not been shown in a block run yet.

The next step is a pump bench with up pulses of 0.2 to 0.6 T every cycle at vctrl from 0.35 to 0.6 V, on the real filter and with ibias from the line at those voltages, and the same with en low. The likely mend is a stronger replica buffer and switches that park the internal nodes when en is low. Until it is mended the two arming checks that follow from it are listed misses, and the normal loop runs, which start about 350 ps late in the middle of the window, lock at every corner.
