# Band search read early before it was synchronised

## 1. Failure

In the first run of the logic bench every cold lock at tt set cal_fail. At 400 MHz band 0 is early at v_mid (1.61 ns against 2.5 ns), yet the search went on to the window top and failed there.

## 2. Cause

The search read early three clk_div cycles after it entered its armed step. arm is a registered output, the detector takes it on a reference edge that it ignores and makes its first comparison on the next one, and the flag then passes a two-flop synchroniser. That is three and a half cycles, so the search read the flag left from the disarmed state.

## 3. Fix

READ_WAIT is five cycles. The first comparison ends within two and a half reference periods of arm, well inside one clk_div cycle at every frequency.
