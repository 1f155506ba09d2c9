# Random jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient, so we estimate the random jitter at the 800 MHz point in pieces. The ring's own phase noise comes from its impulse sensitivity function (ISF), measured with charge kicks in a transient, and from `.noise` of one stage held at points of its cycle. The DAC and bias reach the ring through two static nodes, vtail and vbp, whose noise `.noise` gives directly. The loop's transfers then turn both into jitter. Every figure on this page is such an estimate, and the reference is taken as ideal. `rakkel/noise.py` does all of it and prints the CPU time it used.

## Ring

The ring runs on its DAC and bias exactly as in the ringdac bench, at the band and code that ringdac's band search picks for 800 MHz from its tuning table. One transient carries 37 kicks on stage 2, each a triangular current pulse of 1 fC and 10 ps: twelve phases of the cycle on each of three kinds of node (an output, the pair's common source `tail` and the cascode's source `ctail`), and one repeat of the first kick at 2 fC. A second transient has the same sources at zero current, so both runs share their breakpoints. The kicks are placed from the period and the ck edge FIRST_EDGE + 4 (the 24th) of a shorter run with the same sources at zero current, because the breakpoints alone move the ring's numerical period by about 0.05 %. The phases step by the golden section of a cycle, which keeps them spread if the period is slightly off, and the first kick and its repeat sit 0.45 of a cycle after a ck edge, where the output's ISF is flat at typ. Kicks are nine cycles apart, and a kick's lasting shift is the change in the mean offset between the two runs' ck edges over the four edges from five cycles after it to the next kick, counting ck edges from the 20th as ringdac does. That gives dφ/dq at each phase, and Γ is dφ/dq times the node's q_max, the node's capacitance (from a 100 MHz AC run of the held deck below) times its swing.

For the device noise, the unkicked run's waveforms give the voltage of every node of stages 2 and 3 at 16 instants of one cycle. A separate deck holds those nodes with ideal sources and puts a 0 V ammeter in the drain of each transistor of stage 2, so `.noise` of each ammeter (through a 1 ohm current-controlled source) is that device's short-circuit noise current at that instant. Each spectrum from 1 kHz to 1 GHz is fitted as white plus flicker (S = a + b/f). A device between nodes d and s sees Γ_d − Γ_s, with the supplies, vtail, vcas and vbp at zero. The other output of the stage takes the measured output's ISF half a cycle later. Then, with g = dφ/dq,

| part | coefficient | phase noise |
|---|---|---|
| white | W = 3 · Σ over devices of mean(g² · a) | L(f) = W / (8π² f²) |
| flicker | F = 3 · Σ over devices of mean(g · √b)² | L(f) = F / (8π² f³) |

which is the relation of Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators) with cyclostationary sources, the flicker part going through the ISF's dc value. The factor 3 counts the stages, which we take as alike.

## DAC, bias and supply

With the ring held in reset, `.noise` gives the spectra of vtail (the DAC's master node, with its cap_cmim, so τ is already in it) and of vbp (the replica's output). The ring's gains to both come from pairs of short transients with 0.5 uA pushed into and out of each node, and the supply gain from two transients at ±2 % of VDD. vbp follows vtail through the replica (about −0.86 mV per mV on the ring on current-source loads, hand run of `python3 -m rakkel.noise` at typ, and about −2 mV per mV on the symmetric-load ring before it), so a third `.noise` takes a behavioural source, the frequency change (∂F/∂vtail at fixed vbp) · v(vtail) + (∂F/∂vbp) · v(vbp), as its output. The noise that vtail and vbp share, mostly the bias core's, then adds or cancels with its true sign. vtail alone, with the gain that includes the replica's response, is printed as a check.

The static supply gain is only the low-frequency end of the supply's path. A supply step on the ring on its DAC (the ring_supply bench, see the ring's page) shows a kick in the first nanoseconds and a slower overshoot that comes from the DAC. At typ, where the row is judged, the model bench runs that step at its own 800 MHz point and fits it (`rakkel/supply.py`), so the supply reaches the ring through H(s) = static + Σ a·sτ/(1 + sτ). At slow and fast it prints only `supply_static_ps_per_mv`, the figure of the static gain alone.


The same `.noise` run also splits the frequency noise by device. With a summary at every point (the optional last argument of `noise`), ngspice keeps each device's output spectrum in the noise1 plot, and the deck writes that plot to `frequency_devices.raw`. Each device's spectrum already carries its own path to the ring, so the bias core's part is what is left after its noise on vtail and on the swing reference has cancelled. The devices' noise is independent, so their variances add. Each device is put in a source by its instance path.

| source | instance paths | part |
|---|---|---|
| vtail path | xdac.xtail | DAC tail (master, its mirrors and cap) |
| | xdac.xband | band mirrors |
| | xdac.xfine | fine DAC |
| | xbias | bias core |
| replica and vbp | xring.xreplica | vbp diode, its master copies and the cascode bias |
| other | xring.xstage1 to 3, xring.xbuffer | ring stages held in reset |
| | the bench's buffers, loads and the noise input | bench |

A device under any other path stops the run, and so do per-device spectra that do not add to the total within 3 % at every frequency, or jitter variances that do not add to the DAC and bias jitter within 3 %. The "other" source comes to about 0.1 ps and is left out of the budget.

## Jitter by source

`jitter_by_source(inputs, error_transfer, vco_transfer, f_low=10e3, f_high=25e6)` integrates from 10 kHz to 25 MHz. The ring's phase noise goes through error_transfer, 1/(1 + L), and the DAC and bias through vco_transfer, the output timing per unit of fractional frequency at vtail, both from the linear part of the model (rakkel/model.py). The total is the root-sum-square of the two. `dac_by_source` takes every device's spectrum through vco_transfer and adds the variances by source, by part and by device. The supply figure is the jitter for 1 mV rms of white supply noise spread over the same band, through vco_transfer, so a regulator can be sized from it. `write_csv` writes phase noise of the ring, the DAC and bias together, the vtail path and the replica and vbp, free-running and in the loop, and the total in the loop. doc/plots/phase_noise.py plots it.

The model bench runs the estimate at typ, where the row is judged, and at slow and fast for information, at the fitted lock of its 800 MHz point (N = 16, the code rounded to the nearest DAC setting). The stored preset is not used, because it is only where the loop starts, and on the current netlists it puts the ring at 768 MHz at typ and 735 MHz at slow. It prints jitter_rms_ps, jitter_ring_ps, jitter_dac_ps, jitter_vtail_ps, jitter_replica_ps and jitter_bias_ps (the bias core, which is part of the vtail path). The noise step costs about 320 CPU seconds a corner (two transients of about 116 s each carry most of it), and the per-device split adds about 3 seconds to the bias deck.

## Results

Runs of `python3 -m rakkel.noise --tuning <ringdac run>/tuning.csv` on the schematic netlists of commit 9f9fdec, with two workers (run folders typ, slow and fast under /work/runs/noise). The tuning tables come from ringdac bench runs on the same netlists (/work/runs/n13/ringdac_typ, /work/runs/n13/ringdac_slow and /work/runs/noise/ringdac_fast). Jitter is at the ring's frequency with the model's linear part at its nominal parameters (2.02 MHz bandwidth). The first-order rows use a first-order loop of 2 MHz instead.

| figure | typ | slow | fast |
|---|---|---|---|
| band, code | 7, 35 | 7, 55 | 7, 16 |
| ring frequency (MHz) | 800.59 | 799.78 | 800.49 |
| ring L(1 MHz) (dBc/Hz) | −86.3 | −89.6 | −85.8 |
| ring L(1 MHz), white part only | −91.3 | −93.8 | −91.4 |
| Γ rms / dc, output | 1.106 / 0.502 | 0.840 / 0.287 | 1.144 / 0.637 |
| Γ rms / dc, tail | 0.232 / 0.107 | 0.131 / 0.043 | 0.298 / 0.171 |
| Γ rms / dc, ctail | 0.0107 / 0.0045 | 0.0156 / 0.0049 | 0.0098 / 0.0055 |
| q_max output / tail / ctail (fC) | 83.8 / 21.1 / 1.00 | 92.8 / 20.8 / 2.74 | 82.6 / 22.8 / 0.80 |
| kick linearity, 2 fC against 1 fC | 6.2 % | −1.7 % | 6.2 % |
| vtail noise at 10 kHz / 1 MHz (nV/√Hz) | 231 / 63 | 293 / 76 | 190 / 52 |
| vbp noise at 10 kHz / 1 MHz (nV/√Hz) | 431 / 115 | 486 / 127 | 376 / 97 |
| gain to vtail / vbp (MHz/mV) | 7.60 / −7.75 | 4.53 / −4.14 | 9.36 / −9.94 |
| DAC and bias L(1 MHz), free-running (dBc/Hz) | −68.9 | −71.4 | −69.5 |
| supply gain (MHz/V) | 188 | 300 | 47 |
| ring jitter (ps rms) | 20.4 | 13.8 | 22.0 |
| DAC and bias jitter (ps rms) | 124.5 | 87.3 | 119.6 |
| vtail path (ps rms) | 102.4 | 72.9 | 97.3 |
| of which bias core / band mirrors / DAC tail / fine DAC (ps rms) | 86.1 / 41.8 / 34.2 / 12.4 | 60.1 / 30.5 / 25.9 / 9.4 | 79.6 / 42.3 / 34.6 / 12.2 |
| replica and vbp (ps rms) | 70.0 | 47.6 | 68.9 |
| ring in reset and bench (ps rms) | 0.09 | 0.08 | 0.07 |
| source variances over the DAC and bias variance | 0.992 | 0.993 | 0.994 |
| vtail alone (ps rms) | 106.0 | 77.1 | 107.8 |
| total (ps rms) | 126.2 | 88.4 | 121.6 |
| ring / DAC and bias, first-order loop (ps rms) | 14.5 / 84.6 | 9.8 / 59.2 | 15.7 / 81.7 |
| supply (ps rms per mV rms) | 9.33 | 14.87 | 2.32 |
| CPU (s) | 321 | 314 | 326 |

The model bench's own loop is fitted at each corner, and in it the same noise gives the figures below (model bench runs model_typ, model_slow and model_fast under /work/runs/noise for the fitted loops, whose N = 16 locks are the band and code above).

| model bench figure (ps rms) | typ | slow | fast |
|---|---|---|---|
| jitter_rms_ps | 108.4 | 87.4 | 101.7 |
| jitter_ring_ps | 17.3 | 13.8 | 18.2 |
| jitter_dac_ps | 107.0 | 86.3 | 100.1 |
| jitter_vtail_ps | 88.5 | 71.5 | 81.9 |
| jitter_replica_ps | 59.5 | 47.8 | 57.1 |
| jitter_bias_ps | 75.1 | 58.7 | 67.4 |

These model bench runs still took the stored preset (band 7 code 22) for the noise, which gave 107.6, 88.2 and 102.2 ps. The table above combines their fitted loops with the noise runs at the lock, as the bench computes it. A rerun of the model bench at typ with the lock (run folder model_typ_lock) gave the typ column to the digit shown, with 340 CPU seconds for the noise step.

Every source misses its budget at every corner (ring 8 ps, vtail path 5 ps, replica and vbp 7 ps, total 12 ps at typ), and the total misses the 15 ps row by a factor of 6 to 8. The vtail path carries about two thirds of the DAC and bias variance and the replica one third. The largest devices at typ are listed below (root-sum-square shares).

| source | largest devices (ps rms at typ) |
|---|---|
| vtail path | bias core M5 59.1, M3 35.0, M1 26.0, R1 21.6; master M14 23.6; band mirror M8 22.9 |
| replica and vbp | load 48.6, tail 29.4, level shifters 16.0 and 15.9, amplifier output 13.7, swing mirror 13.2 |

The bias core is the largest single part, although its noise reaches vtail and the swing reference alike. The cancellation holds at low frequency only. At typ the bias core's part of the frequency noise falls to 200 Hz/√Hz at 100 kHz and then rises to 460 Hz/√Hz between 1.6 and 2.5 MHz, right at the loop's bandwidth. That points to vtail and vbp answering a change of the reference current with different delays. Matching the two paths' responses, or filtering the reference current ahead of both, is where the vtail path had most to gain. The slow corner is the quietest, because the output's ISF has a smaller dc value there (0.29 against 0.50) and the ring's gains to vtail and vbp are 0.53 to 0.60 times those at typ. At typ and fast the doubled kick is 6 % off linear, against the 5 % the estimate flags. The noise-ring-phase-noise and noise-dac-bias notes give the causes and the changes that would fix them.

### With the reference filters

The tables above are of the ring before its references were filtered. The band DAC's input and the replica's swing mirror were then put behind 7 kHz low-passes, which filter the bias core's noise on both paths alike. The replica's mirror has since gone with its amplifier, and the DAC's filters are those of the DAC's page. The model bench at typ on the netlists of commit d85f287 (run by hand, folder /work/runs/check/model_typ) gives the figures below, and the stand-alone estimate at the model's nominal loop went from 135.2 to 99.1 ps on the same ring (folders /work/runs/n13/noise_typ and /work/runs/filt/noise_typ).

| model bench figure at typ (ps rms) | before the filters (commit 9f9fdec, swing resistor 34u) | with the filters |
|---|---|---|
| jitter_rms_ps | 108.4 | 82.8 |
| jitter_ring_ps | 17.3 | 18.2 |
| jitter_vtail_ps | 88.5 | 49.4 |
| jitter_replica_ps | 59.5 | 63.8 |
| jitter_bias_ps | 75.1 | 14.5 |

The bias core's share fell fivefold, and the replica and vbp are now the largest source. What is left of the vtail path is the band mirrors after the filter, the master and the fine DAC.

![Phase noise by source at typ](../plots/phase_noise.png)

The plot in the datasheet is made from the phase_noise.csv that the model bench wrote at typ in the `.ci/run` of commit 29762f7, where the model's fitted linear part gives the loop's transfers. Dashed lines are free-running, solid lines in the loop of the model's linear part, and the shaded band is the jitter integration band. That plot predates the split and shows the DAC and bias as one curve. The script now draws the vtail path and the replica and vbp apart, from a table of the new form such as the one in the typ run above.

## Caveats

- At some phases an output kick's shift decays by about a third over six cycles before it settles, so the window catches all but a few percent of it, and the linearity check compares the first five cycles after each of the two kicks instead.
- Twelve phases resolve the ISF only roughly. Five typ runs that differed in where the kicks fell or in the time step (100 or 200 steps a cycle) gave L(1 MHz) from −84.0 to −85.2 dBc/Hz and Γ rms of the output from 1.06 to 1.28.
- The ISF is the shift five to nine cycles after a kick. A kick on tail or ctail also disturbs vcas, vbp and vtail, and in a single-kick run about 15 % of a tail kick's shift came back over the following 15 cycles. The tail and ctail terms may therefore be high by that much below about 10 MHz.
- The integrator at 100 steps a cycle moves single ck edges by about ±150 fs against each other, a pattern that comes from the time grid. Averaging over four edges leaves up to about ±100 fs, some 3 % of a typical 3 ps shift. The step is kept off a whole fraction of the period, because a step commensurate with the period locks the ring to the grid.
- Stage 2 stands for all three stages. Stage 3 also drives the buffer and stage 1 carries the reset device. The second output's ISF comes from half-cycle symmetry, which holds to 4.5 mV of a 0.36 V swing at typ.
- vcas noise, the buffer, divider and tile load, and the reference are not in the estimate. The replica's amplifier is, through vbp.
- The supply transfer is measured at typ only. Its three terms miss the shape of the kick's first few nanoseconds, which lie above the band.
- vco_transfer carries the replica pole of vtail's path (90 MHz in the nominal model), which the supply's own path does not have. It lowers the supply's path by 4 % at 25 MHz and by less below.
- Where L(f) is above about −30 dBc/Hz (free-running, below about 20 kHz) the small-angle form is not valid. The loop suppresses that region, and only the loop's curves are integrated.
