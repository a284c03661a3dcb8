# dll_spine_drv: first taper too slow

The first driver started with a NAND of in and en (1.5 um devices, the NMOS in series) and tapered through three inverters to a 26/13 um output stage. With 44 ohm spine segments, benches/spine.py at tt (schematic) gave 243 ps from in to the far end and a far-end rise of 177 ps, both above target. The series pull-down of the small NAND was the slowest stage, and the output stage was too weak for 400 fF.

The first stage became a plain inverter (4/2 um), the enable NAND moved to the third stage where its series pull-down is wide, and the output stage grew to 44/22 um. The spine segments were widened to 6 um, which gives 29 ohm each. The far end then rose in 114 ps and fell in 98 ps, with 195 ps from in to the far end (benches/spine.py, tt, schematic).

Note that with en low the first two stages still follow in. The line output is parked low whenever the driver is disabled, so this costs no standby current, but a toggling input draws about 57 uA at 500 MHz (benches/spine.py, tt, schematic).

## Stronger for the static phase error: tried, not taken in

The loop's static error at ss and 400 MHz was -29.7 ps in band 0 (loop bench, hand run, T/100). In lock the feedback receiver took 181 ps and the reference receiver 155 ps, because the spine's far end rose in 104 ps (20 to 80%) against 48 ps at the pad, and the receivers' delay grows with their input's edge; the detector saw its two inputs within 2 ps.

In a copy, the second, third and output stages of the driver were doubled (output 88/44 um, about 27 ohm) and the spine segments widened from 6 to 9 um (19 ohm each). benches/spine.py gave a far-end rise of 94 ps at ss and 71 ps at tt (10 to 90%), against 154 and 113 ps, with 5 ps more delay to the far end and 0.76 mW at tt against 0.54 mW, above the 0.55 mW that the plan gives the driver and the spine. The loop bench gave -5.6 ps at tt and 500 MHz, -6.7 ps at tt and 600 MHz, -0.9 ps at ss and 600 MHz, and -16.6 ps at ss and 400 MHz, still settling at the end of that run, with an exponential fit of its last 30 cycles ending near -13 ps (hand runs, T/100). The range margins stayed at 56 mV at ss and 59 mV at ff.

It is not taken in. In the CI run that followed, the ff loop runs with the faster far-end edges had taken 34 minutes of one core each and were still running after 41 minutes of wall time, against 27.6 and 26.8 minutes in the CI run of cac2f49, so the loop corners broke their 30-minute bound and CI its 45 minutes; the run was stopped. The change needs the ff loop to end within its bound first, for example with a driver only as strong as the static error needs.
