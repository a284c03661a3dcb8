# cp-mirror-match

## 1. Failure

The first pump used single long-channel units (nmos 4u/2u, pmos 10u/2u) for the reference, the sinks and the up source. The cp bench (schematic) gave an up and dn mismatch of 5.5% at tt, 5.9% at ss and 8.9% at ff over the vctrl window. The dn sink lost current below about 0.5 V, and at ff the up current was about 4% high because the nmos leg that feeds the pmos diode sits at a higher drain voltage than the reference diode.

## 2. Fix

Every unit is now a composite pair: a long bottom device (nmos 6u/4u, pmos 40u/4u) under a short, wide top device on the same gate (nmos 6u/0.5u, pmos 16u/0.5u). The bottom device runs near triode and the top device holds its drain, so the output resistance rises without a separate cascode bias. The reference diode, the leg and the pmos diode use the same composite, so the 2 x I(ibias) ratio still holds by device count. The cp bench (schematic) now gives 2.9% at tt, 3.7% at ss and 4.4% at ff.
