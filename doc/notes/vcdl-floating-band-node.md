# vcdl-floating-band-node

## 1. Failure

The first sweep deck held four lines, one for each band. Its operating point did not converge at vctrl = 0.2 V (benches/vcdl.py, tt, schematic), and the transient stopped with NaN node voltages in one line.

## 2. Cause

A band capacitor behind an open nmos switch has no DC path, and neither has a stage's internal node when both starvers are nearly off at the bottom of the sweep. With four lines the solver met too many such nodes for gmin and source stepping to settle.

## 3. Fix

The bench decks set `.options rshunt=1e12`, which gives every node a path of 1 Tohm to ground. Each shunt draws at most about 1 pA, far below any figure the bench reports. The cell itself is unchanged.
