# pfd: reset pulse spread over corners

## 1. Failure

With the reset delay built from gates only, the reset pulse was 112.6 ps at tt, 160.7 ps at ss and 86.0 ps at ff (benches/pfd.py transfer deck, schematic). Its ratio between ss and ff, 1.87, leaves no width that meets 80 to 150 ps at both corners.

## 2. Cause

Gate delay in sg13_lv changes by about 1.9 times between ss (1.14 V, 125 C) and ff (1.26 V, -40 C), and rising edges change more than falling ones.

## 3. Fix

Part of the delay is now an rppd resistor (w=0.5u, l=2.4u) driving the gate capacitance of the reset pair. rppd changes by about 1.26 times over the same corners, so the mixed delay spreads less. With the AOI widened to keep the gate part short, the final pulse is 107.6 ps at tt, 146.4 ps at ss and 85.7 ps at ff (benches/pfd.py, schematic). The ss figure is 3.6 ps inside its limit.
