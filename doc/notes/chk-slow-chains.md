# chk: long-channel chains too slow to flag 300 ps

## 1. Failure

The first cut built the lead and lag chains from minimum inverters with l=0.4u. In the chk bench deck at tt and 500 MHz (schematic), errors of 300 ps of either sign passed. The lag clock reached its flop 680 ps after ref, and the delayed XNOR reached the lead flop about 300 ps after its glitch had started.

## 2. Cause

The window is the difference between the glitch path and the sampling clock path. With each long-channel stage near 150 ps, a two-stage lead chain alone was wider than the 300 ps flag limit, and the four-stage lag chain placed the lag sample after the end of every glitch shorter than about 600 ps.

## 3. Fix

Both chains use l=0.13u inverters near FO1, so that each stage is 25 to 35 ps at tt and the windows are set by a few short stages as the plan intends.
