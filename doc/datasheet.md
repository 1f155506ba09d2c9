# Rakkel datasheet

Rakkel multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 and drives one tile with 400 to 800 MHz. It is a pulse-stream coded PLL on IHP SG13G2 with 1.2 V sg13_lv devices: the phase error becomes a number of MODIFY pulses, a saturating up/down counter keeps their sum as a 6-bit code, and a current DAC turns the code into the tail current of a three-stage differential ring. The detector's UP and DN pulses switch 17 % of the DAC current in and out of the ring, which gives the proportional path. This page states what is built and measured so far. Every figure here comes from the schematic, simulated with junction areas and estimated wire loads; nothing is drawn or extracted yet, and the phase-domain model is not built yet.

## Ports

| port | direction | meaning |
|---|---|---|
| ref | in | 50 MHz reference, CMOS |
| ck | out | 400 to 800 MHz clock to the tile, sized for an sg13g2_buf_8 input and 100 fF |
| rst_n | in | asynchronous reset of the controller, active low |
| op_n[2:0] | in | N = 8 + 2 op_n |
| op_band[2:0], op_preset[5:0] | in | band and code loaded at start-up |
| p_acq[1:0], p_lock[1:0] | in | pre-counter setting while acquiring and in lock (01: P = 4, 10: P = 16) |
| locked | out | lock declared by the controller |
| code_seen[5:0] | out | last code read from two agreeing samples |
| VDD, VSS | supply | 1.2 V within 5 % |

The five-point register block (OP0 to OP4, CTRL and STATUS) is not built yet. Until it is, the controller takes one operating point from the op_* inputs.

## Start-up

The controller runs on REF. Edges below are REF rising edges counted from the first one after rst_n rises; each output changes just after the edge named.

| step | edge | ring_rst | hold | load | div_rst | psel |
|---|---|---|---|---|---|---|
| reset | rst_n low | 1 | 1 | 1 | 1 | 01 |
| bias settles, band and preset loaded | 3 to 127 | 1 | 1 | 1 | 1 | p_acq |
| ring starts | 128 | 0 | 1 | 1 | 1 | p_acq |
| divider released and loop closed on one REF edge | 132 | 0 | 0 | 0 | 0 | p_acq |
| lock declared | 32 agreed cycles within two codes, no saturation | 0 | 0 | 0 | 0 | p_lock |

The 128 cycles are 2.56 us. The bias bench ramps VDD from zero in 1 us with its real loads, and its three currents settle within 2 % in 18, 22 and 13 reference cycles at typ, slow and fast, and in 19 at slow process and -40 C (schematic, `benches/bias.py` run at each corner by hand).

## Results against the specification

Figures are those of the signoff run named in each table, on the schematic. A row marked pending is listed in `signoff/pending` with its reason.

The table of every specification row, with the run that made each figure, is at the top of the README; it is not repeated here.

## Loop runs

The loop bench (`benches/loop.py`) makes three runs at each corner. First it fits the blocks: the ring on its DAC at codes 0, 16, 32, 48 and 63 of the band whose code-32 point is nearest 800 MHz, and the divider's ck-to-fb delay. The settling run then has the detector, counter, DAC and bias on transistors, the controller in Verilog through d_cosim, and the ring and divider replaced by an oscillator fitted to those runs; it starts four codes away from the fitted lock code with a 3 ns phase error and runs 5.5 us with trap, of which the controller's start-up takes the first 2.7 us. The transistor run has the whole PLL on transistors with the controller's outputs held as they are in lock; it starts on the upper code of the limit cycle with a cleared pre-counter, so the first DN pulse changes the code, and lasts ten reference cycles after the first FB edge. Lock means that over the last cycles (20 in the settling run, 10 in the transistor run) every FB edge lies within 1 ns of its REF edge and the mean output frequency is within 0.05 % of N times 50 MHz; `loop.locked` is 1 only when both runs show it.

Signoff run of commit 0f83d33 in a clean clone (schematic). A dash marks a figure the run did not reach.

| figure | typ | slow | fast |
|---|---|---|---|
| band chosen for 800 MHz, fitted lock code | 6, 48.9 | 7, 34.5 | 5, 45.6 |
| divider ck-to-fb delay | 315 ps | 438 ps | 227 ps |
| settling run, end | stopped at 4.02 us | stopped at 2.80 us | 5.5 us |
| settling run, lock declared after hold fell | 1.02 us | - | 1.00 us |
| settling run, code at the end | 51 to 52 | - | 48, span 1 |
| settling run, worst FB error over the last 20 cycles | 295 ps (to 4.02 us) | - | 405 ps |
| settling run, frequency error over the last 20 cycles | 0.10 % (to 4.02 us) | - | 0.2 ppm |
| transistor run, preset code | 49 | 35 | 46 |
| transistor run, code changes | 1 (49 to 48) | 1 | 1 |
| transistor run, MODIFY pulses and their direction | 9, all right | 9, all right | 10; the one at -7 ps, inside the dead zone, counted up |
| transistor run, mean output frequency | 793.1 MHz | 791.9 MHz | 795.9 MHz |
| transistor run, FB error at the last cycle | +1.04 ns | +1.61 ns | +0.61 ns |
| period jitter (noiseless, peak-to-peak) | 27.7 ps | 18.9 ps | 20.9 ps |
| power of the PLL at 800 MHz | 2.50 mW | 3.10 mW | 2.14 mW |

The transistor run starts on the upper code of the fitted limit cycle, but the fitted ring on its DAC runs about 0.6 % faster than the ring inside the PLL, so the run starts below the code that the loop needs and its integral path, at P = 16, cannot catch up within ten cycles. The settling run at fast shows the same offset: it settled on code 48 where the fit put 45.6. The next loop run is to start the transistor run from the settling run's code and phase, as the plan intended; that puts the two runs in sequence and the loop bench at about an hour a corner.

The period jitter of these runs includes the pull-in after the ring's start and the code step, so it is not yet the limit cycle's figure that the row asks for.

The period jitter is that of a noiseless run: it is the limit cycle of the code and the proportional kicks, not random jitter. Random jitter is to be estimated in the model from .noise and the impulse sensitivity function, which is not built yet.

## Block benches of our own

These benches are run by hand (`make blocks CORNER=...`) and are not part of CI, because together they take about 20 CPU minutes a corner. Figures are from their last runs on the current netlists.

| bench | what it shows | typ | slow | fast |
|---|---|---|---|---|
| counter | functional checks (load, carries, saturation, P = 1, 4, 16) | 77 of 77 pass | 77 of 77 pass | 77 of 77 pass |
| counter | shortest MODIFY period that counts | 2.0 ns | 3.0 ns | 1.6 ns |
| divider | functional checks (N = 8 to 16 at 0.8 and 1.1 GHz, first edge N cycles after release) | 52 of 52 pass | 52 of 52 pass | 52 of 52 pass |
| divider | ck-to-fb delay | 324 ps | 449 ps | 241 ps |
| ring_step | replica pole, settling after a tail step | 88 MHz, 8.4 ns | 98 MHz, 9.5 ns | 89 MHz, 8.6 ns |
| detector_counter | errors of alternating sign at t_dz + 10 and + 100 ps, P = 1 | not run | code alternates on all 8 cycles | not run |
| ctrl_smoke | controller sequence through d_cosim | 27 of 27 pass | 27 of 27 pass | 27 of 27 pass |
| bias | start-up from VDD = 0 | 18.2 cycles | 22.4 cycles | 13.1 cycles |

The crossings of the specification's ranges (slow and cold, fast and hot at low supply) were run once for the bias, dac and divider benches and are in their notes; they were not run for the ring, detector and counter.

## CPU time

CPU seconds of each bench run in the signoff run of commit 0f83d33 on 8 cores (whole run 2,332 s of wall time), and of the block benches in their last runs.

| bench | typ | slow | fast | mismatch samples at typ |
|---|---|---|---|---|
| detector | 80 | 90 | 101 | 72 to 95 each |
| dac | | | | 72 to 101 each |
| ringdac | 340 | 316 | 356 | |
| loop, block fits | about 140 | about 140 | 141 | |
| loop, settling run | stopped | stopped | 1,809 | |
| loop, transistor run (ten cycles, 200 steps a cycle) | about 1,700 | about 1,700 | 1,681 | |
| counter (own) | 223 | 199 | 242 | |
| divider (own) | 482 | 378 | 521 | |
| ring_step (own) | 14 | 14 | 13 | |
| detector_counter (own) | | 155 | | |
| ctrl_smoke (own) | 56 to 61 | 52 | 50 | |
| bias (own) | 15 | 13 | 14 | |

## Plots

`doc/plots/make_plots.py` makes both plots from the folders of a whole signoff run (`make plots`); the two below were made from the signoff run of commit 0f83d33 and are schematic figures. The tuning curves are the ringdac bench's at codes 0, 32 and 63 of every band. The lock transient shows that run's typ settling run, which stopped at 4.02 us, and its typ transistor run.

![Tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)
