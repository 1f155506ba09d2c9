# Regenerative threshold on the MODIFY ramps

Each half period of the MODIFY ring is a starved 10 uA ramp on a cap_cmim, and each ramp used to end at a kit inverter's threshold, reached at about 0.12 V/ns. The inverter spent about a nanosecond in its high-gain region on every edge, drawing crowbar current, and T_g followed its threshold. The ramps were also where the time step collapsed: the detector bench at fast stopped in its first bisection run (8.07 ns, node nbias of the bias block) as the high-phase ramp reached its inverter, which is why the bench retried a collapsed run at trtol=2, and the loop's settling run stopped at a ramp crossing (see "Settling run stops after the loop closes").

Both kit inverters are now 6-transistor Schmitt triggers drawn in det_modosc. On slow1 the timed threshold is the rising one. While fast1 is high, MNfeed1 holds nmid1 up, so MNhigh1 conducts only when slow1 is a threshold above nmid1, and from there the loop through fast1 and MNfeed1 switches the output by itself. On slow2 the falling threshold is timed in the same way through MPfeed2 and pmid2. The other threshold of each trigger is crossed only by the unstarved reset, so its value does not matter. The feedback devices are minimum width and 1 um long. With 0.12 V/ns on the input (a characterisation deck of the trigger alone, 5 fF load), the thresholds and the current drawn before the rising one are:

| corner | rising threshold | falling threshold | supply current, input at 0.6 / 0.7 V | kit inv_1 at 0.6 V |
|---|---|---|---|---|
| typ | 0.77 V | 0.51 V | 6.2 / 12.6 uA | 10.8 uA |
| slow | 0.76 V | 0.46 V | 4.7 / 6.6 uA | 6.2 uA |
| fast | 0.79 V | 0.57 V | 9.5 / 19.8 uA | 18.9 uA |

Because the thresholds moved away from mid-supply, Cslow1 went from 7.3 um to 6.35 um square and Cslow2 to 6.4 um square, which brings the high and low phases to 5.0 and 5.05 ns at typ. The detector now has 225 transistors (12 added, 4 removed).

## Results

The bench now runs every deck at trap, trtol=1 and a 0.2 ns step limit, with no retry. The typ and slow rows come from `RAKKEL_CORNER=C python3 benches/detector.py` after `make netlists`, and the fast row from `signoff sim signoff/rakkel.toml detector --corner fast`. No run collapsed.

| corner | dead zone, REF / FB leading | MODIFY period T_g | high / low phase | pulses in 45 ns | bench CPU |
|---|---|---|---|---|---|
| typ | 31 / 30 ps | 10.10 ns | 5.0 / 5.1 ns | 5 | 35.0 s |
| slow | 40 / 41 ps | 9.18 ns | 4.65 / 4.5 ns | 5 | 37.7 s |
| fast | 22 / 22 ps | 9.98 ns | 4.9 / 5.1 ns | 5 | 49.2 s |

Signoff runs of typ and slow at the earlier 1 ns step limit gave the same dead zones, T_g of 10.07 and 9.07 ns, and 39.9 and 33.7 s, and their eight mismatch samples gave dead zones of 32 to 42 ps at typ and 44 to 57 ps at slow, with T_g of 9.77 to 10.77 ns at typ. The fast run's eight mismatch samples, at 0.2 ns, gave dead zones of 24 to 30 ps and T_g of 9.57 to 10.91 ns. The old ring, run through the same bench at the 1 ns limit and with no retry, gave 30 / 29 ps and 10.23 ns at typ in 40.4 s and 40 / 41 ps and 9.11 ns at slow in 33.3 s, so the CPU time is unchanged and the period spread between corners is about the same (the Schmitt thresholds track the supply much as the inverter's did). The datasheet lists 80 to 101 s for this bench, a difference that does not come from the ring. `RAKKEL_CORNER=slow python3 benches/detector_counter.py` moved the code 32 to 33 and back on all 8 cycles with dead zones of 40 and 41 ps in 55 s.

Over a gain run at typ the deck drew 122.9 uA on average during the 45 ns pulse train against 123.2 uA with the old ring, and 736 fC against 756 fC over the 6 ns around the first high-phase crossing. The trigger draws about as much current below its threshold as the inverter did, so the crowbar charge is about the same as before.

## What it does not fix

The regenerative threshold does not by itself stop the time step from collapsing. At the 1 ns step limit the new ring's fast signoff run stopped in the nominal gain run (47.2 ns, node hold) and in four of its eight mismatch samples (node nbias of the bias block), each about 3.6 ns into a high phase, while slow1 was still below its threshold. The detector and counter alternation deck at slow was also shifted to three other dead-zone pairs (43 / 41, 41 / 43 and 45 / 45 ps) and run at 1 ns with the old ring, the new ring and a new ring with stronger feedback (0.3 um by 0.13 um). Each of the three circuits ran two of the decks to the end and stopped on one:

| ring | collapse | node named |
|---|---|---|
| old inverters | 43 / 41 ps at 87.7 ns | iref_mod |
| Schmitt, 1 um feedback (built) | 43 / 41 ps at 67.4 ns | hold |
| Schmitt, 0.13 um feedback | 41 / 43 ps at 27.8 ns | pcasc of the bias block |

Every collapse came in the high phase before slow1 crossed its threshold, on a node that was static at the time. In the new ring's case, static nodes such as hold and back showed trap's step-to-step ringing (up to 19 mV on hold), the step then grew to the 1 ns limit across the onset of the switching, and the next step fell to 1.25e-21 s. With a 0.2 ns limit the three failing fast decks and the 43 / 41 ps alternation deck (old and new ring) all ran to their end, so the bench's limit is now 0.2 ns. The step limit, not the shape of the crossing, is what decided these decks. The loop's settling run was not rerun with the new ring.
