# Random jitter estimate over its limit

## 1. Failure

The model's estimate of added random jitter, 10 kHz to 250 MHz at 500 MHz, is over the 3 ps limit at tt and ff. With the line as first drawn it was 3.85 ps at tt, 3.51 ps at ff and 2.98 ps at ss (model bench, schematic tables). With the degeneration resistor at 32 um it was 3.38 ps at ff and 2.82 ps at ss.

## 2. Cause

The estimate has two parts. The correlated part, 2.3 to 3.0 ps, is the noise of the line's bias (V-to-I, rppd and the diodes), which reaches every starving device at once and moves the whole line's delay. Its pole lies near 100 MHz, so nearly all of it between the loop bandwidth and 250 MHz passes. The white part, 1.8 to 2.5 ps, is each starving device's thermal noise over its stage's switching time.

The estimate is conservative in two ways that are known. The bias leg into ibias carries its own noise as well as the shared part, and all of it is counted as shared. The white part takes the leg's noise at 1 GHz, which still holds some shared noise. Receivers, spine driver and pump are not in the estimate yet.

## 3. Attempts

1. A 1 pF cap_cmim on each bias node, to put the bias pole near 20 MHz. The open-loop table at ss then lost band 0's top point and gave unsteady delays elsewhere, because the bias no longer settled within a table point's nine cycles. The caps were taken out and the run gave no jitter figure. The tables would need longer points, which the run time cannot afford now.

2. The bias diodes, the bias legs and every starving device at twice their width and length, so the same currents flow at the same density through four times the area. In a copy of the project the model bench gave 2.83 ps at tt (1.44 ps from the bias, 2.44 ps from the stages) and 2.50 ps at ff (model bench, schematic tables). The bias part halves, because flicker noise falls with gate area, and the stage part is unchanged. At ss it gave 2.92 ps. The line bias then takes 42 ns to start at tt and 50 ns at ss, instead of 27 and 35 ns, which raises the model's relock to 214 ns at tt. The line also gets faster, because the longer starving devices hold their current better at low drain voltage: the range bench on the same copy gave 678 MHz at the top at ss, but 406 MHz at the bottom at ff, where band 3's lock point at 400 MHz falls 5 mV below the window. The change is not taken into the design yet, because the band plan must first be centred again on it, and the loop and checker benches run on it.

The row stays pending with the figure of the design as it stands. Attempt 2 meets the limit at every corner in the model, and the next step is to centre the band plan on it and run the whole set of benches.
