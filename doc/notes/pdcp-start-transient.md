# Detector-and-pump bench judged its start-up

## 1. Failure

The first signoff run of the pdcp bench at ss with mismatch lost 2 of its 20 samples: the fit found vctrl falling as the feedback grew later.

## 2. Cause

The bench started with three cycles at zero error. In those samples vctrl still moved by 3 to 7 mV a cycle, decaying over about five cycles, while the detector's flops, the pump's replica node and the filter left the state of the operating point. The cycles at -30 ps fell inside that tail.

## 3. Fix

Eight cycles at zero error before the first step, and vctrl starting at v_mid. Every sample of the three corners then gave a rising fit.
