# vctrl drift with the pump disabled

## 1. Failure

With the pump disabled and the detector switching, vctrl drifted 31 mV in ten cycles (arming run, tt, schematic). Band search and standby both need vctrl to stay where it was precharged.

## 2. Cause

en low parked the mirror gates but left the steering switches following up and dn. pu and pn floated and shared their charge with vctrl on every pulse.

## 3. Fix

A transmission gate on the vctrl side of each pair opens when en is low, whatever up and dn do, and a small switch holds pu and pn at the replica node. The gates are static, so their size costs only a few mV of headroom at 60 uA.

## 4. Result

pump_hold deck (schematic), pump disabled, a detector switching with 600 ps up pulses or, crossed, long dn pulses, vctrl on the filter at the window bottom, v_mid and the window top: 0.014 mV at tt (four pumps, one with crossed pulses) and 0.24 mV at ss over 100 cycles at 500 MHz, against 2 mV.
