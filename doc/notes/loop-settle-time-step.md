# Settling run stops after the loop closes

In the first whole signoff run the settling run stopped with "timestep too small" (a step of 2.5e-22 s) at 2.80 us at slow, 80 ns after hold fell and the first errors reached the detector, and at 4.02 us at typ, after lock had been declared; the fast corner ran to its end. The failing nodes named by ngspice were ref and the supply, and a dump of an earlier collapse showed the MODIFY ring's ramps, whose threshold crossing stalls the step at about 0.12 V/ns with trap.

Two reruns were made. With gear the slow deck ran past 2.8 us, but the typ deck then stopped at 2.87 us (node sat_hi). With trap at trtol 1 instead of the xtrtol=7 that the loop decks set, the slow deck ran past 2.8 us; that rerun was ended at 2.83 us, before its end, so it is not known whether it would finish. Neither change is adopted: the settling run keeps trap with xtrtol=7, the form in which the whole run was made, and the loop rows at typ stay pending. The next attempt is a regenerative threshold on the MODIFY ramps and a settling run at trtol 1 to its end.

## Outcome

The settling run now reaches its end at typ. Three things changed together, so the share of each is not known: the MODIFY ramps end at Schmitt triggers (see "Regenerative threshold on the MODIFY ramps"), the fitted ring and divider are XSPICE events instead of behavioural sources (see "Fitted oscillator in the settling run"), and the run is 2.5 us shorter. The detector's own decks needed a 0.2 ns step limit to stop collapsing, and the settling run already steps at most 200 ps, since that is its print step. The run keeps trap at xtrtol=7.
