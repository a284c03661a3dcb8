# pfd: reset pulse far too long on the first cut

## 1. Failure

The first dll_pfd cut reset both flops through a NAND of the flop outputs, a pair of delay inverters, a NAND with the armed state and an inverter. The reset pulse (time both up and dn are high) was 348 ps in benches/pfd.py at tt (schematic), against 80 to 150 ps.

## 2. Cause

Gates in sg13_lv at minimum length are slower than the chain was sized for. A fan-out-of-four inverter measured 61 ps falling and 107 ps rising at tt, 79 ps and 162 ps at ss, and 48 ps and 74 ps at ff (schematic, a five-stage chain run on the corner headers of spicekit.py). Seven loaded stages in the reset loop added up to more than twice the target.

## 3. Fix

The detect gate is now one AOI stage on the flop outputs that also takes the disarm term (rsb = not(qu and qd or armdb)). It is followed by a short rppd section and one stage that drives the gated output stages directly, and the flops are cleared from their own driver.
