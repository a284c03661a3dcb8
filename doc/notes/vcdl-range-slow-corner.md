# Range at the slow corner

The open-loop table of the loop bench at ss (1.14 V, 125 C) and 600 MHz gave a forward delay, reference receiver to feedback receiver, of about 1.70 ns in band 0 at the top of the vctrl window (0.79 V), against a period of 1.667 ns (loop bench, ss, 600 MHz, schematic). The loop therefore locks there only with vctrl above the window, where the pump's up and dn currents have not been matched.

The line alone meets its own target at ss (0.958 ns in band 0 at the window top, vcdl bench, schematic), but the target assumed 0.35 to 0.5 ns for the rest of the path. At ss the receiver with its buffer, the line gate, the spine driver with the spine and the feedback receiver add about 0.7 ns. The fix is a faster band 0, either a shorter stage with a wider band step or less fixed delay in the path, without losing the slow end at ff. It belongs with the range bench, which is not built yet, and range_high is listed as pending until then.
