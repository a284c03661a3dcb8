# vcdl-duty-skew

## 1. Failure

With the switching pair at pmos 2u and nmos 1u, the falling edge through the line was up to 90 ps later than the rising edge at the window bottom in band 3 (benches/vcdl.py, ff, schematic). At 500 MHz that is a duty cycle of 54.5% at out, inside the 45 to 55% limit by only half a point.

## 2. Cause

The skew grows with the band capacitance and with lower current, so it follows the edge rate inside the line. Inside the line every stage sees a slow input, and the pmos and nmos of the switching pair start to conduct at different points of that ramp. The first stage sees a fast edge from the driver, so the difference is not cancelled between rising and falling stages. Moving the band capacitors behind switches to vss doubled the skew and was dropped.

## 3. Fix

The pair was changed to pmos 1.2u and nmos 1.5u, so both halves start to conduct at close to the same point of a slow ramp. The same bench (schematic) now gives a worst skew of 52 ps at ss, and a duty cycle of 47.7 to 52.6% over the window at every corner at 500 MHz.
