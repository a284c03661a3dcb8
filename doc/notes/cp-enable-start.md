# Slow pump start after enable

## 1. Failure

In the arming test (tt, 600 MHz, schematic) vctrl fell after re-arming although the detector's first comparison asked for a shorter line. The pump had been enabled six cycles (10 ns) before arming. A pump with ibias from dll_vcdl, vctrl held at 0.37 V and up held on sourced 0.06 uA 95 ns after en and 16.5 uA after 195 ns, against 21.2 uA settled. At ss it still sourced nothing 95 ns after en.

## 2. Cause

en low parked the pmos mirror gate (vbp) at vdd and the nmos mirror gate at vss. On enable, vbp was pulled down by one nmos unit of about 20 uA into several pF of long pmos gates, and the nmos gate shared charge with the ibias diode. The sink therefore worked long before the source, and vctrl fell under long up pulses.

## 3. Fix

The mirrors are never parked. Their gates follow ibias, which carries no current while the line is disabled, so standby current is unchanged. en only steers the settled currents: with en low, both currents flow into the replica node through two small switches, and the vctrl side of both pairs is held open (see the note on the disabled pump).

## 4. Result

pump_enable deck (schematic), up or dn held on, vctrl held at the window bottom, v_mid and the window top, error of the current 20 ns after en against its settled value: 6.5% at tt, 4.9% at ss and 4.8% at ff, against 10%. The arming test then made its first correction the right way and locked at one period (tt, 600 MHz, T/100, -24.7 ps, one hand run of the loop bench before the line was made faster).
