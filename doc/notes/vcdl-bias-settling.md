# Line bias settling at the slow end

The open-loop table of the loop bench restarts the line from empty at each point, with vctrl held by the bench. In band 2 at vctrl = 0.35 V the delay of successive edges after arming was 3.03, 2.90, 2.70, 2.61 and 2.34 ns (loop bench, tt, 500 MHz, schematic), and band 3 at 0.35 V delivered two of five edges. At 0.45 V the same edges agreed within about 3%.

Near the window bottom the V-to-I carries a few microamps, while the shared starving gates (pbias and nbias) carry the gate capacitance of all eight stages and take a kick through the overlap capacitance at every edge. They recover over many nanoseconds, so the delay depends on how long the line has run. In lock the kicks repeat every cycle and the delay is steady, which the closed-loop runs confirm, but a restart near the window bottom is slow to settle. The open-loop table marks such points unreadable, and the arming test runs at 600 MHz, where 1.4 periods lies in the middle of band 1. A decoupling capacitor on each bias line, sized against the pole it adds inside the loop, is the fix to weigh.
