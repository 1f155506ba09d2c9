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

The loop bench (`benches/loop.py`) works at 800 MHz (N = 16) and makes its runs at the corner it is given.

First it fits the blocks. The ring on its DAC, loaded as in the PLL (tile buffer, 100 fF, wire and the divider held in reset), is run at code 32 of bands 4 to 7, and the band whose code-32 point is nearest 800 MHz is taken. That band is then run at codes 0, 8, 16 and so on to 63, and again at the four codes next to the lock, because an 8-code chord was 0.06 % off the ring at typ. Every frequency comes from ck edges 40 to 52 after reset, and vtail is averaged over the same edges. A small deck times the divider's first fb edge after a release halfway between ck edges (its count of ck edges and its delay).

Two runs then go side by side.

- The settling run has the detector, counter, DAC and bias on transistors, the controller in SystemVerilog through d_cosim, and the real ring held in reset as the load on vtail and iref_sw. The ring and divider are replaced by an XSPICE oscillator at the fitted f(vtail) and a ripple counter by 16, whose edges are events (see the note "Fitted oscillator in the settling run"). The controller is built with a 32-cycle settle, so the loop closes on REF edge 36 with vtail at the preset, four codes from the fitted lock. The first FB edge is set 3 ns late, and the run stops 120 REF cycles after the loop closes. It is judged over its last 40 cycles: every FB edge within 1 ns of its REF edge and the mean frequency within 0.05 % of 800 MHz.
- The transistor run has the whole PLL on transistors, with the controller's outputs held as they are in lock (P = 16). It starts from a snapshot of the ring on its DAC at the upper code of the limit cycle (every ring node and vtail at a ck edge after edge 48, given as .ic), with the pre-counter cleared by the load. The ring runs 16 cycles with hold high, and its frequency is compared with the fit (`fit_error_pct`). The divider is then released halfway between two ck edges, and REF is placed so that the first FB edge comes 60 ps early, just past the dead zone, so that the first comparison borrows from the pre-counter at once. It lasts ten reference cycles, with 200 steps a ck cycle, and is judged on every FB edge within 1 ns, 16 ck edges between FB edges and the direction of every counted MODIFY pulse. Period jitter is taken over the whole judged window, and power over the same window.

`loop.locked` is 1 only when both runs show lock.

Figures of the `.ci/run` of commit 5b492e9 in a clean clone (schematic).

| figure | typ | slow | fast |
|---|---|---|---|
| band for 800 MHz, fitted lock code | 6, 52.12 | 7, 40.41 | 5, 47.63 |
| divider: ck edges to its first fb edge, ck-to-fb delay | 16, 314 ps | 16, 438 ps | 16, 227 ps |
| settling run: first error after the loop closes, and DIR | +3.14 ns, up | +2.73 ns, up | +2.77 ns, up |
| settling run: lock declared after the loop closed | 1.32 us | 1.46 us | 1.36 us |
| settling run: codes over the last 40 cycles | 52 to 53 | 41 to 42 | 48 to 49 |
| settling run: worst FB error over the last 40 cycles | 252 ps | 131 ps | -128 ps |
| settling run: frequency error over the last 40 cycles | +0.028 % | -0.009 % | -0.008 % |
| transistor run: start code | 53 | 41 | 48 |
| transistor run: ring with hold high against the fit (`fit_error_pct`) | 0.092 % | 0.082 % | 0.141 % |
| transistor run: first FB error, planned -60 ps | -77.5 ps | -68.5 ps | -62.9 ps |
| transistor run: worst FB error | -115 ps | 77 ps | 607 ps |
| transistor run: code steps down and up | 1, 1 | 0, 0 | 1, 1 |
| transistor run: MODIFY pulses, all in the right direction | 9 | 6 | 9 |
| period jitter, peak-to-peak over the ten cycles | 9.9 ps | 6.0 ps | 30.6 ps |
| power of the PLL at 800 MHz | 2.51 mW | 3.12 mW | 2.14 mW |

At slow the first two comparisons had FB 68 and 71 ps early and gave no MODIFY pulse, although the detector bench's dead zone at slow is 41 ps, so the code did not move in the ten cycles. At fast the FB error grew from -10 to +607 ps within three cycles after the first step down, and the ck period moved by 30 ps. Both are open and listed in `signoff/pending`. The fit at fast misses the 0.1 % that the loop's design review asks for.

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

CPU seconds of each bench run in the `.ci/run` of commit 5b492e9 on 8 cores (840 s of wall time, 5,123 CPU seconds in the benches), and of the block benches in their last runs. A second `.ci/run`, of commit bff0598, gave the same figures in 846 s of wall time and 86.7 CPU minutes in all (user time of the script and its children, which CI now prints).

| bench | typ | slow | fast | mismatch samples at typ |
|---|---|---|---|---|
| detector | 28 | 28 | 37 | 29 to 39 each |
| dac | | | | 23 to 25 each |
| ringdac (three decks side by side) | 345 | 333 | 357 | |
| loop, block fits | 359 | 337 | 345 | |
| loop, settling run | 419 | 401 | 423 | |
| loop, ring snapshot | 25 | 25 | 25 | |
| loop, transistor run (ten cycles, 200 steps a ck cycle) | 395 | 388 | 408 | |
| counter (own) | 223 | 199 | 242 | |
| divider (own) | 482 | 378 | 521 | |
| ring_step (own) | 14 | 14 | 13 | |
| detector_counter (own) | | 55 | | |
| ctrl_smoke (own) | 17 | 16 | 16 | |
| bias (own) | 15 | 13 | 14 | |

## Plots

`doc/plots/make_plots.py` makes both plots from the folders of a whole signoff run (`make plots`). The two below were made from the `.ci/run` of commit 5b492e9 and are schematic figures. The tuning curves are the ringdac bench's at codes 0, 32 and 63 of every band (and 48 and 54 of band 7). The lock transient shows that run's typ settling run and the ck periods of its typ transistor run.

![Tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)
