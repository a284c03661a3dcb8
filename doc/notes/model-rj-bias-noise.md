# Random jitter estimate over its limit

## 1. Failure

The model's estimate of added random jitter, 10 kHz to 250 MHz at 500 MHz, is over the 3 ps limit at tt and ff. With the line as first drawn it was 3.85 ps at tt, 3.51 ps at ff and 2.98 ps at ss (model bench, schematic tables). With the degeneration resistor at 32 um it was 3.38 ps at ff and 2.82 ps at ss.

## 2. Cause

The estimate has two parts. The correlated part, 2.3 to 3.0 ps, is the noise of the line's bias (V-to-I, rppd and the diodes), which reaches every starving device at once and moves the whole line's delay. Its pole lies near 100 MHz, so nearly all of it between the loop bandwidth and 250 MHz passes. The white part, 1.8 to 2.5 ps, is each starving device's thermal noise over its stage's switching time.

The estimate is conservative in two ways that are known. The bias leg into ibias carries its own noise as well as the shared part, and all of it is counted as shared. The white part takes the leg's noise at 1 GHz, which still holds some shared noise. Receivers, spine driver and pump are not in the estimate yet.

## 3. Attempts

1. A 1 pF cap_cmim on each bias node, to put the bias pole near 20 MHz. The open-loop table at ss then lost band 0's top point and gave unsteady delays elsewhere, because the bias no longer settled within a table point's nine cycles. The caps were taken out and the run gave no jitter figure. The tables would need longer points, which the run time cannot afford now.

2. The bias diodes, the bias legs and every starving device at twice their width and length, so the same currents flow at the same density through four times the area. In a copy of the project the model bench gave 2.83 ps at tt (1.44 ps from the bias, 2.44 ps from the stages) and 2.50 ps at ff (model bench, schematic tables). The bias part halves, because flicker noise falls with gate area, and the stage part is unchanged. At ss it gave 2.92 ps. The line bias then takes 42 ns to start at tt and 50 ns at ss, instead of 27 and 35 ns, which raises the model's relock to 214 ns at tt. The line also gets faster, because the longer starving devices hold their current better at low drain voltage: the range bench on the same copy gave 678 MHz at the top at ss, but 406 MHz at the bottom at ff, where band 3's lock point at 400 MHz falls 5 mV below the window. The change is not taken into the design yet, because the band plan must first be centred again on it, and the loop and checker benches run on it.

3. Attempt 2 with the band plan centred again on the faster line: the V-to-I device narrower (3 um instead of 4 um), the degeneration resistor 44 um instead of 30 um and the floor resistor 440 um instead of 360 um, with the receiver of the offset fix (doc/notes/rx-mismatch-offset.md). On the way, the floor resistor alone at 440 um gave 14 mV at the bottom at ff, and five settings of degeneration (36 to 44 um), floor (440 and 480 um) and V-to-I width (3 and 4 um) gave 29 to 76 mV there (range bench, ff, copies of the project). The range bench on the chosen setting then gave band 0 at ss reaching 600 MHz 62 mV below the window top and band 3 at ff reaching 400 MHz 70 mV above the window bottom. The model bench gave 3.41 ps at tt (1.65 ps from the bias, 2.98 ps from the stages), 2.53 ps at ss and 3.02 ps at ff (model bench, schematic tables, in a copy of the project).

## 4. Analysis

The bias part fell from 2.9 to 1.6 ps with four times the gate area, as flicker noise should. The stage part rose from 2.4 to 3.0 ps at tt. The worst band is now band 0, whose lock point at 500 MHz moved inside the window with the centred plan (0.39 V), and the longer starving devices give the same delay at less current: 8.8 uA in the reference leg at 0.40 V against 11.3 uA before. The white part goes as the starving devices' thermal noise over the current squared, so at a fixed delay it falls only with more current, that is with more capacitance a stage and more power.

Attempt 3 also cost the loop a third of its gain. The line's gain fell with the longer degeneration and the narrower V-to-I, and the pump, a copy of the line's bias, carries less current at each lock point. The model's cycle gain at ss and 500 MHz in band 0 fell from 0.043 to 0.025. The loop bench at ss and 600 MHz (copy of the project, T/100) locked at one period, but its error still drifted by 11 ps over the 40 cycles before the end, so its static error and jitter (-15.3 ps, 7.4 ps) were not settled figures. The arming run at tt and 600 MHz chose a preset of 0.31 V in band 0, below the window, because no band gave a clean point 1.3 periods long inside it; there the slow line swallowed the first pulses after arming and the loop settled at four periods. The bias nodes, with four times the gate area, also settle too slowly at the bottom of the window for the open-loop table's nine cycles a point.

## 5. State

Attempt 3 is not taken into the design. Taking it in needs the pump's copy of the bias raised by about 1.4 times to give the loop its gain back, within the 12 MHz bandwidth limit at ff, longer table points, and a fixed capacitor on every stage for the stage part. The row stays pending with the design's figure, 3.69 ps at tt and 3.32 ps at ff (CI run of commit cdd4c45, with the receiver of the offset fix and the line centred for it), after three recorded attempts; the best attempt gave 3.41 and 3.02 ps.
