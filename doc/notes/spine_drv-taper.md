# dll_spine_drv: first taper too slow

The first driver started with a NAND of in and en (1.5 um devices, the NMOS in series) and tapered through three inverters to a 26/13 um output stage. With 44 ohm spine segments, benches/spine.py at tt (schematic) gave 243 ps from in to the far end and a far-end rise of 177 ps, both above target. The series pull-down of the small NAND was the slowest stage, and the output stage was too weak for 400 fF.

The first stage became a plain inverter (4/2 um), the enable NAND moved to the third stage where its series pull-down is wide, and the output stage grew to 44/22 um. The spine segments were widened to 6 um, which gives 29 ohm each. The far end then rose in 114 ps and fell in 98 ps, with 195 ps from in to the far end (benches/spine.py, tt, schematic).

Note that with en low the first two stages still follow in. The line output is parked low whenever the driver is disabled, so this costs no standby current, but a toggling input draws about 57 uA at 500 MHz (benches/spine.py, tt, schematic).
