# Pump below the vctrl window

An early arming run at tt preset vctrl to 0.309 V, below the 0.35 V bottom of the window, because the open-loop table then started at 0.30 V. vctrl drifted to 0.29 V while the pump was disabled, and once armed the detector held up asserted for many cycles while vctrl stayed at 0.2825 V. The line, slower than one and a half periods there, never came back, and pairing edges by count broke down.

At that voltage the line's V-to-I carries only its floor current, so ibias, and with it the pump current, is a few microamps, and the pump's mirrors are outside the range for which they were sized. The open-loop table now spans the window alone (0.35 V to vdd - 0.35 V), so presets stay inside it, and the pump is enabled while the line is disarmed, before the first comparison. Recovery from below the window is left to the logic, which presets vctrl to vdd at reset and precharges it to v_mid on wake. The pump's current below 0.35 V has not been characterised.
