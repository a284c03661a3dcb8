# chk: bench transient stalled and ran twice

## 1. Failure

The chk bench stopped with "timestep too small" near an error of half a period, where a feedback edge falls at the same instant as a reference edge. Each run also took about 290 s at tt and 500 MHz, twice the expected time.

## 2. Cause

The reference came from a pulse source and the feedback from a PWL source. Their coincident edges differed by about 1e-23 s after rounding, and ngspice could not step between the two breakpoints. The deck also held a .tran card and a control section with run, and in batch mode ngspice ran the transient once for each.

## 3. Fix

Both sources are PWL with every time written as a whole number of femtoseconds, so equal edges give equal breakpoints. The transient is started only from the control section, with no .tran card, and the measures are still evaluated on that run.
