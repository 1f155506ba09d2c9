# Detector operating point and bias line

The first bench deck needed source stepping and about 1400 Newton iterations for its operating point, 6 s of each 20 s run, because the DIR latch settled at its metastable point with both nodes at 0.59 V. Hold now also clears the DIR latch through a nor3 gate, so DIR is low and defined after hold, and it forces the MODIFY ring's gate latch idle (see the note Hold and the MODIFY ring), so the benches need no nodeset.

A bisection run stopped with "timestep too small" on iref_mod. The switch edges of the starved stages couple through the gate capacitance of the current-source devices onto the bias lines, which the bias block drives only as a current. Each bias line now has an 8 um by 8 um cap_cmim to its rail.

With the bias block in the deck, one typ bisection run stopped with "timestep too small" on the bias block's nbias node, although every bias node was steady to 0.1 mV in that run, and two of eight mismatch samples stopped the same way on iref_mod. Both benches now set abstol to 1e-11 A, which the microampere bias currents allow, and rshunt to 1e12 ohm, which adds at most about 1 pA a node. A run whose time step still collapses is retried once with trtol=2 and says so on stderr; in the eight-sample run at typ, three samples needed that retry once and all eight finished.
