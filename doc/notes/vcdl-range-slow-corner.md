# Range at the slow corner

The open-loop table of the loop bench at ss (1.14 V, 125 C) and 600 MHz gave a forward delay, reference receiver to feedback receiver, of about 1.70 ns in band 0 at the top of the vctrl window (0.79 V), against a period of 1.667 ns (loop bench, ss, 600 MHz, schematic). The loop therefore locks there only with vctrl above the window, where the pump's up and dn currents have not been matched.

The line alone meets its own target at ss (0.958 ns in band 0 at the window top, vcdl bench, schematic), but the target assumed 0.35 to 0.5 ns for the rest of the path. At ss the receiver with its buffer, the line gate, the spine driver with the spine and the feedback receiver add about 0.7 ns. The fix is a faster band 0, either a shorter stage with a wider band step or less fixed delay in the path, without losing the slow end at ff. It belongs with the range bench, which is not built yet, and range_high is listed as pending until then.

## Fix

The degeneration resistor of the line's V-to-I was shortened from 38 um to 30 um, which raises the line current at the top of the window by about a quarter and leaves the bottom, where the floor resistor carries most of the current, nearly unchanged. The floor resistor was lengthened from 330 um to 360 um to keep the slow end at ff. The range bench (schematic, seven points across the window) then gives band 0's lock point at 600 MHz 54 mV below the window top at ss, and band 3's lock point at 400 MHz 61 mV above the window bottom at ff, both against 50 mV. A first step to 32 um gave 27 mV at ss. The loop locks at ss and 600 MHz in band 0 under dll_ctrl, with a static phase error of -14.9 ps (loop bench, hand run, T/100).

The model's greatest loop bandwidth rose with the line's gain, from 8.7 to 10.7 MHz at ff against 12 MHz, and the least fell from 1.69 to 1.63 MHz at ss against 1.5 MHz. Both margins are now small.

## Centred again for the matched receiver

The offset fix (doc/notes/rx-mismatch-offset.md) made the receiver's starving device and replica larger and added about 20 ps to the forward path at ss. The degeneration resistor went from 30 um to 28 um and the floor resistor from 360 um to 370 um. The range bench (copy of the project, schematic) then gave band 0's lock point at 600 MHz 58 mV below the window top at ss, and band 3's lock point at 400 MHz 56 mV above the window bottom at ff. 26 um and 390 um gave 80 and 53 mV, with more loop gain at ff, where the model's greatest bandwidth is close to its 12 MHz limit.

The quieter line of the random-jitter attempts was centred too, with the V-to-I device 3 um wide, degeneration 44 um and floor 440 um (62 mV at ss, 70 mV at ff), but it is not taken in (doc/notes/model-rj-bias-noise.md).
