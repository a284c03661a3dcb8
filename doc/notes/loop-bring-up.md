# Bring-up of the closed loop

The loop was closed first on behavioural stand-ins of every cell (benches/stand_ins.spice), then the stand-ins were replaced by transistor cells a few at a time, with the loop locked at each step. All runs below are the loop bench at tt and 500 MHz, started about 350 ps late.

| Cells in transistors | locked | spe_ps | dj_pp_ps | Note |
|---|---|---|---|---|
| none | 1 | 0.8 | 5.7 | stand-ins only, T/200 |
| dll_rx, dll_spine_drv, dll_spine | 1 | 8.0 | 1.1 | T/200 |
| and dll_cp, dll_lf | 1 | 18.0 | 5.3 | T/200, stand-in detector |
| all ten | 1 | 3.3 | 0.47 | T/200, 250 cycles |

Two faults were met on the way. The first preset came out 237 ps late instead of 350 ps, because the open-loop table was interpolated linearly in delay on a 0.1 V grid while delay goes as one over a current that is nearly linear in vctrl. The table is now resampled in 1/D. Second, the stand-in line swallows pulses at the bottom of the window when the delay nears two periods, which broke pairing of edges by count over a long staircase. Each open-loop point now starts from an empty line and keeps the third edge after arming.

The stand-ins' jitter and phase error come from the 1 ps steps of their event-driven parts and say nothing about the transistor loop.
