# Range margins against the loop's lock point

## 1. Failure

The lock-point margins of the range bench did not match the loop. range_fast_margin read 64.8 mV at ss from a band 0 table clocked at 400 MHz, while the loop bench at ss and 600 MHz (search mode, band 0 kept after the top test) settles at vctrl 0.776 V, 14 mV below the window top of 0.79 V. At ff and 400 MHz the loop keeps band 3 and settles at 0.416 V, 66.1 mV above the window bottom, against 58.5 mV on the range bench. The settled vctrl is the mean over the final 30 cycles of the loop's waveforms (0.775 to 0.777 V at ss, 0.415 to 0.418 V at ff). The loop figures come from the loop bench's search runs in the CI run of commit f08fe0e (schematic, T/100). The cells and the forward path are the same at commit 0f11159.

## 2. Tables at the rows' frequency

Each band's open-loop table is now clocked at its own reference, set by OPEN_MHZ in benches/loop.py and shared by the range bench and the model's band tables (model/characterise.py). The clocks are listed below.

| Band | Reference (MHz) | Figures read from it |
|---|---|---|
| 0 | 600 | fmax_mhz, margin_top_mv, reach and overlap with band 1 |
| 1 | 600 | reach and overlap with bands 0 and 2 |
| 2 | 400 | reach and overlap with bands 1 and 3 |
| 3 | 400 | fmin_mhz, margin_bottom_mv, reach and overlap with band 2 |

The worst reach ratio at every corner is that of bands 0 and 1, so both are read at the same reference, and bands 2 and 3 likewise. Bands 1 and 2 then meet at different references. Band 1's slow end and v_mid read shorter at 600 MHz than at 400 MHz at every corner, so that pair's overlap and reach err on the safe side. Each table keeps the seven points and the nine cycles a point, so a band at 600 MHz runs in two thirds of the simulated time. The bench's count of iterations times equations falls from 143.7 to 137.6 million at ss (2.85 to 2.58 CPU-minutes) and from 170.9 to 161.0 million at ff (3.38 to 3.31 CPU-minutes). range_figures.figures refuses a table whose band 0 is not clocked at 600 MHz or whose band 3 is not clocked at 400 MHz.

The range figures before and after are given below. Before is the CI run of commit 0f11159. After is `signoff sim signoff/dll.toml range --corner X` on the working copy of commit 0f11159 with this change (schematic in both).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmax_mhz | 828.9 | 833.0 | 621.8 | 625.2 | 1118.4 | 1119.5 |
| fmin_mhz | 302.5 | 302.5 | 294.4 | 294.4 | 334.0 | 334.0 |
| margin_top_mv | 325.2 | 335.4 | 64.8 | 78.5 | 487.1 | 490.8 |
| margin_bottom_mv | 135.2 | 135.2 | 248.3 | 248.3 | 58.5 | 58.5 |
| reach_ratio | 0.891 | 0.891 | 0.940 | 0.942 | 0.866 | 0.857 |
| overlap_pct | 90.6 | 87.6 | 84.2 | 78.4 | 91.8 | 91.8 |

Band 0 at ss reads 0.5 to 3% shorter at 600 MHz than at 400 MHz (1.600 against 1.608 ns at the window top, 2.603 against 2.680 ns at the bottom), and at tt and ff within 0.5% near the top. The reference is therefore not the cause, and reading band 0 at 600 MHz moves the top margin away from the loop, from 64.8 to 78.5 mV against 14 mV. The bottom margin is unchanged, because band 3 was already read at 400 MHz.

## 3. Cause

In lock the detector's inputs arrive together, rfb 0.75 ps after rref at ss and 3.9 ps after it at ff (loop waveforms as above), so the loop's forward delay is one period at its settled vctrl. The forward path held open loop at the same vctrl reads shorter. The hand runs below hold vctrl with an ideal source, arm once, and take the delay of every edge (working copy of commit 0f11159, schematic, T/50).

| Run | Pump | Forward delay (ps) | Loop (ps) |
|---|---|---|---|
| ss, 600 MHz, band 0, 0.776 V, benches/loop_forward.spice | parked | 1609 | 1667 |
| ss, 600 MHz, band 0, 0.776 V, dll_core, supply through 1 ohm and 1 nH | parked | 1597 | 1667 |
| ss, 600 MHz, band 0, 0.776 V, dll_core, supply through 1 ohm and 1 nH | enabled | 1586 rising to 1670 | 1667 |
| ff, 400 MHz, band 3, 0.416 V, benches/loop_forward.spice | parked | 2449 | 2504 |

The loop's own loads (checker, divider, load twin and wire estimates) do not explain the gap. With the pump enabled the delay grows over about 100 reference cycles and settles within 3 ps of the loop's. The line's pbias rises by 21 mV (0.453 to 0.475 V) and the pump's ibias falls by 32 mV over the same time. The pump's enabled switching, up and dn pulses of 140 and 134 ps each cycle in lock, therefore slows the line at a given vctrl by 55 to 70 ps. The open-loop tables park the pump and hold each point for nine cycles, so they never see it. Near the window top at ss the line moves only 0.83 ps per mV, so a gap of 58 to 70 ps costs the 64 mV between the range bench and the loop. Near the bottom at ff it moves about 7.7 ps per mV, so 55 ps costs 7.6 mV.

## 4. Fix

Not yet fixed. The margins are read at the frequency their rows name, but they still do not agree with the loop's settled vctrl. A table that agrees within a few mV needs the pump enabled and settled at each point, about 100 cycles a point against nine today, or a lock point taken from a short closed run at each range end. The pump's pull on the line's bias is also a design matter for the re-centring, because it moves band 0's lock point at ss by about 60 mV. The model's band tables carry the same clocks in model/characterise.py, but the committed tables were not regenerated with this change.
