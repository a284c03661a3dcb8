# pfd: offset from the order of the detect stack

## 1. Failure

With the outputs gated in their last stage, up was about 1 ps narrower than dn at zero phase error (-0.8 ps at tt and -1.1 ps at ss, benches/pfd.py, schematic). At ss the transfer at -5 ps came out at -7.2 ps, outside the 2 ps tolerance.

## 2. Cause

The both-high detect was a single NMOS stack with qu at the top and qd at the bottom. The two flop outputs saw different loads and a different coupling from the falling reset node, so the up path was slightly slower than the dn path.

## 3. Fix

The stack is split into two halves of half the width, one with qu on top and one with qd on top. The offset at zero phase error fell to 0.2 ps or less at tt, ss and ff on the same bench.
