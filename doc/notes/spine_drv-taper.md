# dll_spine_drv: first taper too slow

The first driver started with a NAND of in and en (1.5 um devices, the NMOS in series) and tapered through three inverters to a 26/13 um output stage. With 44 ohm spine segments, benches/spine.py at tt (schematic) gave 243 ps from in to the far end and a far-end rise of 177 ps, both above target. The series pull-down of the small NAND was the slowest stage, and the output stage was too weak for 400 fF.

The first stage became a plain inverter (4/2 um), the enable NAND moved to the third stage where its series pull-down is wide, and the output stage grew to 44/22 um. The spine segments were widened to 6 um, which gives 29 ohm each. The far end then rose in 114 ps and fell in 98 ps, with 195 ps from in to the far end (benches/spine.py, tt, schematic).

Note that with en low the first two stages still follow in. The line output is parked low whenever the driver is disabled, so this costs no standby current, but a toggling input draws about 57 uA at 500 MHz (benches/spine.py, tt, schematic), and 104 uA with the stronger driver of attempt 2 below.

## Stronger for the static phase error

The loop's static error at ss and 400 MHz was -29.7 ps in band 0 (loop bench, hand run, T/100, design of commit cac2f49). In lock the feedback receiver took 181 ps and the reference receiver 155 ps, because the spine's far end rose in 104 ps (20 to 80%) against 48 ps at the pad, and the receivers' delay grows with their input's edge; the detector saw its two inputs within 2 ps. The loop runs of the CI run of commit cdd4c45, the same design, show the same skew at every frequency of a corner: 25.5 ps at ss, 15.5 ps at tt and 7.2 ps at ff, with the far end rising in 103, 76 and 57 ps.

Attempt 1. The second, third and output stages of the driver were doubled (output 88/44 um, about 27 ohm) and the spine segments widened from 6 to 9 um (19 ohm each). benches/spine.py gave a far-end rise of 94 ps at ss and 71 ps at tt (10 to 90%), against 154 and 113 ps, with 5 ps more delay to the far end. The loop bench gave -5.6 ps at tt and 500 MHz, -6.7 ps at tt and 600 MHz, -0.9 ps at ss and 600 MHz, and -16.6 ps at ss and 400 MHz, still settling (hand runs, T/100). It was taken out again because the CI run that followed was stopped past 45 minutes with its ff loop runs at 34 minutes of one core. That cause was wrong. The same 40 cycles of the tt loop deck, run side by side on an idle machine, took 138 s with the stronger driver and 178 s without it, and the CI loop runs of both designs have the same number of time points within 2%: that CI run was slower throughout, its ss run included (33.3 minutes against 26.8).

Attempt 2, in the design. The driver of attempt 1 with the spine segments widened to 18 um (10 ohm each). benches/spine.py now also runs the reference receiver behind the pad (50 ohm, 80 ps edges, 50 fF, the same loads as the feedback receiver) and prints rx_skew_ps, the feedback receiver's delay on the far end's edge less the reference receiver's on the pad's. For the driver and spine of commit cdd4c45 it gave a far-end rise (10 to 90%) of 153.7, 113.2 and 84.4 ps and a skew of 24.3, 14.3 and 5.8 ps at ss, tt and ff; for attempt 2, 80.8, 57.8 and 42.3 ps and 7.7, 1.9 and -3.0 ps, with the delay from the driver's input to the far end unchanged within 3 ps (schematic). The driver and its spine draw 762 uW at tt against 539 uW, over the 0.55 mW that the plan gives them; the analog total stays under its 1.75 mW budget. Loop bench results are in doc/notes/loop-ss400-static-error.md.
