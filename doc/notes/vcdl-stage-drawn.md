# Drawn delay-line stage and the line's real load

## 1. Drawing

One stage of the delay line, with its two band switches and three MIM units, is drawn by layout/dll_vcdl.py from the kit's PCells (SG13_dev: nmos, pmos, cmim, ntap1, ptap1) at explicit coordinates. The script writes build/layout/dll_vcdl_stage.gds and a row of eight stages placed at the stage pitch, build/layout/dll_vcdl_row.gds, which the whole line will reuse.

The stage is 5.2 um wide and 11.4 um high (59.3 um²), and the row of eight is 41.6 by 11.4 um (474 um²). The stage is a column between a vss rail at the bottom, with the substrate tap under it, and a vdd rail at the top, with the n-well tap. The six-finger NMOS starver sits above the vss rail and the six-finger PMOS starver below the vdd rail, each with its sources on its rail and its drains strapped on Metal1. Between them the inverter pair shares one vertical gate, and the two band switches sit beside the NMOS switch. The MIM units lie over the devices on Metal5 bottom plates tied to vss. Each top plate drops on TopMetal1 to a Metal5 island cut out of the bottom plate and on down to its switch through Metal3. Every net that leaves the stage runs across it on its own Metal2 track or Metal1 rail, so that eight stages abut with no wiring between them. in enters at the left edge and out leaves at the right edge on the same track, where it meets the next stage's in.

The ports are listed in the table below.

| Port | Layer | Track (um from the cell's bottom) | Runs |
|---|---|---|---|
| vss | Metal1 | 0 to 0.5 | full width |
| nbias | Metal2 | 1.985 | full width |
| band0 | Metal2 | 2.9 | full width |
| band1 | Metal2 | 3.31 | full width |
| in | Metal2 | 5.8 | left edge to the gate |
| out | Metal2 | 5.8 | drains to the right edge |
| pbias | Metal2 | 8.3 | full width |
| vdd | Metal1 | 10.4 to 11.0 | full width |

## 2. Checks

`make stage` draws both cells, runs `signoff run layout/dll_vcdl_stage.toml` and `signoff extract` on them and prints the node loads. The configuration is of kind analog on ihp-sg13g2 and is kept in layout/ because it is run by hand until the whole line is drawn. LVS compares against layout/dll_vcdl_stage.spice, which layout/stage_schematic.py writes from spice/dll_vcdl.spice without the stage's wire estimate (cwire_out), because LVS refuses ideal capacitors. The same file holds the row as the line's own eight stage instances.

At commit b1c6ffd signoff gave SIGNOFF PASS for both cells. DRC found no error in the kit's deck, LVS matched every device, net and size, and the one row of the configuration, line_node_load (the largest extracted load on a line node between two stages, at most 2.5 fF), read 2.250 fF. The bound lies a tenth above the load measured here, so that a redraw which loads the line node more than the runs below assume fails the row.

## 3. Extracted loads

The extraction holds capacitance only (Magic, through `signoff extract`). Each line node is taken from the row, where it is the out of one stage joined to the in of the next, as it will be in the line. Capacitance to another node is taken to ground, except that to the line nodes on either side, which swing the other way and is counted twice. The table below gives each node's load against the schematic's estimate (`python3 -m benches.stage_loads`, commit b1c6ffd).

| Node | Estimate in spice/dll_vcdl.spice | Extracted |
|---|---|---|
| Line node (n1 to n7) | 1.5 fF (cwire_out, a stage) | 2.248 fF (2.240 to 2.250) |
| sn, starved NMOS drain | none | 1.482 fF a stage |
| sp, starved PMOS drain | none | 1.586 fF a stage |
| cap0, band 0 top plate | none | 1.659 fF a stage |
| cap1, band 1 top plate | none | 1.884 fF a stage |
| pbias | 3 fF (cwire_pbias, whole line) | 14.553 fF, eight stages |
| nbias | 3 fF (cwire_nbias, whole line) | 14.734 fF, eight stages |
| band0 | none | 15.354 fF, eight stages |
| band1 | none | 13.434 fF, eight stages |

Of the line node's 2.248 fF, 1.616 fF is the out side of a stage and 0.630 fF the in side of the next (single-stage extraction). The design review's estimate of 10 fF on a drawn stage output is near the stage's whole wiring (11.8 fF), most of which lies on the supplies, the bias and band tracks and the starvers' drains. Each band capacitor's top plate carries about half a unit (3.4 fF) of wiring, which widens the band steps.

The schematic carries a second estimate on every MOS device. The kit's MOS models take pre_layout = 1 by default, which lengthens the gate overlap (lov) by 9 nm on sg13_lv_nmos and 8.85 nm on sg13_lv_pmos and the charge length (dlq) by 20 and 30 nm. The extracted netlist sets pre_layout = 0 and leaves the device's wiring to the extraction. In a hand ngspice operating point of one sg13_lv_nmos (w 1.5 um, l 0.13 um, ss, 125 C, VGS = VDS = 0.6 V) the gate capacitance is 0.499 fF with pre_layout = 1 and 0.325 fF with pre_layout = 0. The junction areas that the PCells draw equal the model's defaults for every device on the line node.

## 4. Range at ss

The range bench was run at ss three times. The first run is the schematic with its estimates (`make range CORNER=ss`, commit b1c6ffd). The other two come from `make stage_range CORNER=ss` on working copies of commit b1c6ffd, which differ from it only in spice/dll_vcdl.spice. In the first copy the estimates are replaced by the extracted loads of section 3, and the devices keep pre_layout = 1 ("schematic with extracted stage loads"). In the second the extracted stage netlist replaces the stage subcircuit, with its own devices and every coupling capacitor ("extracted stage"). The bias leg, enable and output park stay as in the schematic in all three. The results are compared in the table below.

| Figure at ss | Schematic, estimates | Schematic, extracted stage loads | Extracted stage |
|---|---|---|---|
| Band 0 at the window top (ps) | 1608.3 | 1669.6 | 1464.7 |
| Change against the estimates | | +61.3 ps (+3.81%) | -143.6 ps (-8.93%) |
| margin_top_mv (limit 50 or more) | 64.8 | -3.7 | 198.6 |
| reach_ratio (limit 1 or less) | 0.940 | 0.961 | 0.968 |
| fmax_mhz (limit 600 or more) | 621.8 | 598.9 | 682.7 |
| fmin_mhz (limit 400 or less) | 294.4 | 296.5 | 309.1 |
| overlap_pct (limit 10 or more) | 84.2 | 81.0 | 79.7 |

With the extracted loads on the schematic's devices, band 0's top is 61.3 ps (3.81%) slower, and the fast end misses both range_fast_margin and range_high. With the extracted stage itself, which is what signoff simulates once the line's layout is listed, band 0's top is 143.6 ps (8.93%) faster. The speed-up comes from the devices' pre_layout allowance, which the extracted wiring does not give back. Hand runs of the eight stages alone (dll_vcdl of commit b1c6ffd driven by a step, band 0, vctrl 0.79 V, ss, input rising) gave 887 ps through the schematic, 755 ps through the schematic without cwire_out, 591 ps through the extracted devices without their wiring and 754 ps through the extracted stage.

## 5. Range at ff

Because the extracted stage is faster everywhere, the slow end at ff was run in the same way (`make range CORNER=ff` and `make stage_range CORNER=ff`, commit b1c6ffd and its working copies). The table below gives the results.

| Figure at ff | Schematic, estimates | Schematic, extracted stage loads | Extracted stage |
|---|---|---|---|
| Band 3 at the window bottom (ps) | 2993.8 | 3048.2 | 2753.5 |
| margin_bottom_mv (limit 50 or more) | 58.5 | 89.7 | 28.7 |
| fmin_mhz (limit 400 or less) | 334.0 | 328.1 | 363.2 |
| reach_ratio (limit 1 or less) | 0.866 | 0.894 | 0.914 |

On the extracted stage, band 3's lock point at 400 MHz lies 28.7 mV above the window bottom at ff, which misses range_slow_margin.

## 6. Room for the re-centring

The re-centring must be done on the extracted stage (the "extracted" copy of `make stage_range`), not on the schematic with new wire estimates, because the two move band 0's top in opposite directions. On the schematic's devices the drawing costs band 0's top 61.3 ps (3.81%) at ss. On the extracted stage band 0's top gains 143.6 ps (8.93%) at ss and band 3's bottom gains 240.3 ps (8.03%) at ff. The room to be left is therefore at the slow end. The line must be made slower by enough to bring band 3's lock point at 400 MHz at ff from 28.7 mV back above 50 mV, and band 0 at ss has 198.6 mV below the window top to spend on it. The figures above cover the eight stages only. The bias leg, enable and output park add their own wiring when the whole line is drawn, and the range rows at 600 MHz asked for by the design review are not part of these runs.
