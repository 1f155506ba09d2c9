# Rakkel datasheet

Rakkel multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 and drives one tile with 400 to 800 MHz. It is a pulse-stream coded PLL on IHP SG13G2 with 1.2 V sg13_lv devices: the phase error becomes a number of MODIFY pulses, a saturating up/down counter keeps their sum as a 6-bit code, and a current DAC turns the code into the tail current of a three-stage differential ring. The detector's UP and DN pulses switch 17 % of the DAC current in and out of the ring, which gives the proportional path. This page states what is built and measured so far. Circuit figures come from the schematic, simulated with junction areas and estimated wire loads, since nothing is drawn or extracted yet. Loop dynamics come from the phase-domain model, fitted at each corner by its own block simulations, and random jitter is an estimate from .noise and the impulse sensitivity function. Each table names its run and its source.

## Ports

The IP is the analog core of `spice/rakkel.spice` with the controller of `rtl/rakkel_ctrl.sv`, which runs on REF.

| port | direction | meaning |
|---|---|---|
| ref | in | 50 MHz reference, CMOS |
| ck | out | 400 to 800 MHz clock to the tile, sized for an sg13g2_buf_8 input and 100 fF |
| rst_n | in | asynchronous reset of the controller, active low |
| reg_address[3:0], reg_write_data[11:0], reg_write | in | register port, taken on the REF rising edge |
| reg_read_data[11:0] | out | register port, registered: the addressed register after the next REF edge |
| strap_n[2:0], strap_band[2:0], strap_preset[5:0] | in | OP0 after reset |
| strap_p_lock[1:0], strap_auto_band, strap_calibrate | in | CTRL's P in lock, auto band and calibrate after reset |
| locked | out | lock declared (STATUS bit 0) |
| status[7:0] | out | the STATUS register |
| VDD, VSS | supply | 1.2 V within 5 % |

## Registers

A write is taken on the REF edge at which reg_write is high. Addresses 7 to 15 read 0 and ignore writes.

| address | register | bits | field | after reset |
|---|---|---|---|---|
| 0 to 4 | OP0 to OP4 | 11:9 | N code, N = 8 + 2·code | OP0 from the straps, the others 0 |
| | | 8:6 | band | |
| | | 5:0 | preset (counter code loaded on a mode change) | |
| 5 | CTRL | 2:0 | operating point select (5 to 7 select OP0) | 0 |
| | | 3 | go, cleared when taken | 0 |
| | | 4 | calibrate, cleared when taken | strap_calibrate |
| | | 5 | auto band | strap_auto_band |
| | | 7:6 | P in lock (01: 4, 10: 16) | strap_p_lock |
| 6 | STATUS, read only | 0 | lock | 0 |
| | | 1 | loss of lock, held until the next go | 0 |
| | | 2 | busy | 1 |
| | | 3 | cal_fail | 0 |
| | | 6:4 | band in use | 0 |

A write with go moves to the selected point. With calibrate set in the same write, the controller first runs the band search (counter held at code 32, FB counted over 64 REF cycles in each band, nearest count taken) and then stores the locked band and code in that point. With auto band set, the controller may move the band by itself: once after a calibration whose code lies outside 9 to 54, after a failed lock, and after a loss of lock. A target that no band reaches sets cal_fail. The rules are explained in the document "Controller", sections Band search to Centring.

## Start-up and mode change

Edges are REF rising edges, counted from the first one after rst_n rises for the start-up and from the edge that takes the write of go for a mode change. Every output changes just after the edge named.

| step | edge | ring_rst | hold | load | div_rst | P |
|---|---|---|---|---|---|---|
| reset | rst_n low | 1 | 1 | 1 | 1 | 4 |
| bias settles, OP0 loaded from the straps | 3 to 127 | 1 | 1 | 1 | 1 | 4 |
| ring starts | 128 | 0 | 1 | 1 | 1 | 4 |
| divider released and loop closed on one edge | 132 | 0 | 0 | 0 | 0 | 4 |
| lock declared | 164 or later | 0 | 0 | 0 | 0 | P in lock |
| mode change: new N, band and preset loaded | 1 after go | 0 | 1 | 1 | 1 | 4 |
| divider released and loop closed | 5 after go | 0 | 0 | 0 | 0 | 4 |
| lock declared | 37 or later after go | 0 | 0 | 0 | 0 | P in lock |

Lock is declared when the agreed code stays within a window of five codes for 32 cycles without saturation. The 128 cycles of the start-up are 2.56 us. The bias bench ramps VDD from zero in 1 us with its real loads, and its three currents settle within 2 % in 18, 22 and 13 reference cycles at typ, slow and fast, and in 19 at slow process and -40 C (schematic, `benches/bias.py` run at each corner by hand). A band search adds 80 REF cycles (1.6 us) for each band searched.

## Results against the specification

Figures are those of the signoff run named in each table, on the schematic. A row marked pending is listed in `signoff/pending` with its reason.

The table of every specification row, with the run that made each figure, is at the top of the README; it is not repeated here.

## Loop runs

The loop bench (`benches/loop.py`) works at 800 MHz (N = 16) and makes its runs at the corner it is given.

First it fits the blocks. The ring on its DAC, loaded as in the PLL (tile buffer, 100 fF, wire and the divider held in reset), is run at code 32 of bands 4 to 7 (ck edges 8 to 20 are enough to pick a band), and the band whose code-32 point is nearest 800 MHz is taken. That band is then run at the codes of 0, 8, 16 and so on to 63 that lie within 20 of the estimated lock, and again at the four codes next to the lock, because an 8-code chord was 0.06 % off the ring at typ. These frequencies come from ck edges 40 to 52 after reset, and vtail is averaged over the same edges. One more deck runs the lock code at the transistor run's time step, and the table is scaled by the difference. A small deck times the divider's first fb edge after a release halfway between ck edges (its count of ck edges and its delay).

Two runs then go side by side.

- The settling run has the detector, counter, DAC and bias on transistors, the controller in SystemVerilog through d_cosim, and the real ring held in reset as the load on vtail and iref_sw. The ring and divider are replaced by an XSPICE oscillator at the fitted f(vtail) and a ripple counter by 16, whose edges are events (see the note "Fitted oscillator in the settling run"). The controller is built with a 32-cycle settle, so the loop closes on REF edge 36 with vtail at the preset, four codes from the fitted lock. The first FB edge is set 3 ns late, and the run stops 120 REF cycles after the loop closes. It is judged over its last 40 cycles: every FB edge within 1 ns of its REF edge and the mean frequency within 0.05 % of 800 MHz.
- The transistor run has the whole PLL on transistors, with the controller's outputs held as they are in lock (P = 16). It starts from a snapshot of the ring on its DAC at the upper code of the limit cycle (every ring node and vtail at a ck edge after edge 48, given as .ic), with the pre-counter empty. The ring runs 16 cycles with hold high, and its frequency is compared with the fit (`fit_error_pct`). The divider is then released halfway between two ck edges, and REF is placed so that the first comparison lies 60 ps past the detector's zero on the DN side, so that it borrows from the pre-counter at once. It lasts ten reference cycles, with 200 steps a ck cycle, and is judged on every FB edge within 1 ns, 16 ck edges between FB edges and the direction of every counted MODIFY pulse. Period jitter is taken over the whole judged window, and power over the same window.

`loop.locked` is 1 only when both runs show lock.

Before the transistor run, a short deck measures the detector's own skew, the delay between a REF edge and the divider's FB edge at which the detector sees no error (FB leaves the divider's output flip-flop with a slow edge, 252 ps at slow against 35 ps for REF). The first error is planned 60 ps past that point, on the code above the lock, with the pre-counter empty (set by .ic on the counter's latches with load low), so that a step each way falls inside the ten cycles. The scaling of the fit by a deck at the transistor run's time step removed the 0.14 % fit error that fast had shown. While both runs go, the model is fitted at the corner (`fit.corner_parameters` at N = 16) and started from the settling run's start state, and `model_error_pct` is the largest difference between the model's and the settling run's FB error on every REF cycle of the first 1.5 us after the loop closes, as a share of the 3 ns start error.

Figures of the `.ci/run` of commit 828cab1, on the netlists with the fine DAC's dump node (schematic, and model for the last two rows). The `.ci/run` of commit 29762f7, before the dump node, gave the figures in brackets where they differ by more than rounding.

| figure | typ | slow | fast |
|---|---|---|---|
| settling run: first error after the loop closes, and DIR | +3.40 ns, up | +3.72 ns (+2.71), up | +3.13 ns (+2.93), up |
| settling run: lock declared after the loop closed | 1.42 us | 1.54 us | 1.40 us (1.54) |
| settling run: code and span over the last 40 cycles | 53, 1 | 42, 2 | 48, 1 |
| settling run: worst FB error over the last 40 cycles | 107 ps (176) | -343 ps (-136) | 347 ps (537) |
| settling run: frequency error over the last 40 cycles | -107 ppm | -441 ppm | +184 ppm |
| detector skew, REF to FB | 46.0 ps | 64.8 ps | 30.7 ps |
| transistor run: start code | 52 | 41 | 48 |
| transistor run: ring with hold high against the fit (`fit_error_pct`) | 0.0011 % | -0.0062 % | 0.0154 % |
| transistor run: first FB error, planned | -113.7 ps, -106.0 ps | -133.4 ps, -124.8 ps | -91.3 ps, -90.7 ps |
| transistor run: worst FB error | 219 ps (314) | 148 ps (166) | 255 ps (595) |
| transistor run: code steps up and down | 1, 1 | 1, 1 | 1, 1 |
| transistor run: MODIFY pulses, all in the right direction | 10 | 9 | 9 |
| period jitter, peak-to-peak over the ten cycles | 8.91 ps (12.75) | 8.72 ps | 11.81 ps (30.66) |
| power of the PLL at 800 MHz | 2.53 mW | 3.14 mW | 2.15 mW |
| model against the settling run (`model_error_pct`) | 10.5 % | 26.8 % (19.5) | 8.5 % (15.6) |
| model against the transistor run, not judged | 2.5 % | 4.0 % | 5.4 % (18.4) |

Before the dump node, each code step that switched several bits of the fine DAC (three at typ's 51/52, five at fast's 47/48) pulled the DAC's sum node down by 5 to 7 mV, because a bit switched off steered its current to ground and its switch node had to charge back to the sum voltage when the bit came on. The ring's period then grew by up to 2 % for about 30 ns. With the off sides on a dump node held at the sum voltage by its own diode, the dip on 48 to 47 fell from 6.5 to 0.2 mV and on 47 to 48 from 5.4 to 2.1 mV (see the code-step note). The period jitter is that of a noiseless run: it is the limit cycle of the code and the proportional kicks, not random jitter.

At slow the settling run's first error grew by about one ck period with the dump node, and the model, which falls faster than the circuit from a large error at slow, then misses the circuit by 26.8 % of the 3 ns step. Why the first error moved is not found yet, and the row is listed in `signoff/pending`.

## Loop dynamics (model)

`benches/model.py` fits the model at each corner from its own block simulations (detector, ring on its DAC with UP and DN held, neighbouring codes at each operating point, the ring's tail step and the divider) and then runs the linear part for bandwidth and phase margin, the relock sweep and the limit-cycle sweep. The model and its fit are described in the document "Phase-domain model". Figures of the `.ci/run` of commit 29762f7 (model).

| figure | typ | slow | fast |
|---|---|---|---|
| bandwidth, smallest and largest over the five points | 2.00, 2.39 MHz | 1.34, 1.63 MHz | 2.26, 2.53 MHz |
| phase margin, smallest | 70.1° | 70.4° | 68.0° |
| relock to 0.5 %, worst of the 20 moves (presets stored at typ) | 0.34 us | 0.34 us | 3.10 us (N 8 to 12) |
| relock until every FB edge is within 1 ns | 0.20 us | 2.00 us | 3.02 us |
| relock with presets 10 and 20 codes off | 1.78 us | 1.44 us | 3.62 us |
| relock from presets stored at the corner itself | 0.34 us | 0.36 us | 0.30 us |
| limit cycle: worst period jitter at 800 MHz, and over all five points | 5.6, 9.9 ps | 3.9, 8.0 ps | 6.5, 12.9 ps |
| alpha (UP, DN) | 0.190, 0.180 | 0.133, 0.138 | 0.200, 0.194 |
| epsilon, mean | 0.308 % | 0.225 % | 0.321 % |
| dead zone, MODIFY period | 31 ps, 10.1 ns | 41 ps, 9.2 ns | 22 ps, 10.0 ns |
| tail lag at 800 MHz, replica pole | 10.5 ns, 88 MHz | 10.1 ns, 98 MHz | 10.0 ns, 89 MHz |
| ring gain, d ln f / d ln I | 0.99 | 0.68 | 0.96 |

The bandwidth at slow is low because the ring's frequency follows its tail current with a gain of only 0.68 there, so the same 17 % proportional step moves the frequency by 13.6 %. The relock at fast is long only because a typ preset lies 48 codes from the fast lock. Both are listed in `signoff/pending`.

## Random jitter (estimate)

`rakkel/noise.py` estimates random jitter at the 800 MHz point from .noise and the impulse sensitivity function (37 charge kicks in one transient, and .noise of the ring's devices held at 16 instants of the cycle), with the DAC and bias noise taken by .noise at vtail and at the replica's output. The method is described in the document "Random jitter estimate". The reference is taken as ideal. Figures of the model bench at typ in the `.ci/run` of commit 29762f7.

| source | jitter, 10 kHz to 25 MHz | budget |
|---|---|---|
| ring (L(1 MHz) -84.7 dBc/Hz against a -98 budget) | 22.2 ps rms | 5.5 ps |
| DAC and bias, through vtail and vbp | 144.3 ps rms | 2 ps |
| total | 146.0 ps rms | 15 ps (limit) |
| supply, per mV rms of white supply noise | 4.89 ps rms | |

![Phase noise by source at 800 MHz, typ](plots/phase_noise.png)

## Controller logic bench

`benches/logic.py` runs the controller in Icarus with cocotb, closed around the model's plant once a REF period, at nominal band and ring gains and at spreads that cover the three corners, and a reset test that fails on any X or Z output during reset and for 300 cycles after it. In the `.ci/run` of commit 29762f7 all 51 cases passed. They include calibration at every N, targets beyond band 7 and below band 0 (cal_fail, no wrap), every ordered move between the five points (relock 0.74 to 0.98 us in the plant), loss of lock after a 10 % jump with recovery, lasting saturation, the band-0 case at 392 MHz, a lock at code 62.25 of band 7, FB within 150 ps of REF over 10,000 cycles, the band-search count with FB from 40 to 60 MHz, and a sweep of 200 targets on the nominal and the spread plants. The list with each case's checks is in the document "Controller", section Logic bench.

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

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, and the passives against the transistors) were run once for every block bench, and are in the document "Crossings of the specification's ranges". The detector and counter work at all four. The ring on its DAC misses its range rows at three of the four and does not oscillate above band 1 at slow transistors and -40 C, because the replica's swing reference spreads from 59 to 414 mV. This is listed in `signoff/pending` for the ring's resize.

## CPU time

CPU seconds of each bench run in the `.ci/run` of commit 29762f7 on 8 cores, and of the block benches in their last runs. That run shared the machine with other simulations, so its wall time is not a CI figure. The `.ci/run` of commit 828cab1, alone on the machine, took 2,141 s of wall time and 207 CPU minutes (user time of the script and its children), of which the planted faults took 771 s of wall time after the benches.

| bench | typ | slow | fast | mismatch samples at typ |
|---|---|---|---|---|
| detector | 40 | 39 | 51 | 41 to 55 each |
| dac | | | | 31 to 32 each |
| ringdac (three decks side by side) | 447 | 429 | 461 | |
| model: fit | 628 | 606 | 659 | |
| model: noise estimate (typ only) | 301 | | | |
| model: whole bench | 947 | 626 | 677 | |
| loop: block fits | 363 | 362 | 367 | |
| loop: model fit | 412 | 398 | 430 | |
| loop: settling run | 559 | 539 | 576 | |
| loop: ring snapshot | 40 | 39 | 39 | |
| loop: detector skew | 42 | 41 | 39 | |
| loop: transistor run (ten cycles, 200 steps a ck cycle) | 498 | 494 | 510 | |
| loop: whole bench | 1916 | 1875 | 1962 | |
| logic (no corner) | 72 | | | |
| counter (own) | 223 | 199 | 242 | |
| divider (own) | 482 | 378 | 521 | |
| ring_step (own) | 14 | 14 | 13 | |
| detector_counter (own) | | 55 | | |
| ctrl_smoke (own) | 17 | 16 | 16 | |
| bias (own) | 15 | 13 | 14 | |

The planted faults run more benches in copies: the model bench at three corners for the halved proportional branch, the detector at three corners for the late catch clocks, and the logic bench for the inverted band search.

## Plots

`doc/plots/make_plots.py` makes the tuning curves and the lock transient from the folders of a whole signoff run (`make plots`). The two below were made from the `.ci/run` of commit 29762f7 and are schematic figures. `doc/plots/phase_noise.py` makes the phase-noise plot of the random jitter section from the noise estimate's table. The tuning curves are the ringdac bench's at codes 0, 32 and 63 of every band (and 48 and 54 of band 7). The lock transient shows that run's typ settling run and the ck periods of its typ transistor run.

![Tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)
