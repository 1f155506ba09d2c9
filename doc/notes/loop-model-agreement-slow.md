# Model agreement at slow

With the fine DAC's dump node the loop bench gave model_error_pct = 26.8 % at slow against the 20 % limit (10.5 % at typ, 8.5 % at fast). The row compares the model, started from the settling run's start, with the settling run's FB error on every REF edge of its first 1.5 us after hold falls, and takes the largest difference over the 3 ns start error. Three causes were found, two in the bench and one that the model leaves out. The bench's two are mended.

## The fitted ring was clamped above code 48

The settling run's oscillator takes its f(vtail) table from the ring on its DAC at the codes near the lock, and holds the frequency flat beyond the measured span. At slow the lock lies at code 40.0 of band 7, so the table stopped at code 48, 813.9 MHz, only 1.7 % above 800 MHz. An UP pulse of 3 ns lifts vtail by about 4 mV, past the code-48 level, and in the first six cycles vtail sat above it for 12 to 16 ns of every 20 ns REF period. The fitted ring then ran at the clamp. Its FB edge moved by a nearly constant 335 ps a cycle while the error fell from 3.7 to 2.0 ns, whereas the model's step shrank with the error as a proportional path should. That is the "model falls faster than the circuit from the first cycle", and it was there before the dump node as well, since both runs had the same table. Typ and fast have more codes above their lock (up to code 63) and were clamped less.

The fit now also measures the ring on its DAC with UP held at the highest table code and with DN held at the lowest one. At slow these give 916.4 MHz at 0.5688 V and 650.6 MHz at 0.4949 V, on the same slope as the codes (3.67 and 3.51 MHz/mV against 3.60 to 3.65 MHz/mV between codes 16 and 48), so the table covers every vtail that a pulse can reach.

## The start error depended on the ring's free phase

The fitted ring runs free from time 0 on the vtail that the circuit sets, so its phase at the divider's release comes from the whole start-up. The bench released the divider 15.5 ring periods (the mean over the ring's phase) before the planned first FB edge, so the first error could land anywhere within half a ck period of 3 ns, and a release could fall close to a ring edge. It did: with the dump node the first error was 3.72 ns instead of 2.71 ns, one ck period later, although only the DAC had changed. With the wider table alone the same deck gave 2.75 ns, with the release 209 ps from a ring edge, because the ring's start-up now followed the table below code 16. The fitted divider's own path was also 69 ps longer at slow than the divider delay that the bench assumed, because the kit buffer into fb is slower there.

The settling run now starts in two passes of the same deck. The first runs to just past the first comparison and writes the ring's edges and the release as events (eprvcd). The bench then finds the ring edge that must be the 16th counted one, moves every ring edge later by the remainder through the oscillator's initial phase, and releases the divider half-way between the two ring edges before the first counted one. The second pass is the settling run. The path delay is measured in the first pass, not assumed.

| corner | first error, first pass | first error, run | release to nearest ring edge | first pass CPU |
|---|---|---|---|---|
| slow | 3119 ps | 2996 ps | 619 ps | 87 s |
| typ | 2912 ps | 2989 ps | 606 ps | 70 s |
| fast | 3125 ps | 3014 ps | 595 ps | 72 s |

The run's edges are not exactly the first pass's moved by the shift, because the changed phase moves the solver's time points. The first error still comes within 14 ps of 3 ns, and the release lies within 30 ps of mid-way. With the proportional branch 10 % wider, the `.ci/run` of commit c299fcc gave first errors of 2882, 2850 and 2805 ps at typ, slow and fast, with the release 505, 471 and 428 ps from the nearest ring edge, so the second pass then missed the plan by up to 195 ps. The model starts from the run's own first error, so the row is not affected, and the cause of the larger miss has not been looked into.

## vtail was still rising when the loop closed

The settling deck finds its operating point by a 5 ns transient (optran), and the controller loads band 7 and the preset about 90 ns into the run. Both leave the DAC's cascode gate bias, the two weak-inversion diodes of the DAC block, well below its DC level (0.545 V at 300 ns against 0.604 V), and at slow it recovers with a time constant of about 200 ns. vtail follows it, and at 750 ns, when the loop closes, it was still 0.7 mV (1.5 codes) below the fit's vtail for the preset. The ring therefore ran at 804.3 MHz instead of 806.9 MHz. An .ic of the cascode node alone did not help, because the band step pulled it down again.

The settling deck now drives the band and preset lines from time 0 at the values that the controller will load, through the same kit buffers, and sets the bias and DAC nodes by .ic from an operating point of the fit circuit at the band and preset (66 nodes, 1.3 s of CPU). The controller's sequence is unchanged. At slow vtail is then 0.53876 V at 740 ns against 0.53879 V in the fit circuit.

## Runs

Loop bench at slow, schematic, on the tree with the dump node and the changes of this note. Each row adds one change to the row above. The first row is the run of the code-step note, before these changes. slow-3 is the final form of the bench and repeats slow-2 to the last digit.

| run | change | first error | model_error_pct (worst cycle) | settle CPU |
|---|---|---|---|---|
| code-step note | none | 3723 ps | 26.82 % (8) | 505 s |
| slow-1 | held UP and DN points in the table, two-pass start | 3000 ps | 18.89 % (10) | 61 + 477 s |
| slow-2 | band and preset from time 0, bias and DAC by .ic | 2996 ps | 13.03 % (11) | 87 + 518 s |
| slow-3 | none (final form) | 2996 ps | 13.03 % (11) | 97 + 570 s |

Typ and fast with every change, schematic, against the code-step note's runs:

| figure | typ before | typ | fast before | fast |
|---|---|---|---|---|
| model_error_pct (worst cycle) | 10.46 % | 6.15 % (8) | 8.49 % | 8.09 % (74) |
| settle_first_error_ps | 3401 | 2989 | 3128 | 3014 |
| settle_locked, settle_first_direction_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| settle_phase_worst_ps (last 40 cycles) | 107 | 177 | 347 | 353 |
| fit_error_pct | 0.001 | 0.001 | 0.015 | 0.015 |
| cpu_s | 1809 | 1795 | 1878 | 1885 |

The transistor run is unchanged, so its start from the review's item L2 (steady state, release between known ring edges) and its figures stay as they were. The settling run is still judged on its last 40 REF cycles (item L4), and it locks at every corner with every FB edge within 1 ns.

## What is left: the detector's reset pulse

After both repairs the circuit still falls about 2.5 MHz slower than the model in cycles 1 to 4 at slow, and the settling run locks on code 42 where the fit puts 40.0. The transistor run at slow showed the same (its ring in the loop ran about one code slower than on its DAC). Every comparison ends with UP and DN both high for the PFD's reset delay, 0.78 ns at slow (qup and qdn of the transistor run), and the model has no reset pulse.

A scratch deck in the loop bench's run folder drove the ring on its DAC (band 7, code 41, slow) with ideal pulses every 20 ns, frequency over edges 40 to 168:

| pulses every 20 ns | ring | shift | per unit of duty |
|---|---|---|---|
| none | 800.858 MHz | | |
| UP and DN together, 0.78 ns | 798.239 MHz | -0.327 % | -0.084 |
| UP alone, 2.78 ns | 813.051 MHz | +1.52 % | +0.110 (fit: 0.127) |
| DN alone, 2.78 ns | 784.223 MHz | -2.08 % | -0.149 (fit: 0.134) |

Short pulses are weaker up and stronger down than the 80 ns holds of the fit, about 0.35 ns of equivalent width each, and a reset pulse with both legs on pulls the ring down by 0.33 %, ten times what the difference of the fitted alphas gives. The charge of the tail DAC's UP and DN switches is the likely carrier, as for the fine DAC's code steps.

At slow the rest lies in the model. In a scratch copy of the plant, kept in the same run folder and not in the repository, the detector's state was held at "both" for t_rst = 0.78 ns after the second edge of every comparison (not while hold is high), with the drive factor 1 + k_pair and k_pair = -0.084 from the table above. Against the same slow-2 settling run:

| plant | model_error_pct at slow (worst cycle) |
|---|---|
| as in the repository | 13.03 % (11) |
| reset overlap, k_pair = -0.084 for 0.78 ns | 2.10 % (56) |
| short-pulse alphas (0.110 and 0.149) alone | 9.71 % (11) |
| short-pulse alphas and the overlap | 5.03 % (7) |

The same trial at typ and fast, with the overlap of qup and qdn from those transistor runs and the pulse pair on the ring on its DAC at the lock (band 6 code 52, band 5 code 47), against the typ-1 and fast-1 settling runs:

| corner | t_rst | ring shift of the pair | k_pair | model_error_pct, repository plant | with the overlap |
|---|---|---|---|---|---|
| slow | 0.78 ns | -0.327 % | -0.084 | 13.03 % (11) | 2.10 % (56) |
| typ | 0.548 ns | -0.225 % | -0.082 | 6.15 % (8) | 6.41 % (48) |
| fast | 0.398 ns | -0.184 % | -0.093 | 8.09 % (74) | 10.48 % (74) |

The reset overlap explains the slow corner's remaining difference, but at typ and fast it does not improve the figure, and at fast the late cycles of the limit cycle get worse. The change proposed to the model is a reset interval after each comparison (detector state "both" for t_rst after the second edge, drive factor 1 + k_pair), with t_rst from the detector's reset pulse and k_pair from the ring on its DAC with that pulse pair at each operating point, together with alphas fitted from pulses of the loop's width rather than 80 ns holds. It has not been made, because at fast the trial is not yet better than the model as it stands. The same reset pulse moves the circuit's lock by one to two codes at slow, which the model's limit-cycle figures do not carry.
