# Range deck with every point in parallel was too slow

## 1. Failure

The first range bench was one deck with 28 forward paths, one for each band and vctrl point, all driven by the same reference. At tt it had not finished after 18 minutes of one core.

## 2. Cause

Each path's edges fall at its own delay, so the 28 paths put edges all over every cycle and the simulator's step stayed small everywhere, on a matrix 28 times larger.

## 3. Fix

The range bench takes its points one after another on a single forward path, as the loop bench's open-loop table does, with the points in a serpentine. One corner then takes about five minutes.
