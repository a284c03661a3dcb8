# Loop operating point

The first closed-loop deck with every cell in transistors found no DC solution at tt. The solver returned NaN on every node, although each cell reached its own operating point in its block bench. Gmin and source stepping did not help.

The cause is a set of nodes that only capacitors and off transistors reach, such as the band capacitor plates behind open switches, which leave the DC matrix singular once the cells are joined. The loop decks now set `rshunt=1e12`, which puts 1 Tohm from every node to ground. On vctrl that is 0.6 pA, a droop of 0.4 mV/ms on the filter, far below the pump's leakage.
