# lf-precharge-settle

## 1. Failure

The first divider used ten rppd units of 1u x 4u with 2u/4u transmission gates. The cp bench (ss, schematic) gave a precharge settling time of 43 ns to within 10 mV of the tap, above the 40 ns limit, because the Thevenin resistance of the tap dominates the time constant with 1.7 pF at ss.

## 2. Fix

The units were shortened to 1u x 3u, which raises the string current to about 140 uA at tt while prechg is high. The cp bench (schematic) now gives 23 ns at tt, 32 ns at ss and 17 ns at ff.
