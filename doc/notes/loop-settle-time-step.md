# Settling run stops after the loop closes

In the first whole signoff run the settling run stopped with "timestep too small" (a step of 2.5e-22 s) at 2.80 us at slow, 80 ns after hold fell and the first errors reached the detector, and at 4.02 us at typ, after lock had been declared; the fast corner ran to its end. The failing nodes named by ngspice were ref and the supply, and a dump of an earlier collapse showed the MODIFY ring's ramps, whose threshold crossing stalls the step at about 0.12 V/ns with trap.

Two reruns were made. With gear the slow deck ran past 2.8 us, but the typ deck then stopped at 2.87 us (node sat_hi). With trap at trtol 1 instead of the xtrtol=7 that the loop decks set, the slow deck ran past 2.8 us; that rerun was ended at 2.83 us, before its end, so it is not known whether it would finish. Neither change is adopted: the settling run keeps trap with xtrtol=7, the form in which the whole run was made, and the loop rows at typ stay pending. The next attempt is a regenerative threshold on the MODIFY ramps and a settling run at trtol 1 to its end.

## Later attempts

After the repairs of the first loop's review (Schmitt triggers on the MODIFY ramps, the fitted ring and divider as XSPICE events, a controller that closes the loop on edge 36, a run that stops 2.4 us later), the settling deck was run again with trap at xtrtol=7. Each line is one run of the same deck with one change, schematic, loop bench of this session.

| corner | change | result |
|---|---|---|
| typ | step limit 200 ps, controller answering after 1 ns | reached its end (3.15 us) |
| slow | step limit 200 ps | reached its end |
| fast | step limit 200 ps | stopped at 3.036 us, cause unrecorded |
| fast | 200 ps, xmu=0.45 (damped trap) | stopped at 0.994 us |
| fast | 200 ps, gear | stopped at 2.675 us |
| fast | 200 ps, itl4=100 | stopped at 3.035 us |
| fast | step limit 100 ps | reached its end |
| typ | 100 ps, controller answering after 100 ps | stopped at 1.110 us, "trouble with node ref" |
| typ | same, itl4=100 | stopped at 1.110 us |
| typ | same, REF edges of 41 ps instead of 40 ps | passed 1.3 us, where the run was ended |
| typ | same, fb from one 160 ps bridge ramp | passed 1.3 us, where the run was ended |
| typ | same, rshunt=1e12 | passed 1.3 us, then reached its end in a full run |
| fast | 100 ps, rshunt=1e12 | reached its end |
| slow | 100 ps, rshunt=1e12 | reached its end |
| fast | 200 ps, rshunt=1e12 | stopped at 1.672 us |

A 1 ps change in REF's edge moved the failure away, so where the step collapses is close to chaotic, and a single clean run at one corner proves little. The settling run now steps at most 100 ps and sets rshunt=1e12, the only form of those tried that reached its end at all three corners. The detector's own decks use the same rshunt and a 0.2 ns step limit. The kit's PSP devices leave internal noise nodes that ngspice reports as singular at the operating point (n.xcore.xcounter.xcode0.xm3.nsg13_lv_nmos#NOI), which rshunt ties down. That this is the cause has not been shown.

## A collapse at slow, and the second step limit

With the ring benches started from the balanced point and the loop closed on REF edge 12, the settling run at slow (hand run `/work/runs/k20_loop_slow`, schematic) stopped with "timestep too small" at 3.011 us, 0.46 us before its end; typ and fast reached their ends. The same deck was then run at step limits of 80, 90 and 110 ps (`/work/runs/collapse`), and each reached its end (68,842, 63,987 and 57,315 time points). Because where the step collapses moves with any small change, the loop bench now makes both passes of the settling run again at the next limit of `SETTLE_RETRY_STEPS` when a run stops with the time step too small, keeps the collapsed run's log aside, and prints the limit that reached the end as `settle_step_ps`. Any other failure, or a collapse at the last limit, still fails the bench. A clean-clone `.ci/run` of commit 8fc0002 collapsed at slow at 100 ps again, at 3.2 us, and began both passes again at 80 ps, which would have added about 20 minutes to CI; it was stopped there. The first limit is now 90 ps, the one of the three that ended at slow with the fewest extra time points, and 80 ps follows it. Whether 90 ps reaches the end at typ and fast is known only from the `.ci/run` that follows.
