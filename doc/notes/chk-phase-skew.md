# chk: complement one stage ahead widened the lead window

## 1. Failure

In the chk bench deck at tt and 500 MHz (schematic), the lead window stayed between 135 and 150 ps while the lead chain and lead clock were changed. No XNOR glitch reached half swing for leads below about 115 ps.

## 2. Cause

The XNOR took the complement straight from the input NAND and the true phase one inverter later. For a leading feedback edge the glitch starts on fp (two stages from fb) and ends on rn (one stage from ref), so the inputs overlapped for the error less one stage, about 60 ps. The XNOR output also drove the lead chain, the lag flop and 2 fF of wire, and needed about 50 ps to fall, so short overlaps never reached the chain.

## 3. Fix

The complement now passes an always-on transmission gate sized to the true-phase inverter, so both phases switch within about 15 ps of each other at tt and equal edges still give no glitch. The XNOR drives one inverter only, and a second inverter drives both flop inputs. The lag clock path copies the XNOR rise with a replica gate and one copy of the first inverter.
