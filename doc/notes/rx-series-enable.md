# dll_rx: series enable in the input stage

The first input stage stacked an enable PMOS above the input PMOS and the starving NMOS below the input NMOS. In benches/rx.py at tt (schematic) the delay from in to out was 120 ps, at the top of the 60 to 120 ps target, with 122 ps on the rising edge.

The enable PMOS was removed from the input stage and from its replica. With en low the starving gate vbn is parked at vss, so the stage has no path to vss, and vref rises to vdd, so the replica pull-up is off. The input NMOS and the starving NMOS were widened to keep the trip point at vref. The delay fell to 98 ps (benches/rx.py, tt, schematic), and the disabled cell still draws under 1 nA with the input parked.
