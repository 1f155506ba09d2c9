# Rakkel datasheet

Rakkel multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 and drives one tile with 400 to 800 MHz. It is a pulse-stream coded PLL on IHP SG13G2 with 1.2 V sg13_lv devices: the phase error becomes a number of MODIFY pulses, a saturating up/down counter keeps their sum as a 6-bit code, and a current DAC turns the code into the tail current of a three-stage differential ring. The detector's UP and DN pulses switch about 19 % of the DAC current in and out of the ring, which gives the proportional path. This page states what is built and measured so far. Circuit figures come from the schematic, simulated with junction areas and estimated wire loads, except those of the drawn ring's first cut, which come from its extracted layout. Loop dynamics come from the phase-domain model, fitted at each corner by its own block simulations, and random jitter is an estimate from .noise and the impulse sensitivity function. Each table names its run and its source.

## Ports

The IP is the analog core of `spice/rakkel.spice` with the controller of `rtl/rakkel_ctrl.sv`, which runs on REF.

| port | direction | meaning |
|---|---|---|
| ref | in | 50 MHz reference, CMOS |
| ck | out | 400 to 800 MHz clock to the tile, sized for an sg13g2_buf_8 input and 100 fF |
| rst_n | in | asynchronous reset of the controller, active low |
| reg_address[3:0], reg_write_data[11:0], reg_write | in | register port, taken on the REF rising edge, from a host clocked by REF |
| reg_read_data[11:0] | out | register port, registered: the addressed register after the next REF edge |
| strap_n[2:0], strap_band[2:0], strap_preset[5:0] | in | OP0 after reset |
| strap_p_lock[1:0], strap_auto_band, strap_calibrate | in | CTRL's P in lock, auto band and calibrate after reset |
| locked | out | lock declared (STATUS bit 0) |
| status[7:0] | out | the STATUS register |
| VDD, VSS | supply | 1.2 V within 5 % |

At the tile load, ck's duty cycle at half supply is 47.0 % at 400 MHz and 48.2 % at 800 MHz at typ, 48.2 and 50.9 % at slow, and 45.4 and 46.0 % at fast (schematic, ringdac bench in the `.ci/run` of commit ca3526d). No row judges it.

## Registers

The register port has no synchroniser, so the host must run on REF itself: it launches address, data and reg_write from one REF rising edge, and the controller takes them on the next. A host on another clock needs its own synchroniser. The port's setup and hold against REF will be given with the controller's routed timing, which is not built yet.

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

| step | edge | ring_rst | hold | load | div_rst | P | bypass_static | bypass_band |
|---|---|---|---|---|---|---|---|---|
| reset | rst_n low | 1 | 1 | 1 | 1 | 4 | 1 | 1 |
| bias settles, OP0 loaded from the straps | 3 to 127 | 1 | 1 | 1 | 1 | 4 | 1 | 1 |
| ring starts | 128 | 0 | 1 | 1 | 1 | 4 | 1 | 1 |
| reference filters released | 131 | 0 | 1 | 1 | 1 | 4 | 0 | 1 |
| divider released and loop closed on one edge | 132 | 0 | 0 | 0 | 0 | 4 | 0 | 1 |
| band filters released | 140 | 0 | 0 | 0 | 0 | 4 | 0 | 0 |
| lock declared | 164 or later | 0 | 0 | 0 | 0 | P in lock | 0 | 0 |
| mode change: new N, band and preset loaded | 1 after go | 0 | 1 | 1 | 1 | 4 | 0 | 1 |
| divider released and loop closed | 5 after go | 0 | 0 | 0 | 0 | 4 | 0 | 1 |
| band filters released | 13 after go | 0 | 0 | 0 | 0 | 4 | 0 | 0 |
| lock declared | 37 or later after go | 0 | 0 | 0 | 0 | P in lock | 0 | 0 |

bypass_static drives the analog core's ref_bypass, which shorts the 7 kHz low-pass on the band DAC's reference, so it charges with the bias (about 50 ns through the bypass) and band search counts on a settled reference. With calibration, the search's first count comes 11 cycles after the release. bypass_band drives the analog core's band_bypass, which shorts the 7 kHz low-pass on the fine DAC's band reference, a node that moves with the band, through band search, every band move and every mode change. The bias bench releases both bypasses together 131 cycles after a 1 us supply ramp, and vtail moves by 43.0 uV at typ (schematic, hand run on commit df3cc49), under a quarter of an LSB (88 uV).

Lock is declared when the agreed code stays within a window of five codes for 32 cycles without saturation. The 128 cycles of the start-up are 2.56 us. The bias bench ramps VDD from zero in 1 us with its real loads, and its three currents settle within 2 % in 18, 22 and 13 reference cycles at typ, slow and fast, and in 19 at slow process and -40 C (schematic, `benches/bias.py` run at each corner by hand). A band search adds 80 REF cycles (1.6 us) for each band searched.

## Results against the specification

Figures are those of the signoff run named in each table, on the schematic. A row marked pending is listed in `signoff/pending` with its reason.

The table of every specification row, with the run that made each figure, is at the top of the README; it is not repeated here.

## Loop runs

The loop bench (`benches/loop.py`) works at 800 MHz (N = 16) and makes its runs at the corner it is given.

First it fits the blocks. The ring on its DAC, loaded as in the PLL (tile buffer, 100 fF and the ck wire, with one inverter standing in for the divider held in reset, which moves the ring by at most 0.01 % and halves a deck's CPU time), is run at code 32 of bands 4 to 7 (ck edges 8 to 20 are enough to pick a band), and the band whose code-32 point is nearest 800 MHz is taken. That band is then run at the codes of 0, 8, 16 and so on to 63 that lie within 20 of the estimated lock, and again at the four codes next to the lock, because an 8-code chord was 0.06 % off the ring at typ. These frequencies come from ck edges 20 to 32 after the ring is kicked from its balanced operating point (note "Ring benches started from the balanced point"), and vtail is averaged over the same edges. One more deck runs the lock code at the transistor run's time step, and the table is scaled by the difference. A small deck times the divider's first fb edge after a release halfway between ck edges (its count of ck edges and its delay).

Two runs then go side by side.

- The settling run has the detector, counter, DAC and bias on transistors, the controller in SystemVerilog through d_cosim, and the real ring held in reset as the load on vtail and iref_sw. The ring and divider are replaced by an XSPICE oscillator at the fitted f(vtail) and a ripple counter by 16, whose edges are events (see the note "Fitted oscillator in the settling run"). The controller is built with an 8-cycle settle, so the loop closes on REF edge 12 with vtail at the preset, four codes from the fitted lock. The oscillator's table also holds the ring with UP held at its top code and DN held at its bottom one, so that no pulse drives it past its table. The band and preset lines are driven from time 0 at the values that the controller loads, and the bias and DAC nodes start from an operating point of the fit circuit, so that vtail is at the preset's level when the loop closes. The run is made in two passes of the same deck: the first runs just past the first comparison and records the ring's edges, and the second releases the divider half-way between two ring edges with the ring's phase moved so that the first FB edge comes 3 ns late (see the note "Model agreement at slow"). It stops 160 REF cycles after the loop closes. It steps at most 90 ps; if a pass stops with the time step too small, both passes are made again at 80 ps, and `settle_step_ps` prints the limit that reached the end (note "Settling run stops after the loop closes"). It is judged over its last 80 cycles: every FB edge within 1 ns of its REF edge and the mean frequency within 0.05 % of 800 MHz. The window starts well after lock is declared and holds several limit cycles, because a shorter one can start and end on different sides of an excursion of the code (see the note "Settling run judged over too short a window at typ").
- The transistor run has the whole PLL on transistors, with the controller's outputs held as they are in lock (P = 16). It starts from a snapshot of the ring on its DAC at the upper code of the limit cycle (every ring node and vtail at a ck edge after edge 28, given as .ic), with the pre-counter empty. The ring runs 16 cycles with hold high, and its frequency is compared with the fit (`fit_error_pct`). The divider is then released halfway between two ck edges, and REF is placed so that the first comparison lies 60 ps past the detector's zero on the DN side, so that it borrows from the pre-counter at once. It lasts ten reference cycles, with 200 steps a ck cycle, and is judged on every FB edge within 1 ns, 16 ck edges between FB edges and the direction of every counted MODIFY pulse. Period jitter is taken over the whole judged window, and power over the same window.

`loop.locked` is 1 only when both runs show lock.

Before the transistor run, a short deck measures the detector's own skew, the delay between a REF edge and the divider's FB edge at which the detector sees no error (FB leaves the divider's output flip-flop with a slow edge, 252 ps at slow against 35 ps for REF). The first error is planned 60 ps past that point, on the code above the lock, with the pre-counter empty (set by .ic on the counter's latches with load low), so that a step each way falls inside the ten cycles. The scaling of the fit by a deck at the transistor run's time step removed the 0.14 % fit error that fast had shown. While both runs go, the model is fitted at the corner (`fit.corner_parameters` at N = 16, in the fit's band alone) and started from the settling run's start state. The model's fit takes the ring points and the divider's count and delay from the block fits rather than simulating them again (see the note "Block runs shared by the fit and the model"): the block fits also run their band's codes 0, 32 and 63, so the model's table needs no ring run of its own, and the model's band search, band move and start stay in that band. `model_error_pct` is the largest difference between the model's and the settling run's FB error on every REF cycle of the first 1.5 us after the loop closes, as a share of the 3 ns start error.

Figures of the `.ci/run` of commit ca3526d (schematic, and model for the last two rows).

| figure | typ | slow | fast |
|---|---|---|---|
| block fits: band taken and fitted lock code | 7, 20.1 | 7, 42.1 | 6, 44.2 |
| settling run: step limit that reached the end | 90 ps | 90 ps | 90 ps |
| settling run: first error after the loop closes, and DIR | +3.09 ns, up | +2.96 ns, up | +3.07 ns, up |
| settling run: release to the nearest ring edge (half a period is 625 ps) | 518 ps | 581 ps | 529 ps |
| settling run: lock declared after the loop closed | 1.44 us | 1.42 us | 1.42 us |
| settling run: code and span over the last 80 cycles | 21, 1 | 43, 1 | 45, 1 |
| settling run: worst FB error over the last 80 cycles | +141 ps | -148 ps | +122 ps |
| settling run: frequency error over the last 80 cycles | -80 ppm | +33 ppm | -8 ppm |
| detector skew, REF to FB | 46.0 ps | 64.8 ps | 30.7 ps |
| transistor run: start code | 21 | 43 | 45 |
| transistor run: ring with hold high against the fit (`fit_error_pct`) | 0.0020 % | -0.0011 % | 0.0036 % |
| transistor run: first FB error, planned | -127.4 ps, -106.0 ps | -139.8 ps, -124.8 ps | -120.6 ps, -90.7 ps |
| transistor run: worst FB error | -153 ps | -159 ps | -126 ps |
| transistor run: code steps up and down | 1, 1 | 1, 1 | 1, 1 |
| transistor run: MODIFY pulses, all in the right direction | 9 | 9 | 9 |
| period jitter, peak-to-peak over the ten cycles | 11.03 ps | 9.03 ps | 8.99 ps |
| power of the PLL at 800 MHz | 2.65 mW | 2.69 mW | 2.76 mW |
| model against the settling run (`model_error_pct`) | 7.8 % | 8.9 % | 5.7 % |
| model against the transistor run, not judged | 2.2 % | 3.2 % | 1.4 % |

The `.ci/run` of commit ca3526d has the ring's control of this step (the reference filters, vbp's capacitor on VDD and no pushing trim), and the fitted lock codes moved from 22.0, 40.1 and 54.5 in the `.ci/run` of commit c3c18ed to 20.1, 42.1 and 44.2. Against that run the period jitter went from 8.38, 9.02 and 8.08 ps to 11.03, 9.03 and 8.99 ps, and the model agreement from 6.3, 10.7 and 5.1 % to 7.8, 8.9 and 5.7 %. Both figures are sensitive to the fit at the level of a few hundredths of a percent.

In the `.ci/run` of commit c3c18ed, against that of commit 9412c61, whose ring runs timed edges 40 on after a reset release, the fitted ring moved by up to 0.07 % and the lock codes by up to 0.25 code, and the limit cycles after lock came out differently: period jitter 8.38, 9.02 and 8.08 ps against 9.19, 8.04 and 8.57 ps, and model agreement 6.3, 10.7 and 5.1 % against 12.0, 9.9 and 3.3 % (the worst cycle at typ back from 74 to 7). The transistor run's ring has agreed with the fit within 0.01 % at every corner since then (0.03 % at fast before).

In the `.ci/run` of commit ca3526d the first error of the settling run lies between 39 ps short of the planned 3 ns (slow) and 89 ps past it (typ). In that of commit c3c18ed it lay 0 to 84 ps past it, and in that of commit 5fe380a 4 to 37 ps past it. In the `.ci/run` of commit c299fcc it lay 120 to 200 ps short of it. The first pass fixes the ring's phase, but the moved phase also moves the solver's time points, so the second pass does not repeat the first exactly. The model starts from the run's own first error, so the comparison is not affected.

Before the dump node, each code step that switched several bits of the fine DAC (three at typ's 51/52, five at fast's 47/48) pulled the DAC's sum node down by 5 to 7 mV, because a bit switched off steered its current to ground and its switch node had to charge back to the sum voltage when the bit came on. The ring's period then grew by up to 2 % for about 30 ns. With the off sides on a dump node held at the sum voltage by its own diode, the dip on 48 to 47 fell from 6.5 to 0.2 mV and on 47 to 48 from 5.4 to 2.1 mV (see the code-step note). The period jitter is that of a noiseless run: it is the limit cycle of the code and the proportional kicks, not random jitter.

At slow the model agreed with the circuit to only 26.8 % of the step in the `.ci/run` of commit 828cab1. The bench was at fault twice: the fitted ring was clamped at the top of its table while UP pulses lifted vtail past it, and the first error depended on the free-running fitted ring's phase at the release. With both mended, and the bias and DAC started from the fit circuit's operating point, the figure was 14.3 % in the `.ci/run` of commit c299fcc, 10.2 % in that of commit 191f32e, 9.9 % in that of commit 5fe380a and 8.9 % in that of commit ca3526d. Most of what is left at slow is the detector's reset pulse, during which UP and DN are both on for 0.78 ns, and which the model does not hold (see the note on model agreement at slow).

## Loop dynamics (model)

`benches/model.py` fits the model at each corner from its own block simulations (detector, ring on its DAC with UP and DN held, neighbouring codes at each operating point, the ring's tail step and the divider) and then runs the linear part for bandwidth and phase margin, the relock sweep and the limit-cycle sweep. The limit-cycle sweep places the target at each point's lock code and also at codes 9 and 54, the ends of the window in which the controller keeps a lock without a band move (see the note "Limit cycle at the ends of the centring window"). The model and its fit are described in the document "Phase-domain model". Figures of the `.ci/run` of commit ca3526d (model).

| figure | typ | slow | fast |
|---|---|---|---|
| bandwidth, smallest and largest over the five points | 2.21, 2.68 MHz | 2.06, 2.24 MHz | 2.06, 2.50 MHz |
| phase margin, smallest | 69.8° | 67.9° | 72.0° |
| bandwidth range and smallest phase margin with the feed-forward ratio at 0.95 and 1.05, not judged | 1.98 to 2.98 MHz, 68.6° | 1.87 to 2.45 MHz, 66.9° | 1.86 to 2.75 MHz, 71.1° |
| relock to 0.5 %, worst of the 20 moves from presets stored at typ and 10 and 20 codes off (the row) | 0.34 us (N 10 to 8) | 1.18 us (N 8 to 16) | 2.56 us (N 8 to 14) |
| the same, presets as stored | 0.34 us | 0.30 us | 1.76 us |
| the same, presets 10 and 20 codes off | 0.32 us | 1.18 us | 2.56 us |
| relock until every FB edge is within 1 ns, presets as stored, and off | 0.20, 1.68 us | 1.66, 2.58 us | 1.84, 2.56 us |
| relock from presets stored at the corner itself | 0.32 us | 0.40 us | 0.30 us |
| relock with band0's share of each band step lagging by 200 ns, and to FB within 1 ns, not judged | 1.06, 1.84 us | 1.18, 2.62 us | 2.60, 2.56 us |
| limit cycle: worst period jitter at 800 MHz, and over all five points | 6.5, 10.3 ps | 5.4, 9.7 ps | 6.8, 10.5 ps |
| limit cycle over all five points: at the lock codes, at code 9, at code 54 | 9.4, 10.3, 9.2 ps | 8.6, 9.7, 8.3 ps | 9.6, 10.5, 9.3 ps |
| alpha (UP, DN) | 0.206, 0.195 | 0.173, 0.172 | 0.205, 0.193 |
| epsilon, mean | 0.308 % | 0.260 % | 0.292 % |
| dead zone, MODIFY period | 31 ps, 10.0 ns | 41 ps, 10.7 ns | 22 ps, 8.5 ns |
| tail lag at 800 MHz, replica pole | 10.0 ns, 105 MHz | 13.4 ns, 41 MHz | 7.6 ns, 246 MHz |
| ring gain, d ln f / d ln I | 0.95 | 0.62 | 0.93 |

The bandwidth over the three corners runs from 2.06 MHz (slow and fast) to 2.68 MHz (typ), a ratio of about 1.3, so the rows hold with 37 % of margin to the lower limit and 11 % to the upper one. In the `.ci/run` of commit c299fcc the bandwidth ran from 1.53 to 2.94 MHz, a ratio of about 1.9 with margins of 1.7 % and 1.9 %, and the proportional branch had been widened by 10 % to place that spread inside the two limits (see the note on the proportional step at slow). Mismatch and extraction can use up part of these margins. With the feed-forward onto vbp 5 % off its fitted ratio, the bandwidth still lies within 1.86 to 2.98 MHz.

Every swept code stays within two codes (span 1). The worst limit cycle over all five points, 10.3 ps at typ and 10.5 ps at fast, lies at N = 8 in band 1 at code 9, where the fine step is the largest share of the frequency. That is above the 10 ps that the loop equations of the architecture set, and within the 12 ps row of the loop bench.

The controller's acquisition gear drops the pre-counter to P = 1 while the code walks one way at the detector's top rate, and returns to P = 4 at the first reversal (see the note on the acquisition gear). In the `.ci/run` of commit c299fcc it took the worst relock at fast from 3.16 us to 1.26 us. In the `.ci/run` of commit ca3526d the worst relock at fast is 2.56 us, on the move from N = 8 to 14 with the presets 10 and 20 codes off, so it meets the 3 us row and misses the 1.5 us stretch row (2.42 us in that of commit 191f32e). With the presets as stored the same corner relocks within 1.76 us. On a mode change that moves the band, the DAC's cascode bias dips and recovers with a time constant of about 200 ns at slow (see the note on model agreement at slow). The model does not hold that recovery, so relocks across bands may be a little longer than the model's figures. The bench also repeats the relock sweep with the band-change lag measured at slow (see the note "Band changes at the slow corner"), which the row does not judge, and its worst move at fast takes 2.60 us.

## Random jitter (estimate)

`rakkel/noise.py` estimates random jitter at the 800 MHz point from .noise and the impulse sensitivity function (37 charge kicks in one transient, and .noise of the ring's devices held at 16 instants of the cycle), with the DAC and bias noise taken by .noise at vtail and at the replica's output. The method is described in the document "Random jitter estimate". The reference is taken as ideal. Figures of the model bench in the `.ci/run` of commit ca3526d (model). The row is judged at typ, where the 800 MHz point lies in band 7 at code 20 (fitted lock 20.36, 799.7 MHz). The bench also runs the estimate at slow (band 7 code 43, 801.7 MHz) and fast (band 6 code 44, 799.4 MHz) for information.

| source, jitter 10 kHz to 25 MHz | typ | slow | fast | budget |
|---|---|---|---|---|
| ring | 18.2 ps rms | 14.5 ps rms | 18.9 ps rms | 8 ps |
| DAC and bias, through vtail and vbp | 80.8 ps rms | 65.7 ps rms | 85.4 ps rms | 8.6 ps (5 and 7 ps below) |
| of which the vtail path | 49.4 ps rms | 41.6 ps rms | 57.6 ps rms | 5 ps |
| of which the bias core, within the vtail path | 14.5 ps rms | 8.50 ps rms | 29.1 ps rms | |
| of which the replica and vbp | 63.8 ps rms | 50.7 ps rms | 62.9 ps rms | 7 ps |
| total | 82.8 ps rms | 67.3 ps rms | 87.5 ps rms | 12 ps (the row's limit is 15 ps) |
| supply, per mV rms of white supply noise | 12.4 ps rms (8.98 from the static gain alone) | 15.0 ps rms, static gain alone | 1.82 ps rms, static gain alone | |

The budget column is the plan's split of the 15 ps row at typ, 12 ps in all. The DAC and bias parts add as variances, not as sums. The replica and vbp carry 62 % of their variance at typ and the vtail path 37 %. The free-running ring's phase noise at 1 MHz is -85.8 dBc/Hz at typ. The ring's 8 ps budget corresponds to about -93 dBc/Hz, scaled from that figure with the spectrum's shape kept. The supply figure at typ goes through the supply step that the bench fits at its own 800 MHz point, and at slow and fast it comes from the static supply gain alone.

The total misses its row and is listed in `signoff/pending`. The plot below was made from the typ table of the `.ci/run` of commit ca3526d with `doc/plots/phase_noise.py`.

![Phase noise by source at 800 MHz, typ](plots/phase_noise.png)

## Drawn ring (first cut)

`layout/ring.tcl` draws the ring, replica and buffer in batch Magic from the kit's own device generators, and `signoff/ring.toml` judges it on its own: zero DRC errors in the kit's deck, an LVS match, and the `ring` bench on the extracted netlist (capacitance only) with the dac and bias schematics. The cell is 293 by 77 um. The layout adds 33 to 45 fF of wiring to each stage node, next to the 55 fF output capacitor, so on the commit that added it the extracted ring ran at 0.83 to 0.87 of its schematic's frequency. The drawing is a first cut of the ring from before its swing mirror was matched to its reference, so LVS compares it with that first cut's replica (`layout/first_cut`), while the tail and swing references of the `ring` bench come from the present dac and bias schematics. The ring configuration of the `.ci/run` of commit ca3526d passed DRC, LVS (70 devices and 6 ports) and extraction (679 fF of wiring, no resistors) and gave (extracted layout):

| figure | typ | slow | fast |
|---|---|---|---|
| f_high, band 7 code 63 | 819.2 MHz | 674.6 MHz (misses 800) | 941.7 MHz |

In the `.ci/run` of commit 191f32e the same bench gave 819.5, 673.1 and 942.0 MHz, and on the commit that added the layout, with the bias and DAC of that time, 823.5, 713.6 and 956.9 MHz. The loop's benches keep the schematic ring, and the next drawing waits until the ring's sizes settle with the redesign of its control. The floor plan, the matching arrays and the rules met are in the note on the layout's first cut.

![Ring layout, first cut](plots/ring_layout.png)

## Controller logic bench

`benches/logic.py` runs the controller in Icarus with cocotb, closed around the model's plant once a REF period, at nominal band and ring gains and at spreads that cover the three corners, and a reset test that fails on any X or Z output during reset and for 300 cycles after it. In the `.ci/run` of commit ca3526d all 56 cases passed (53 in that of commit 191f32e, before the three cases of the reference filters' bypasses). They include calibration at every N, targets beyond band 7 and below band 0 (cal_fail, no wrap), every ordered move between the five points (relock 0.82 to 0.92 us in the plant), the acquisition gear from presets 48 codes off (within 0.5 % after 1.14 us, lock after 2.40 us) and its absence from presets 4 codes off, loss of lock after a 10 % jump with recovery, lasting saturation, the band-0 case at 392 MHz, a lock at code 62.25 of band 7, FB within 150 ps of REF over 10,000 cycles, the band-search count with FB from 40 to 60 MHz, a sweep of 200 targets on the nominal and the spread plants, and the bypasses at a cold start, a band move and a mode change. The list with each case's checks is in the document "Controller", section Logic bench.

## Block benches of the project

These benches are run by hand (`make blocks CORNER=...`) and are not part of CI, because together they take about 25 CPU minutes a corner. Figures are from their last runs on the current netlists.

| bench | what it shows | typ | slow | fast |
|---|---|---|---|---|
| counter | functional checks (load, carries, saturation, P = 1, 4, 16) | 77 of 77 pass | 77 of 77 pass | 77 of 77 pass |
| counter | shortest MODIFY period that counts | 2.0 ns | 3.0 ns | 1.6 ns |
| divider | functional checks (N = 8 to 16 at 0.8 and 1.1 GHz, first edge N cycles after release) | 52 of 52 pass | 52 of 52 pass | 52 of 52 pass |
| divider | ck-to-fb delay | 324 ps | 449 ps | 241 ps |
| ring_step | replica pole, settling after a tail step (at its table's master currents of 54, 78 and 40 uA) | 108 MHz, 6.0 ns | 42 MHz, 13.4 ns | 247 MHz, 4.3 ns |
| ring_step | output periods until a tail step's answer keeps the right sign, worse direction, near 800 MHz | 2.48 | 3.11 | 1.92 |
| ring_supply | kick within 5 ns and settling to 10 % after a +1 % supply step at 800 MHz, Ccomp to VDD | −0.45 %/%, 333 ns | −0.31 %/%, 379 ns | −0.35 %/%, 444 ns |
| detector_counter | errors of alternating sign at t_dz + 10 and + 100 ps, P = 1 | not run | code alternates on all 8 cycles | not run |
| ctrl_smoke | controller sequence through d_cosim | 27 of 27 pass | 27 of 27 pass | 27 of 27 pass |
| bias | start-up from VDD = 0 | 18.2 cycles | 22.4 cycles | 13.1 cycles |
| bias | step on vtail when the reference filters' bypass is released, 131 cycles after a 1 us ramp | -34 uV | not run | not run |

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, and the passives against the transistors) were run once for every block bench, and are in the document "Crossings of the specification's ranges". The detector and counter work at all four.

Signoff also runs the ringdac and detector benches at two of the crossings: slow transistors and wcs passives at 1.14 V and -40 C, and fast transistors and bcs passives at 1.14 V and 125 C. With the swing mirror matched to its reference, the ring on its DAC oscillates over every band at both. Figures of the `.ci/run` of commit ca3526d (schematic):

| figure | limit | slow, -40 C | fast, 125 C, 1.14 V |
|---|---|---|---|
| band 0 code 0 | at most 400 MHz | 186.7 MHz | 528.7 MHz (missed) |
| band 7 code 63 | at least 800 MHz | 667.4 MHz (missed) | 1158.1 MHz |
| band overlap | at least 5 % | 6.32 % | 3.64 % (missed) |
| pushing over the five targets | at most 0.3 %/% | not printed (missed) | not printed (missed) |
| pushing over the three targets within the range, not judged | | 0.289 %/% | 0.241 %/% |
| stage gain at band 7 code 63 | | 4.99 | 4.02 |
| duty cycle of ck at 400 and 800 MHz, not judged | | 49.1 %, out of range | out of range, 47.1 % |
| dead zone, worse sign | at most 60 ps | 46 ps | 29 ps |

Two of the five targets lie outside the range at each crossing (700 and 800 MHz when slow and cold, 400 and 500 MHz when fast and hot), so the ringdac bench prints no pushing for the row there and gives the pushing of the targets within the range apart. In the `.ci/run` of commit c3c18ed the row took the targets within the range alone and was met at both crossings (0.115 and 0.206 %/%, with the pushing trim that has since been removed). Both are missed in this run.

The ring's frequency at one band and code spreads by 1.74 between the two crossings at band 7 code 63 and by 2.8 at band 0 code 0. The diode loads clamp the swing at about 0.4 V, so the frequency follows the tail current and its resistor corner (see the note "Ring frequency at the crossings follows the tail current"). The five missed rows are listed in `signoff/pending` for the redesign of the ring's control.

## CPU time

Seven clean-clone `.ci/run`s on 8 cores, each with both configurations (wall time and CPU minutes of the script and its children, user and system):

| run | signoff -j | wall time | rakkel spec check | planted faults | CPU minutes |
|---|---|---|---|---|---|
| commit 191f32e | 8 | 5,798 s | 4,012 s | 1,675 s | 558 + 2.4 |
| commit 6aeeb93: the loop's model fit in one band | 8 | 3,602 s | 2,481 s | 1,092 s | 336.6 + 1.0 |
| commit 5fe380a: also the fit sweeps without the held divider, the loop's runs leading, four model-fit decks at once | 12 | 3,181 s | 2,396 s | 754 s | 368.1 + 1.0 |
| commit 9412c61: as 5fe380a, with one bench a core | 8 | 3,101 s | 2,224 s | 846 s | 330.0 + 1.0 |
| commit c3c18ed: ring runs from the balanced point (edges 20 on), the loop closed on REF edge 12, the model fit's ends in two decks and its table in four | 8 | 3,136 s | 2,429 s | 666 s | 333.6 + 1.3 |
| commit ca3526d: the reference filters, vbp's capacitor on VDD and no pushing trim, the noise estimate at every corner, the supply step at typ and a second relock sweep with the band lag | 8 | 3,320 s | 2,217 s | 1,059 s | 340.9 + 1.8 |
| commit b0276f7: as ca3526d in its circuits and benches, alone on the machine | 8 | 3,080 s | 2,003 s | 1,039 s | 316.5 + 1.5 |

For about the last 20 minutes of the run of ca3526d (the last loop bench's settling run and the planted faults), hand runs of a ringdac bench and of a noise estimate of a copy of the design, about 14 CPU minutes in all, ran beside it, so its CPU and wall figures are slightly high. The run of b0276f7 changed only docs, notes and one test helper against ca3526d, ran alone, and gave the same figures in every row. All seven miss the 45-minute and 200-minute targets. The host of the first was slower: the same detector run took 102 CPU s there and 60 s by hand here. The run of 5fe380a gave signoff one and a half benches a core, so that the planted fault ran its three model benches at once, but the extra load raised every bench's CPU time by about a fifth (the settling run 1,110 to 1,345 s at typ, ringdac 600 to 754 s), and the loop bench still started 9 minutes into the spec check, after the rows above it. The run of 9412c61, back at one bench a core, was shorter and cheaper (the spec check's benches 262 CPU minutes, the loop bench starting 12 minutes in), and `.ci/run` stays so. The note "CI's CPU time against its 200-minute target" gives the parts and what was tried.

In the run of c3c18ed the ring runs made about a third fewer time points (ringdac 540 CPU s at typ against 652, the model's table decks 311 s against 369 at fast, the loop's block fits 245 s against 278, the settling run's first pass 76 s against 121), but runs whose work did not change took 17 to 38 % more CPU time than in the run of 9412c61: the detector bench 73 to 100 s against 58 to 73, the DAC samples 50 to 56 s against 41 to 45, the logic bench 151 s against 129, and the loop's transistor run 1,003 to 1,045 s against 818 to 850. The detector bench alone on the idle machine afterwards took 60 s, as before, so the load during that run, not the host, made the difference; what in it did was not found. Scaled by those unchanged runs, the work of the rakkel configuration fell by about a fifth.

Hand runs at typ on this machine, with one or two other benches beside them:

| bench at typ | CI of 191f32e | by hand, this machine |
|---|---|---|
| detector | 102 | 60 |
| ringdac | 1167 | 582 |
| model (fit 835, noise estimate 380 by hand) | 2246 | 1285 |
| loop, whole (before the one-band model fit) | 4937 | 3180 |
| loop, whole (with it) | | 2438 |
| loop: block fits | 1010 | 596 |
| loop: model fit | 763 | 104 |
| loop: settling run | 1626 | 888 |
| loop: transistor run | 1183 | 650 |

In the run of ca3526d the spec check's benches took 270 CPU minutes and the planted faults 70. The model bench now runs the noise estimate at slow and fast as well as at typ, and at typ it also runs the supply step (267 s of its noise step). The loop's transistor run took 837 to 869 s, against 1,003 to 1,045 s in the run of c3c18ed and 818 to 850 s in that of 9412c61.

CPU seconds of each bench. The first four columns are of the `.ci/run` of commit ca3526d, at one bench a core. The last is of the `.ci/run` of commit 5fe380a, at one and a half benches a core, and gives typ unless the row says otherwise (in that of 9412c61 the loop bench took 2,628 s at typ, ringdac 652 s and the model bench 1,437 s).

| bench | typ | slow | fast | other runs | 5fe380a |
|---|---|---|---|---|---|
| detector | 66 | 65 | 79 | 8 mismatch samples 64 to 87; crossings 74 (slow, -40 C) and 59 (fast, 125 C) | 62 |
| dac | | | | 8 mismatch samples 54 to 66 | 49 to 52 (samples) |
| ringdac | 533 | 485 | 529 | crossings 453 (slow, -40 C) and 384 (fast, 125 C) | 754 |
| model: fit | 853 | 801 | 860 | | 1076 |
| model: linear part, relock sweeps with and without the band lag, limit-cycle sweep | 87 | 93 | 94 | | 72 |
| model: noise estimate (with the supply step at typ) | 732 | 451 | 465 | | 455 (typ only) |
| model: whole bench | 1674 | 1347 | 1421 | | 1605 |
| loop: block fits | 253 | 254 | 237 | | 295 |
| loop: model fit, in the fit's band | 131 | 133 | 142 | | 127 |
| loop: settling run, first pass | 67 | 64 | 92 | | 135 |
| loop: settling run (160 cycles after the loop closes) | 1185 | 1120 | 1196 | | 1342 |
| loop: ring snapshot and detector skew | 101 | 101 | 101 | | 118 |
| loop: transistor run (ten cycles, 200 steps a ck cycle) | 867 | 837 | 869 | | 965 |
| loop: whole bench | 2609 | 2513 | 2641 | | 2992 |
| logic (no corner) | 173 | | | | 133 |
| ring, extracted (ring configuration) | 31 | 30 | 34 | | |
| planted faults | | | | model 1449 (typ), 1128 (slow), 1180 (fast); detector 74, 57, 68; logic 221 | model 1458 (typ), 1010 (slow), 1087 (fast); detector 91, 70, 75; logic 191 |

The project's own block benches, from their last runs (CPU s): counter 223, 199 and 242 at typ, slow and fast; divider 482, 378 and 521; ring_step 14, 14 and 13; ring_supply 311, 304 and 354 on a shared machine; detector_counter 55 at slow; ctrl_smoke 17, 16 and 16; bias 15, 13 and 14.

The planted faults run more benches in copies: the model bench at three corners for the halved proportional branch, the detector at three corners for the late catch clocks, and the logic bench for the inverted band search.

## Plots

`doc/plots/make_plots.py` makes the tuning curves and the lock transient from the folders of a whole signoff run (`make plots`). The two below were made from the `.ci/run` of commit 191f32e and are schematic figures. `layout/png.py` makes the layout picture from the GDS that `make layout` writes (`python3 layout/png.py build/layout/ring.gds doc/plots/ring_layout.png`). `doc/plots/phase_noise.py` makes the phase-noise plot of the random jitter section from the noise estimate's table. The tuning curves are the ringdac bench's at codes 0, 32 and 63 of every band (and 48 and 54 of band 7). The lock transient shows that run's typ settling run and the ck periods of its typ transistor run.

![Tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)
