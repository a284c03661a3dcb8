# pfd: later pulse cut short near zero phase

## 1. Failure

Once the reset loop was shortened to about 120 ps, the width difference of up and dn grew faster than the phase error. benches/pfd.py at tt (schematic) gave a slope of 1.4 to 1.8 between -5 and +5 ps, and about 22 ps of extra difference at every phase error of 50 ps or more, where the slope should be 1.

## 2. Cause

The reset arrived while the later flop's output was still settling. The later pulse was cleared from a lower level and fell a few picoseconds before the earlier one. Gating the outputs with the reset in an early stage moved the fault but did not remove it, because the output stages behind the gate narrowed a pulse of about 100 ps, and narrowed the later one more.

## 3. Fix

The common reset now enters the last stage of each output (up = not(x or rs), upb = not(y and rsr)), so up and dn fall on the same edge and no stage follows the gate. rs and rsr, and x and y, are aligned complements built from a pass gate and an inverter against two inverters. The series pair of each last stage is sized to settle within the pulse. After the change the slope between -5 and +5 ps was about 1.1 at tt.
