# chk: skewed lead chain swallowed the glitch

## 1. Failure

To shorten the lead window, the lead chain was skewed so that the glitch start passed quickly and its end slowly. In the chk bench deck at tt and 500 MHz (schematic), the lead window then stayed near 130 ps whatever the lead clock timing, and a 55 ps wide XNOR glitch at a 130 ps lead produced no edge at the flop input.

## 2. Cause

A chain whose rise and fall delays differ by about 120 ps narrows every pulse by that amount, so it acts as a pulse-width filter. The window was set by glitch survival in the chain, which depends on edge rates and scales badly over corners, and not by the sampling instant.

## 3. Fix

The chain stages are symmetric. The lead window is trimmed on the clock side instead, with three FO1 inverters from the reference NAND to the lead flop, which leaves the glitch end more than 100 ps after the sample at tt.
