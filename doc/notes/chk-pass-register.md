# chk: pass register on the falling edge missed lag_ok at ss

## 1. Failure

pass was first registered on the falling reference edge. In the chk bench at ss and 600 MHz (schematic), both windows read 0 ps because pass stayed low on the locked cycle that followed a failing one. At ss and 400 and 500 MHz, pass also disagreed with lead_ok and lag_ok on one cycle.

## 2. Cause

At ss, lag_ok settles 1.08 ns after its reference edge (0.65 T at 600 MHz), later than the falling edge at T/2. The pass flop then took the new lead_ok with the previous lag_ok. The bench also read lead_ok and lag_ok at 0.45 T, before lag_ok had settled at ss.

## 3. Fix

The pass flop is clocked by the next reference rising edge through one inverter, so the flags have most of a period to settle at every frequency, and pass holds the result of the previous cycle for the whole of the next one. lead_ok only changes five stages after that edge, which covers the hold time. The bench reads lead_ok and lag_ok at 0.9 T and pass at 0.9 T after the following edge.
