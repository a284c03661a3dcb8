# dll_rx: slow bias start-up

With the vbn hold capacitor (54 fF cap_cmim) returned to vss, vbn started from vss at enable and was charged only by the replica pull-up. Its gate sits at vref, so it carries a few uA. In benches/rx.py at tt (schematic) vbn was still 80 mV short of its working point 18 ns after en rose, the first output edge came about 5 ns after enable, and at ss the delay was still 640 ps long 8 ns after enable. The relock budget allows 20 ns for receiver start.

The hold capacitor now returns to enl, a local buffered copy of en on the analog supply, and was cut to 38 fF. The rising enl lifts vbn close to its working point, and the replica pull-down trims the rest. The delay error against a settled receiver is below 3.5 ps 8 ns after enable and below 1.5 ps 14 ns after enable at tt, ss and ff (benches/rx.py, schematic).
