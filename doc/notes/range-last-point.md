# Open-loop table lost its last point

## 1. Failure

Every open-loop table of the loop and model benches lacked band 3 at its last vctrl point, and the first range bench failed on it at every corner. Band 3 at the bottom of the window was also missing at ss.

## 2. Cause

Each point disarms the line before the next one, but nothing disarmed it after the last point. Its arrival window, two periods past its last launch, then held one more arrival than launches, and the point was rejected as a swallowed pulse. The table also walked vctrl from the top of one band straight to the bottom of the next, a 0.5 V step that the line's bias did not follow within the point's nine cycles.

## 3. Fix

The line is disarmed after the last point, and the points run in a serpentine, down through one band and up through the next, so vctrl moves one step at a time. The range bench accepts a missing point only at a band's slow end, where the delay is well above one period, and then takes the lowest clean point, which understates the band's reach.
