# Lead window under 60 ps at ff with mismatch

## 1. Failure

The checker bench with ten mismatch samples at ff (CI run, schematic) gave lead windows from 50 to 80 ps, and two samples missed the 60 ps floor of checker_lead_passes. The window without mismatch was 70 ps at ff, 90 ps at tt and 130 ps at ss.

## 2. Cause

The lead window is the delay of the XNOR's path to the sampler data (x to xd) less the delay of the three-stage lead clock. Both are short chains of small gates, so at ff the difference is small and a few ps of mismatch in either moves it by 10 to 15 ps.

## 3. Fix

A gate load on xb, the size of the sampler driver, slows the data path by about 10 ps at ff. The same ten samples at ff then gave lead windows from 60 to 90 ps and lag windows from 80 to 120 ps (signoff sim of bench checker, ff). The lag window falls by the same amount, which moves the largest lag window at ss away from its 300 ps ceiling. The lead window at tt rises to about 100 ps, at the stretch row's limit. The floor is met with no margin at ff, and the three-sigma margin of case S4 is still to be checked.
