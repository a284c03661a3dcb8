# vcdl-band-coverage

## 1. Failure

The first line had an 8 uA floor in the V-to-I, starvers at twice the bias diode, a switching pair of pmos 1u and nmos 0.5u, and a 1.2 um square band unit. It met every figure at tt, but benches/vcdl.py (schematic) gave a band 0 delay of 1.13 ns at the window top at ss (limit 1.05 ns) and a band 3 delay of 2.22 ns at the window bottom at ff (limit 2.4 ns). At ss the band 1 delay at the window top was 1.7% above the band 0 delay at v_mid, so a band search could skip a band.

## 2. Cause

The floor carried 8 of the 11.7 uA at the window bottom (tt), so the current changed by only 2.3x over the window and each band spanned 1.8x in delay. A fit of delay against 1/I showed about 0.3 ns per line (tt) that does not scale with the starving current, most of it from the small switching pair. At ss that part grew to close to 0.5 ns, which widened the spread between the corners more than the band plan could cover.

## 3. Fix

The floor was cut to about 3.5 uA (rppd 0.5u x 330u), which raises the current swing over the window to about 3.1x at tt. The switching pair was widened so the starvers set the edges, the starvers were raised to 3.75x the bias diode to restore the speed, and the band unit grew to 1.45 um. The same bench (schematic) now gives 0.958 ns for band 0 at the top at ss, 2.52 ns for band 3 at the bottom at ff, and a worst band 1 top over band 0 mid of 0.943 (ss).
