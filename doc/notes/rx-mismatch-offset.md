# Receiver mismatch sets the detector offset

## 1. Failure

The pdcp bench at ss with 20 mismatch samples gave offsets from -139 to +54 ps, one sigma 51.6 ps against 16.7 ps (signoff sim of bench pdcp, ss, schematic). At zero input error the pump's net charge per cycle reached 2.7 mV of vctrl.

## 2. Cause

In the worst sample the reference receiver delayed its rising edge by 95.8 ps and the feedback receiver by 152.4 ps, with both inputs aligned to within a femtosecond. The detector added only 10 ps between its up and dn paths. The receiver's rising output comes from n1 falling through a pull-down starved by vbn, and vbn comes from a quarter-size replica of minimum-length devices, so a few tens of mV of threshold mismatch between the replica and the input stage moves the starving current, and the delay, by tens of percent.

## 3. Fix

Not made in this revision. The receiver's rising edge must not depend on a starving current set by small devices. Either the starving device is sized into triode, so that vbn sets only the trip point, or the replica and the input stage are drawn at several times their area with longer channels. spe_mismatch stays pending with this figure until then.
