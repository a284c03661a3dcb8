# lf-leakage-droop

## 1. Failure

With every control low, the droop of vctrl at ss (125 C) was 1.07 mV/us with a 4u/0.13u preset device, and 1.3 to 1.5 mV/us with a longer or a stacked preset device and wider transmission gates. The leakage flows into vctrl and is set mainly by the p+ drain junctions on vctrl in the n-well at vdd, so a longer or stacked device with more drain area made it worse. The precharge string floats near vdd when prechg is low, which adds the off current of the pmos transmission gates.

## 2. Fix

The preset device is a single 3u/0.13u pmos and the transmission gates are 4u/0.13u on both sides. The cp bench (ss, schematic) gives 0.90 mV/us over the vctrl window, with a preset time of 9.7 ns. The margin is small. The disabled pump adds its own leakage on vctrl, and with both cells the droop is 2.2 mV/us at ss (schematic), which the standby float must allow for.
