# chk: searched window edges in a paused transient

## 1. Failure

The checker bench walked the feedback through every phase error from 50 ps up, one reference cycle each, so most of its cycles lay between a window edge and the flag threshold and bore on no figure. The bench now searches each edge on the same ladder. It pauses its transient in ngspice's pipe mode after each searched error, reads the flags, and extends the PWL sources with the cycles that follow before the run resumes (`alter` of the sources' PWL vectors). Three faults showed up while the searched walk was brought up, two in hand runs of the nominal sample at tt and one in the signoff runs at ss (schematic).

The first run ended in 21 s, but only the source corners given before the first pause were time points of the waveform. Every later edge was stepped over at the 33 ps step limit.

With that mended, the lag window at 400 MHz read 130 ps against 140 ps in the linear walk. The 140 ps lag failed when it came right after a failing 150 ps, and passed in the linear walk, where it came after a passing 130 ps.

The walk read lag_ok 0.8 T and lead_ok 0.5 T after the edge. At ss and 600 MHz three of the ten mismatch samples stopped the bench, because the registered pass of a 210 ps lag (twice) and of a 140 ps lead disagreed with the flag that the walk had followed.

## 2. Cause

A PWL source schedules its next corner as a breakpoint only when the run passes one of its corners. Once the run is past the last corner of the vector, the source schedules nothing more, and corners added to the vector later are never scheduled.

At the window edge the lag flop samples the end of the XNOR glitch within its setup time, and there its outcome depends on the state it held before. The linear walk reached each lag error from a passing cycle and each lead error, coming down from half a period, from a failing one.

Near the window edge a sampler also resolves late. At ss and 600 MHz lag_ok settles about 0.65 T after its edge even away from the edge (note "chk: pass register on the falling edge missed lag_ok at ss", section 2), so a marginal flag can still move after 0.8 T.

## 3. Fix

Each source gets a spare corner at its present level, 40 ps or more after every pause. The run reaches it after the pause, and the source then schedules the corners added during the pause. The bench fails unless every corner of both sources is a time point of the waveform.

The walk still follows lead_ok or lag_ok at once, but the cycle after a searched error pauses as well and reads pass, which then holds the registered result of that error. The search takes that result in place of the early flag and goes on where it changes the bracket. The bench fails if a pass flag read from the waveform disagrees with the one the walk took.

A searched lag follows a passing cycle and a searched lead a failing one. Where the search left the other state, a cycle at zero error or at a 300 ps lead goes first, and its flags are not read. Edges that lie within a fraction of a picosecond of a ladder error can still read one ladder step apart from the linear walk, in either direction, as a maximum step of 100 ps instead of 33 ps did in the linear walk.
