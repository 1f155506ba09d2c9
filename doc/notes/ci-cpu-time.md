# CI's CPU time against its 200-minute target

The clean-clone `.ci/run` of commit 191f32e took 558 CPU minutes and 5,798 s of wall time, against targets of 200 CPU minutes and 45 minutes. Two causes were found: the host of that run, and the work itself. One cut was made, and one more was tried and not kept.

## The host

The same benches, run by hand on this machine (8 cores), took far less CPU time than in that CI run:

| run | CI of 191f32e (CPU s) | by hand here (CPU s) | what else ran beside it here |
|---|---|---|---|
| detector, typ | 102 | 60 | nothing |
| detector, typ, under `signoff sim` with its 10 other runs | | 59 to 78 each | 11 detector runs and one loop bench |
| ringdac, typ | 1167 | 582 | one model bench |
| model, typ (fit 835, noise 380) | 2246 | 1285 | one ringdac and one loop bench |
| loop, typ | 4937 | 3180 | up to two other loop benches |

Load on this machine does not explain the gap. One ringdac deck of 30.4 CPU s alone took 31.8 s on average with five copies at once and 34.4 s with thirteen copies beside three other ngspice runs (16 runs on 8 cores), 13 % more. So CPU seconds here depend on the host by up to a factor of about 2, and a CI figure is compared with the target only together with the hand-run figures of the same commit.

## The work

Summed from the hand runs above and the CI run's counts, the rakkel configuration needs about 290 CPU minutes on this machine. Most of it is the loop bench at three corners, the model bench at three corners and again at three for the planted fault on the proportional branch (that fault's row, bandwidth_low, is judged at every corner), and the ringdac bench at three corners and two crossings. The single largest run is the loop's settling run, 890 to 1110 CPU s at typ.

| part | CPU s at typ | runs in CI |
|---|---|---|
| loop bench, before the cut below | 3180 | 3 |
| loop bench, after it | 2438 | 3 |
| model bench (fit 835, noise 380 at typ only) | 1285 | 3, and 3 more in the fault |
| ringdac bench | 582 | 5 |
| detector bench | 60 | 16 (corners, crossings, 8 samples, fault) |

## Cut made: the loop's model fit in one band

The loop bench compares the model with its circuit runs in one band, but fitted the model's whole band table, 21 ring decks of the other seven bands. The model's parameters may now hold a table for some bands only (`Parameters.fitted_bands`). The band search, the band move and the plant's start state stay within those bands, and a band without a table is refused where it is used. The loop bench fits the model in its own band, and its fit runs that band's codes 0, 32 and 63 for it. At typ (hand runs `/work/runs/loop_typ2` before, `/work/runs/loop_typ_b` after) the model fit went from 483 to 104 CPU s and the block fits from 554 to 596. Every printed figure of the bench was the same to its last digit: model_error_pct 6.52971, locked 1, period jitter 9.18928 ps.

## Cut made: the block fits' ring sweeps without the held divider

The loop's block fits ran every ring sweep with the divider held in reset on ck, as in the PLL. The divider has about as many devices as the ring and its DAC together. One sweep deck of the typ fit (`fit_codes0`, codes 0 and 24 of band 7) took 69.4 CPU s with the divider and 31.0 s with the ringdac bench's one-inverter stand-in, and the ring ran 0.0097 % faster at code 0 and 0.0006 % at code 24 (`/work/runs/divload`). The sweeps now keep the ck wire and take the stand-in. The operating point for the settling run, the snapshot for the transistor run and the divider timing keep the divider.

## Scheduling in CI

signoff starts benches in the order of the rows in the limits file, so the loop bench, whose rows come after the detector and DAC samples, started 9.5 minutes into the spec check of the `.ci/run` of commit 6aeeb93, and its chain of runs (block fits, the settling run's first pass, the settling run) set the end of that check at 2,481 s. Its block fits took 9 minutes there against 4.5 on a quiet machine. The `.ci/run` of commit 5fe380a gave signoff one and a half benches a core, and every bench but the loop ran its ngspice at niceness 10, so that the loop would start earlier and its runs take the cores first. The planted fault on the proportional branch runs the model bench two corners at a time after the spec check (1,092 s for the faults in that run), so the model fit now runs four decks at once on 8 cores.

The `.ci/run` of commit 5fe380a, with all of this, took 3,181 s against 3,602 s, and 369 CPU minutes against 338. The faults took 754 s, with the three model benches at once. The loop's block fits took 2.8 minutes. But the loop bench still started 9 minutes into the spec check: the short detector and DAC runs ahead of it shared the cores with the ringdac and model benches at the same niceness. The spec check took 2,396 s, and the load of up to 32 runs on 8 cores raised each bench's CPU time by about a fifth (the settling run 1,110 to 1,345 s at typ, ringdac 600 to 754 s, the model bench 1,348 to 1,605 s). That load made the CPU time worse and the wall time better, and neither target is met. The `.ci/run` of commit 9412c61 went back to one bench a core, with the niceness and the four model-fit decks kept: 3,101 s and 331 CPU minutes, the spec check 2,224 s and the faults 846 s, with the same figures. The loop bench started 12 minutes in. `.ci/run` stays at one bench a core.

## Tried and not kept: the transistor run at 100 steps a ck cycle

The transistor run takes 200 steps a ck cycle. At 100 (hand run `/work/runs/loop_typ_s100`, typ) it took 412 CPU s against 811, but the figures moved. The period jitter rose from 9.19 to 10.56 ps against a 12 ps limit. The start code moved from 22 to 23, because the fit's step correction follows the same step. model_error_pct rose from 6.5 to 12.3 %. Which part of the jitter comes from the coarser step was not separated, so the run keeps 200 steps.

## Cut made: ring runs from the balanced point, and the loop closed on REF edge 12

Every ring run timed edges 40 and later after reset release, because the release kicked vcas and the ring took about 40 cycles to settle. Started from its balanced operating point by a 150 ps reset pulse, the ring is as settled from edge 20 on (note "Ring benches started from the balanced point"), so ringdac's, the model fit's, the loop fit's and the noise estimate's ring runs are about a third shorter. The loop bench's controller closes the loop on REF edge 12 instead of 36 (note "Loop closed before vtail reached the preset"), which takes about 60 % of the time points off the settling run's first pass and 8 % off the run. The model fit runs its two ends in two decks and its table in four. The settling run steps at most 90 ps, because at 100 ps it collapsed at slow with the new fit, and makes both passes again at 80 ps after a collapse (note "Settling run stops after the loop closes").

The `.ci/run` of commit c3c18ed took 3,136 s and 334.9 CPU minutes, with the spec check at 2,429 s and the faults at 666 s, against 3,101 s, 331 minutes, 2,224 s and 846 s for commit 9412c61, with the same rows met. The ring runs made about a third fewer time points, but runs whose work had not changed took 17 to 38 % more CPU time in that run (the transistor run 1,045 s against 826 s at typ, the detector bench 79 s against 61 s, logic 151 s against 129 s), while the detector bench alone on the idle machine afterwards took 60 s, as by hand before. So the load of that run, not the host, raised every run's CPU time, and what in the load did it was not found. Scaled by the unchanged runs, the work fell by about a fifth. The faults took 180 s less, because the model fits are shorter. The spec check took 205 s more: the loop bench again started 12 minutes in, behind the detector and DAC samples, and its settling run took 1,359 s at typ against 1,165 s with 8 % fewer time points.

## Cut made: the short benches and the model's noise runs in parallel

A `.ci/run` that stopped part-way (commit 07b7c36, folder kept outside the project) shows when each bench of the spec check started and ended, from the times of its log files. The model benches at three corners and the ringdac benches held six of the eight places from the start, so the detector and DAC samples went through the other two, at 130 to 195 s of wall time each against about 60 CPU s, and the loop benches started only after the last DAC sample, about 700 s in. Their chain then took 1,240 to 1,310 s and set the end of the check. The planted faults run one after another after the spec check: the logic bench alone for the inverted band search (about 220 s), the detector at three corners, and the model bench at three corners.

The benches ahead of the loop and in the faults now spread their own work over more runs at once, which leaves their CPU time as it was:

| bench | change | wall time before, after (by hand at typ, machine shared with one other bench) | figures |
|---|---|---|---|
| dac | its 146 operating points in four decks at once, the two step runs beside them | 64 s, 22 s | every figure the same but the supply sensitivity at band 7, which moved from 0.0965483 to 0.0965636 %/% with the points in another order in their deck, within ngspice's convergence tolerance |
| logic | the controller built once, its 23 case groups in four Icarus runs at once | 169 s, 70 s | the same to the last digit (`/work/runs/s24/logic1` and `logic2`) |
| model | the noise estimate's ngspice runs and, at typ, the supply step start right after the fit and go beside the model's sweeps | 414 s after, no run before on the same load | the same as the clean-clone `.ci/run` of commit cf0029b to the printed digits (jitter 19.806 ps, bandwidth 2.114 to 2.640 MHz at typ) |

The logic bench's figures are each the worst of the groups that write them, so a figure written by several runs keeps its largest. The DAC's supply points are taken at the nominal and the raised supply in one group, so that both come from the same deck.

The clean-clone `.ci/run` of commit 6abf866, alone on the machine, took 2,902 s against 2,911 s for commit cf0029b, and 315.2 + 1.6 CPU minutes against 297.0 + 1.4, with the same figure in every row. The faults took 854 s against 942 s (the logic fault about 100 s, the detector's about 70 s, the model's about 760 s). The spec check took 2,005 s against 1,926 s, because the loop benches still started 672 s in: the DAC samples took 47 to 75 s of wall time each, but the detector's corners and samples, still one deck after another, took 130 to 256 s each beside the niced ringdac and model runs, and they are ahead of the loop in the limits file. Every bench's CPU time rose by a few per cent beside the added parallel runs (the loop benches 2,286 to 2,389 s against 2,252 to 2,365 s). So this attempt missed both targets too. What it leaves is the detector's bisection, the next bench ahead of the loop, whose seven decks depend on one another.

The clean-clone `.ci/run` of commit 1221719, alone on the machine, added the controller's flow bench (423 CPU s) and two logic cases, and took 2,520 s and 274.9 + 1.5 CPU minutes (spec check 1,752 s, faults 733 s), with the same figure in every row of the loop. Its benches of unchanged work took 7 to 14 % less CPU time than in the run of commit f4f20aa, so this run's state of the host, not a change of work, brought the wall time under 45 minutes. The 200-minute target is still missed by about a third.

The `.ci/run` of commit 8ffa121 on record took 6,549 s and 717 + 3.5 CPU minutes (spec check 4,686 s, faults 1,798 s), close to CI's 120-minute stop, with its loop bench at slow stopped 9 minutes in. In its clean-clone run on this machine ringdac took 885 to 1,321 CPU s at each of six points, where it now also runs the controller's band search on the shorted and settled band filter, the loop bench 4,572 and 4,838 s at typ and fast, and the model bench 2,711 to 3,389 s, of which the noise estimate 911 to 1,565 s. The noise estimate now runs at typ alone, where its row is judged; at slow and fast it gave figures for information only, and it ran there twice in each CI, in the spec check and in the three model benches of the planted proportional-branch fault, about 3,700 CPU s in all.

## What is left

The 200-minute target needed about a third less work than the configuration asked for before the balanced start; after it, about a fifth less still, and the CPU time that CI measures moves by up to a third with the load, so the target is met only with margin. The 45-minute target needs the spec check's CPU time over 8 cores, about 32 minutes, plus the faults, so it needs less work too, or the loop bench's rows ahead of the samples' rows in the limits file, which is locked. What remains is needed by a row: the settling run's 160 cycles after the loop closes (see the note on the settle window), the model fit at every corner for the bandwidth rows and their fault, and the ringdac bench at the two crossings. The ring decks themselves were looked at. Starting the count at edge 30 instead of 40 after a reset release left the ring up to 0.17 % fast at slow, band 7, code 63 (`/work/runs/settle_probe`); the balanced start above replaced that release. Driving the static code bits from ideal sources instead of kit buffers saved only 1.5 % of one deck at typ (`/work/runs/prof`), so it was not done. Two larger parts wait on the ring's control redesign: with a quiet, fast-settling control the ring runs could start earlier still, and with random jitter met, the model fault could move the jitter row, which is judged at typ alone, instead of the bandwidth row, which runs the model bench at all three corners (about 50 CPU minutes).
