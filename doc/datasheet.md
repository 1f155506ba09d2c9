# Rakkel datasheet

Rakkel multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 and drives one tile with 400 to 800 MHz. It is a pulse-stream coded PLL on IHP SG13G2 with 1.2 V sg13_lv devices: the phase error becomes a number of MODIFY pulses, a saturating up/down counter keeps their sum as a 6-bit code, and a current DAC turns the code into the tail current of a three-stage differential ring. The detector's UP and DN pulses switch about 26 % of the DAC current in and out of the ring, which gives the proportional path. This page states what is built and measured so far. Circuit figures come from the schematic, simulated with junction areas and estimated wire loads, except those of the drawn ring's first cut, which come from its extracted layout. Loop dynamics come from the phase-domain model, fitted at each corner by its own block simulations, and random jitter is an estimate from .noise and the impulse sensitivity function. Each table names its run and its source.

## Ports

The IP is the analog core of `spice/rakkel.spice` with the controller of `rtl/rakkel_ctrl.sv`, which runs on REF.

| port | direction | meaning |
|---|---|---|
| ref | in | 50 MHz reference, CMOS |
| ck | out | 400 to 800 MHz clock to the tile, sized for an sg13g2_buf_8 input and 100 fF |
| rst_n | in | asynchronous reset of the controller, active low |
| reg_address[3:0], reg_write_data[11:0], reg_write | in | register port, taken on the REF rising edge, from a host clocked by REF: stable 2.75 ns before the edge, no hold needed |
| reg_read_data[11:0] | out | register port, registered: the addressed register after the next REF edge, changing 0.15 to 0.46 ns after it |
| strap_n[2:0], strap_band[2:0], strap_preset[5:0] | in | OP0 after reset |
| strap_p_lock[1:0], strap_auto_band, strap_calibrate | in | CTRL's P in lock, auto band and calibrate after reset |
| locked | out | lock declared (STATUS bit 0) |
| status[7:0] | out | the STATUS register |
| VDD, VSS | supply | 1.2 V within 5 % |

At the tile load, ck's duty cycle at half supply is 44.8 % at 400 MHz and 47.2 % at 800 MHz at typ, 45.2 and 49.4 % at slow, and 43.5 and 45.5 % at fast; at the fast and hot crossing it is 35.5 % at 400 MHz at 1.14 V and 29.7 % at 1.26 V (schematic, ringdac bench in the clean-clone `.ci/run` of commit 8ffa121). No row judges it; the buffer is to be sized for 45 to 55 % with the drawn ring (review row Q5).

## Registers

The register port has no synchroniser, so the host must run on REF itself: it launches address, data and reg_write from one REF rising edge, and the controller takes them on the next. A host on another clock needs its own synchroniser. On the routed controller (flow bench, section Controller implementation) the inputs need 2.75 ns of setup and no hold, and reg_read_data changes 0.15 to 0.46 ns after the edge that updates it. These figures are the worst of the slow and fast corners, counted from REF's mean arrival at the controller's registers, which is where a host on the same clock tree sees REF.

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
| | | 7:6 | P in lock (10: 16, which the period-jitter figures use; 01: 4, which fails the 12 ps period-jitter limit at 800 MHz) | strap_p_lock |
| 6 | STATUS, read only | 0 | lock | 0 |
| | | 1 | loss of lock, held until the next go | 0 |
| | | 2 | busy | 1 |
| | | 3 | cal_fail | 0 |
| | | 6:4 | band in use | 0 |

A write with go moves to the selected point. With calibrate set in the same write, the controller first runs the band search (counter held at code 32, FB counted over 64 REF cycles in each band, nearest count taken) and then stores the locked band and code in that point. With auto band set, the controller may move the band by itself: once after a calibration whose code lies outside 9 to 54, after a failed lock, and after a loss of lock. A target that no band reaches sets cal_fail, and so does a third move on a loss of lock or a failed lock before a lock has held for 1024 REF cycles (20.5 us), so a loop that loses lock in two bands in turn stops in the band in use. The rules are explained in the document "Controller", sections Band search to Centring.

## Start-up and mode change

Edges are REF rising edges, counted from the first one after rst_n rises for the start-up and from the edge that takes the write of go for a mode change. Every output changes just after the edge named.

| step | edge | ring_rst | hold | load | div_rst | P | bypass_static | bypass_band |
|---|---|---|---|---|---|---|---|---|
| reset | rst_n low | 1 | 1 | 1 | 1 | 4 | 1 | 1 |
| bias and DAC settle, OP0 loaded from the straps | 3 to 255 | 1 | 1 | 1 | 1 | 4 | 1 | 1 |
| ring starts | 256 | 0 | 1 | 1 | 1 | 4 | 1 | 1 |
| reference filters released | 259 | 0 | 1 | 1 | 1 | 4 | 0 | 1 |
| divider released and loop closed on one edge | 260 | 0 | 0 | 0 | 0 | 4 | 0 | 1 |
| band filters released | 268 | 0 | 0 | 0 | 0 | 4 | 0 | 0 |
| lock declared, upper code loaded | 292 or later | 0 | 0 | 1 for one edge | 0 | P in lock | 0 | 0 |
| mode change: new N, band and preset loaded | 1 after go | 0 | 1 | 1 | 1 | 4 | 0 | 1 |
| divider released and loop closed | 5 after go | 0 | 0 | 0 | 0 | 4 | 0 | 1 |
| band filters released | 13 after go | 0 | 0 | 0 | 0 | 4 | 0 | 0 |
| lock declared, upper code loaded | 37 or later after go | 0 | 0 | 1 for one edge | 0 | P in lock | 0 | 0 |

bypass_static drives the analog core's ref_bypass, which shorts the 3.4 kHz low-pass on the band DAC's reference, so it charges with the bias (about 50 ns through the bypass) and band search counts on a settled reference. With calibration, the search's first count comes 11 cycles after the release. bypass_band drives the analog core's band_bypass, which shorts the low-pass on the fine DAC's band reference (τ about 10 us), a node that moves with the band, through band search, every band move and every mode change. The bias bench releases both bypasses together 259 cycles after a 1 us supply ramp, and vtail steps by −13.1, −0.7 and −23.5 uV at typ, slow and fast within the next 0.7 us (schematic, hand runs `/work/dev/runs/z_bias_<corner>`). Once the band filter has settled, the ring runs 0.23 to 0.80 % (0.65 to 3.2 LSB) slower than on the shorted filter, because the fine DAC's mirrors draw gate current through the filter's resistor (ringdac's `release_shift_lsb`, schematic, hand runs `/work/dev/runs/z_ringdac_<point>`). The band search and the first lock run on the shorted ring, and the loop follows the drift after the release.

Lock is declared when the agreed code stays within a window of five codes for 32 cycles without saturation. On the same edge the controller loads the upper code of the limit cycle with the pre-counter cleared (the agreed code after a step up, the code above it after a step down), so that the first turn at P in lock steps at its first pulse down, as the later turns do. The 256 cycles of the start-up are 5.12 us. The bias bench ramps VDD from zero in 1 us with its real loads, and its three currents settle within 2 % in 18, 22 and 13 reference cycles at typ, slow and fast, and in 19 at slow process and -40 C (schematic, `benches/bias.py` run at each corner by hand). A band search adds 80 REF cycles (1.6 us) for each band searched.

## Results against the specification

Figures are those of the signoff run named in each table, on the schematic. A row marked pending is listed in `signoff/pending` with its reason.

The table of every specification row, with the run that made each figure, is at the top of the README; it is not repeated here.

## Loop runs

The loop bench (`benches/loop.py`) works at 800 MHz (N = 16) and makes its runs at the corner it is given.

First it fits the blocks. The ring on its DAC, loaded as in the PLL (tile buffer, 100 fF and the ck wire, with one inverter standing in for the divider held in reset, which moves the ring by at most 0.01 % and halves a deck's CPU time), is run at code 32 of bands 4 to 7 (ck edges 8 to 20 are enough to pick a band), and the band whose code-32 point is nearest 800 MHz is taken. That band is then run at the codes of 0, 8, 16 and so on to 63 that lie within 20 of the estimated lock, and again at the four codes next to the lock, because an 8-code chord was 0.06 % off the ring at typ. These frequencies come from ck edges 20 to 32 after the ring is kicked from its balanced operating point (note "Ring benches started from the balanced point"), and vtail is averaged over the same edges. One more deck runs the lock code at the transistor run's time step, and the table is scaled by the difference. A small deck times the divider's first fb edge after a release halfway between ck edges (its count of ck edges and its delay).

Two runs then go side by side.

- The settling run has the detector, counter, DAC and bias on transistors, the controller in SystemVerilog through d_cosim, and the real ring held in reset as the load on vtail and iref_sw. The ring and divider are replaced by an XSPICE oscillator at the fitted f(vtail) and a ripple counter by 16, whose edges are events (see the note "Fitted oscillator in the settling run"). The controller is built with an 8-cycle settle, so the loop closes on REF edge 12 with vtail at the preset, four codes from the fitted lock. The oscillator's table also holds the ring with UP held at its top code and DN held at its bottom one, so that no pulse drives it past its table. The band and preset lines are driven from time 0 at the values that the controller loads, the preset lines only until the loop closes, since the lock edge loads a preset of the controller's own, and the bias and DAC nodes start from an operating point of the fit circuit, so that vtail is at the preset's level when the loop closes. The run is made in two passes of the same deck: the first runs just past the first comparison and records the ring's edges, and the second releases the divider half-way between two ring edges with the ring's phase moved so that the first FB edge comes 3 ns late (see the note "Model agreement at slow"). It stops 160 REF cycles after the loop closes. It steps at most 90 ps; if a pass stops with the time step too small, both passes are made again at 80 ps, and `settle_step_ps` prints the limit that reached the end (note "Settling run stops after the loop closes"). It is judged over its last 80 cycles: every FB edge within 1 ns of its REF edge and the mean frequency within 0.05 % of 800 MHz. The window starts well after lock is declared and holds several limit cycles, because a shorter one can start and end on different sides of an excursion of the code (see the note "Settling run judged over too short a window at typ").
- The transistor run has the whole PLL on transistors, with the controller's outputs held as they are in lock (P = 16). It starts from a snapshot of the ring on its DAC at the upper code of the limit cycle (every ring node and vtail at a ck edge after edge 28, given as .ic), with the pre-counter empty. The ring runs 16 cycles with hold high, and its frequency is compared with the fit (`fit_error_pct`). The divider is then released halfway between two ck edges, and REF is placed so that the first comparison lies 60 ps past the detector's zero on the DN side, so that it borrows from the pre-counter at once. It lasts ten reference cycles, with 200 steps a ck cycle, and is judged on every FB edge within 1 ns, 16 ck edges between FB edges and the direction of every counted MODIFY pulse. Period jitter is taken over the whole judged window, and power over the same window.

`loop.locked` is 1 only when both runs show lock.

Before the transistor run, a short deck measures the detector's own skew, the delay between a REF edge and the divider's FB edge at which the detector sees no error (FB leaves the divider's output flip-flop with a slow edge, 252 ps at slow against 35 ps for REF). The first error is planned 60 ps past that point, on the code above the lock, with the pre-counter empty (set by .ic on the counter's latches with load low), so that a step each way falls inside the ten cycles. The scaling of the fit by a deck at the transistor run's time step removed the 0.14 % fit error that fast had shown. While both runs go, the model is fitted at the corner (`fit.corner_parameters` at N = 16, in the fit's band alone) and started from the settling run's start state. The model's fit takes the ring points and the divider's count and delay from the block fits rather than simulating them again (see the note "Block runs shared by the fit and the model"): the block fits also run their band's codes 0, 32 and 63, so the model's table needs no ring run of its own, and the model's band search, band move and start stay in that band. `model_error_pct` is the largest difference between the model's and the settling run's FB error on every REF cycle of the first 1.5 us after the loop closes, as a share of the 3 ns start error.

Figures of the clean-clone `.ci/run` of commit 8ffa121 at typ and fast, and of the loop bench by hand at slow on commit 93d837f (`/work/dev/runs/z_loop_slow`), whose settling deck kept its start only with the V_SG/R reference's nodes held (see the note on the settling deck's start); schematic, and model for the last two rows.

| figure | typ | slow | fast |
|---|---|---|---|
| block fits: band taken and fitted lock code | 7, 14.7 | 7, 47.9 | 6, 25.8 |
| block fits: scaling by the deck at the transistor run's time step | 0.068 % | 0.078 % | 0.084 % |
| settling run: V_SG/R reference's nodes held at the start | no | yes | no |
| settling run: step limit that reached the end | 90 ps | 90 ps | 90 ps |
| settling run: first error after the loop closes, and DIR | +2.88 ns, up | +2.90 ns, up | +2.96 ns, up |
| settling run: release to the nearest ring edge (half a period is 625 ps) | 500 ps | 523 ps | 580 ps |
| settling run: lock declared after the loop closed | 1.36 us | 1.38 us | 1.42 us |
| settling run: code and span over the last 80 cycles | 15, 1 | 49, 0 | 26, 1 |
| settling run: worst FB error over the last 80 cycles | -154 ps | 133 ps | -119 ps |
| settling run: frequency error over the last 80 cycles | +34 ppm | +100 ppm | +50 ppm |
| detector skew, REF to FB | 46.0 ps | 64.8 ps | 30.7 ps |
| transistor run: start code | 15 | 48 | 26 |
| transistor run: ring with hold high against the fit (`fit_error_pct`) | +0.0025 % | -0.0001 % | -0.0167 % |
| transistor run: first FB error, planned | -123.5 ps, -106.0 ps | -135.1 ps, -124.8 ps | -120.7 ps, -90.7 ps |
| transistor run: worst FB error | +132 ps | +208 ps | +155 ps |
| transistor run: code steps up and down | 1, 1 | 1, 1 | 1, 1 |
| transistor run: MODIFY pulses, all in the right direction | 10 | 9 | 10 |
| period jitter with P = 16, peak-to-peak over the ten cycles | 9.69 ps | 8.72 ps | 10.15 ps |
| power of the PLL at 800 MHz | 3.40 mW | 3.27 mW | 3.44 mW |
| model against the settling run (`model_error_pct`) | 5.6 % | 8.2 % | 4.7 % |
| model against the transistor run, not judged | 1.2 % | 3.7 % | 1.3 % |

The limit cycle's period jitter depends on where the target falls between two codes, so these ten-cycle figures from one lock position are not its worst case.

The settling figures above come from before the lock edge loaded the upper code. With that load, the loop bench in the clean-clone `.ci/run` of commit 70badd0 gave, at typ, slow and fast, a worst FB error over the last 80 cycles of −137, −71 and −127 ps, lock declared 1.40, 1.38 and 1.42 us after the loop closed, and `model_error_pct` of 9.7, 9.9 and 7.1 %, with lock in every run and the same transistor-run figures as the table.

With the band plan re-cut for the repaired band filter, the fitted lock moved to band 7 codes 14.7 and 47.9 at typ and slow and band 6 code 25.8 at fast, from band 7 codes 17.9, 46.4 and 32.0 in the `.ci/run` of commit aa19605. The period jitter is 9.69, 8.72 and 10.15 ps, against 9.72, 8.85 and 9.84 ps there and 7.76, 7.74 and 7.46 ps in the `.ci/run` of commit f4f20aa. Each code is a larger step now, and the 10 % margin that the plan's widening asks for (10.8 ps) holds in these runs. Power is 3.40 mW at typ, against 2.78 mW before the ring's larger current. Against the `.ci/run` of commit ca3526d, whose ring still had symmetric loads and a replica amplifier, the fitted lock moved from band 7 code 20.1, band 7 code 42.1 and band 6 code 44.2 to band 7 codes 39.6, 25.0 and 26.6, the period jitter fell from 11.03, 9.03 and 8.99 ps to 7.76, 7.74 and 7.46 ps, and the model agreement went from 7.8, 8.9 and 5.7 % to 7.5, 9.2 and 4.1 %. Both figures are sensitive to the fit at the level of a few hundredths of a percent. The transistor run's ring agrees with the fit within 0.02 % at every corner.

In the `.ci/run` of commit f4f20aa the first error of the settling run lies between 169 ps (typ) and 13 ps (fast) short of the planned 3 ns. The first pass fixes the ring's phase, but the moved phase also moves the solver's time points, so the second pass does not repeat the first exactly. The model starts from the run's own first error, so the comparison is not affected.

Before the dump node, each code step that switched several bits of the fine DAC (three at typ's 51/52, five at fast's 47/48) pulled the DAC's sum node down by 5 to 7 mV, because a bit switched off steered its current to ground and its switch node had to charge back to the sum voltage when the bit came on. The ring's period then grew by up to 2 % for about 30 ns. With the off sides on a dump node held at the sum voltage by its own diode, the dip on 48 to 47 fell from 6.5 to 0.2 mV and on 47 to 48 from 5.4 to 2.1 mV (see the code-step note). The period jitter is that of a noiseless run: it is the limit cycle of the code and the proportional kicks, not random jitter.

At slow the model agreed with the circuit to only 26.8 % of the step in the `.ci/run` of commit 828cab1. The bench was at fault twice: the fitted ring was clamped at the top of its table while UP pulses lifted vtail past it, and the first error depended on the free-running fitted ring's phase at the release. With both mended, and the bias and DAC started from the fit circuit's operating point, the figure was 14.3 % in the `.ci/run` of commit c299fcc, 10.2 % in that of commit 191f32e, 9.9 % in that of commit 5fe380a, 8.9 % in that of commit ca3526d and 9.2 % in that of commit f4f20aa. Most of what is left at slow is the detector's reset pulse, during which UP and DN are both on for 0.78 ns, and which the model does not hold (see the note on model agreement at slow).

## Run from power-up through lock

`make lock-turn` (`benches/lock_turn.py`) runs the whole PLL on transistors with the controller through d_cosim, from a 20 ns supply ramp with no initial conditions, at 800 MHz with P in lock 16. The controller is a build with a 96-cycle settle, runs OP0 from its straps with no band search or band moves, and drives both filter bypasses. Band and preset lie ten codes above the loop bench's fitted lock at the corner. REF is a 50 MHz pulse with 100 ps edges through 200 Ohm into an sg13g2_buf_2, and ck drives an sg13g2_buf_8, 100 fF and the divider. The run steps at most 20 ps and stops at 4.8 us, and the period jitter is taken over every ck period from the lock declaration to the end, which holds the first turn after the switch to P = 16 and several after it. These are the period-jitter figures that include the first turn after lock. The loop bench's ten cycles started in lock do not, and are what the signoff row judges. The run takes about 6,000 CPU s, so it is not part of CI.

Figures of the runs by hand on the commit of the repair of the first turn (run folders `/work/dev/runs/turn_fix_typ` and `turn_fix_fast`), schematic, noiseless. The slow corner was not run.

| figure | typ | fast |
|---|---|---|
| band and preset | 7, 25 | 6, 35 |
| lock declared after the loop closed | 1.62 us | 1.66 us |
| agreed code before lock, and the code that lock loaded | 14 after a step down, 15 | 26 after a step up, 26 |
| REF cycles from the declaration to the first code step | 1 | 1 |
| code steps after the declaration | 8 | 8 |
| FB error after the declaration | −176 to +59 ps | −144 to +42 ps |
| ck periods, and their mean frequency | 919, 800.04 MHz | 887, 800.02 MHz |
| period jitter from the declaration to the end, P = 16 | 10.99 ps | 10.58 ps |
| the same from 0.6 us after the declaration | 10.45 ps | 10.13 ps |
| CPU time | 5,888 s | 6,033 s |

Before the repair, at fast (commit 0a23d7a, `/work/dev/runs/turn_fault`), the same run declared lock at the same time and code, but the code stayed at 26 for 13 REF cycles after it while FB ran to −288 ps, and the period jitter from the declaration was 14.57 ps against the 12 ps limit (10.08 ps from 0.6 us after it). The note on the first turn after lock has the cause and the rules compared. How much the 20 ps step alone spreads the period was not measured here.

## Loop dynamics (model)

`benches/model.py` fits the model at each corner from its own block simulations (detector, ring on its DAC with UP and DN held, neighbouring codes at each operating point, the ring's tail step with vbp free and with vbp held, and the divider) and then runs the linear part for bandwidth and phase margin, the relock sweep and the limit-cycle sweep. The limit-cycle sweep places the target at each point's lock code and also at codes 9 and 54, the ends of the window in which the controller keeps a lock without a band move (see the note "Limit cycle at the ends of the centring window"). The model and its fit are described in the document "Phase-domain model". Figures of the clean-clone `.ci/run` of commit 8ffa121 (model), on the repaired band filter.

| figure | typ | slow | fast |
|---|---|---|---|
| bandwidth, smallest and largest over the five points | 2.02, 2.49 MHz | 1.87, 2.41 MHz | 2.03, 2.44 MHz |
| phase margin, smallest | 71.1° | 68.7° | 72.7° |
| bandwidth range and smallest phase margin with the feed-forward ratio at 0.95 and 1.05, not judged | 1.97 to 2.55 MHz, 70.8° | 1.81 to 2.49 MHz, 68.3° | 2.00 to 2.49 MHz, 72.5° |
| relock to 0.5 %, worst of the 20 moves from presets stored at typ and 10 and 20 codes off (the row) | 2.56 us (N 8 to 14) | 2.06 us (N 10 to 12) | 2.40 us (N 8 to 10) |
| the same, presets as stored | 0.96 us | 1.26 us | 2.40 us |
| the same, presets 10 and 20 codes off | 2.56 us | 2.06 us | 1.90 us |
| relock until every FB edge is within 1 ns, presets as stored, and off | 0.78, 2.38 us | 2.14, 2.32 us | 2.22, 2.08 us |
| relock from presets stored at the corner itself | 0.30 us | 0.32 us | 0.28 us |
| relock with band0's share of each band step lagging by 200 ns, and to FB within 1 ns, not judged | 2.32, 2.14 us | 2.06, 2.34 us | 2.40, 2.22 us |
| limit cycle: worst period jitter at 800 MHz, and over all five points | 7.4, 14.4 ps | 6.5, 12.5 ps | 8.6, 14.5 ps |
| limit cycle over all five points: at the lock codes, at code 9, at code 54 | 11.3, 14.4, 11.5 ps | 11.6, 12.5, 10.3 ps | 12.9, 14.5, 11.8 ps |
| alpha (UP, DN) | 0.196, 0.208 | 0.180, 0.192 | 0.201, 0.213 |
| epsilon, mean | 0.354 % | 0.310 % | 0.361 % |
| MODIFY period | 10.0 ns | 10.7 ns | 8.5 ns |
| pole of vbp's diode | 290 MHz | 357 MHz | 303 MHz |
| ring gain, d ln f / d ln I | 0.71 | 0.65 | 0.73 |

The bandwidth over the three corners runs from 1.87 MHz (slow) to 2.49 MHz (typ), so the rows hold with 25 % of margin to the lower limit and 17 % to the upper one. The relock row holds (2.56 us against 3), and the 1.5 us stretch is missed. The presets 10 and 20 codes off are a large step of frequency at the 34 % fine span, and the slowest move, N 8 to 14 at typ, runs through several bands.

Every swept code stays within two codes (span 1). The worst limit cycle over all five points is 14.4 ps at typ and 14.5 ps at fast, at N = 8 in band 1 at code 9 (12.5 ps at slow, in band 2). The fine span is 34 % for the band overlap at the fast and hot crossing, and each code is the larger step at the low end of a band. At 800 MHz the limit cycle is 6.5 to 8.6 ps. No row judges the model's sweep: the period-jitter row is the loop's transistor run at 800 MHz. The 12 ps of the specification is missed at 400 MHz in the model. It is listed in `signoff/pending` as `limit_cycle_all_points`.

The controller's acquisition gear drops the pre-counter to P = 1 while the code walks one way at the detector's top rate, and returns to P = 4 at the first reversal (see the note on the acquisition gear). In the `.ci/run` of commit f4f20aa the worst relock is 1.24 us at typ, on the move from N = 12 to 16 with the presets 10 and 20 codes off, and 1.22 us at fast, so every corner meets the 3 us row and the 1.5 us stretch row, which the fast corner had missed at 2.56 us in the run of commit ca3526d. At slow, three of the five presets stored at typ lie in bands that do not reach their targets, so the bench replaces them by the corner's own (`presets_replaced`). Relock until every FB edge lies within 1 ns takes longer, up to 2.74 us at typ with the presets as stored and 3.46 us with them off, and no row judges it. On a mode change that moves the band, the DAC's cascode bias dips and recovers with a time constant of about 200 ns at slow (see the note on model agreement at slow). The model does not hold that recovery, so relocks across bands may be a little longer than the model's figures. The bench also repeats the relock sweep with the band-change lag measured at slow (see the note "Band changes at the slow corner"), which the row does not judge, and its worst move takes 1.44 us, at fast.

## Random jitter (estimate)

`rakkel/noise.py` estimates random jitter at the 800 MHz point from .noise and the impulse sensitivity function (37 charge kicks in one transient, and .noise of the ring's devices held at 16 instants of the cycle), with the DAC and bias noise taken by .noise at vtail and at vbp. The method is described in the document "Random jitter estimate". The reference is taken as ideal. Figures of the model bench in the clean-clone `.ci/run` of commit 8ffa121 (model, an estimate from .noise and the impulse sensitivity function). The row is judged at typ, where the 800 MHz point lies in band 7 at code 15 (fitted lock 14.95), at which the ring runs at 800.7 MHz. That run also made the estimate at slow (band 7 code 48, 800.1 MHz) and fast (band 6 code 26, 800.2 MHz) for information; the bench now runs it at typ alone, where the row is judged, because at slow and fast it cost about 1,900 CPU seconds of each CI twice (the spec check and the planted proportional-branch fault).

| source, jitter 10 kHz to 25 MHz | typ | slow | fast | budget |
|---|---|---|---|---|
| ring | 5.13 ps rms | 5.64 ps rms | 4.94 ps rms | 8 ps |
| DAC and bias, through vtail and vbp | 18.1 ps rms | 18.1 ps rms | 18.3 ps rms | 8.6 ps (5 and 7 ps below) |
| of which the vtail path | 17.4 ps rms | 16.8 ps rms | 17.9 ps rms | 5 ps |
| of which the bias core, within the vtail path | 1.26 ps rms | 1.49 ps rms | 1.19 ps rms | |
| of which the replica and vbp | 5.03 ps rms | 6.65 ps rms | 3.68 ps rms | 7 ps |
| total | 18.8 ps rms | 19.0 ps rms | 18.9 ps rms | 12 ps (the row's limit is 15 ps) |
| supply, per mV rms of white supply noise | 5.53 ps rms (4.34 from the static gain alone) | 6.22 ps rms, static gain alone | 3.60 ps rms, static gain alone | |

The budget column is the plan's split of the 15 ps row at typ, 12 ps in all. The DAC and bias parts add as variances, not as sums. At typ the vtail path carries 92 % of their variance and vbp 8 %, and at slow vbp carries 13 %. The split within the vtail path by device was not read for this run. The ring's own part and the replica and vbp part meet their budgets at every corner, and the vtail path misses its 5 ps. The free-running ring's phase noise at 1 MHz is -95.9 dBc/Hz at typ in the bench's noise table (-95.8 at slow and -96.1 at fast). The supply figure at typ goes through the supply step that the bench fits at its own 800 MHz point (72.6 MHz/V static, a kick of 0.590 %/%), and at slow and fast it comes from the static supply gain alone.

Against the `.ci/run` of commit dca6dd7 (18.1 ps at typ), the total rose by 0.7 ps at typ: the 800 MHz point moved to code 15 with the band plan re-cut for the repaired band filter, and the vtail path's part rose from 16.6 to 17.4 ps. The cause of that rise was not analysed. Against the `.ci/run` of commit f4f20aa (19.8 ps at typ), the ring's own part fell from 6.3 to 5.1 ps with more current in the ring, and the vtail path's from 18.7 to 16.6 ps, while the replica and vbp part rose from 1.0 to 5.1 ps. Against the `.ci/run` of commit ca3526d, on the symmetric-load ring with its replica amplifier, the total at typ fell from 82.8 to 19.8 ps, the replica and vbp part from 63.8 to 1.0 ps and the ring's own part from 18.2 to 6.3 ps.

The total misses its row and its stretch row and is listed in `signoff/pending`. The plot below was made from the typ table of the `.ci/run` of commit f4f20aa with `doc/plots/phase_noise.py` (model, an estimate from .noise and the impulse sensitivity function).

![Phase noise by source at 800 MHz, typ](plots/phase_noise.png)

## Drawn ring (first cut)

`layout/ring.tcl` draws the ring, replica and buffer in batch Magic from the kit's own device generators, and `signoff/ring.toml` judges it on its own: zero DRC errors in the kit's deck, an LVS match, and the `ring` bench on the extracted netlist (capacitance only) with the dac and bias schematics. The cell is 293 by 77 um. The drawing is a first cut of the earlier symmetric-load ring, from before its swing mirror was matched to its reference, so LVS compares it with that first cut's stage and replica (`layout/first_cut`), while the `ring` bench drives it from the present dac and bias schematics. The layout adds 33 to 45 fF of wiring to each stage node, next to the 55 fF output capacitor, so on the commit that added it the extracted ring ran at 0.83 to 0.87 of its schematic's frequency. The ring configuration of the `.ci/run` of commit f4f20aa passed DRC, LVS (70 devices and 6 ports) and extraction (679 fF of wiring, no resistors) and gave (extracted layout):

| figure | typ | slow | fast |
|---|---|---|---|
| f_high, band 7 code 63 | 284.0 MHz | 240.4 MHz (misses 800) | 324.2 MHz |

Figures of the `.ci/run` of commit dca6dd7. The first cut's tails are 5u units, drawn for a 5u master, and the DAC's master is now two 20u units, so on the present DAC the first cut carries about a quarter of the current that it was drawn for and runs at a third of its former frequency (858.4, 706.8 and 977.9 MHz in the `.ci/run` of commit f4f20aa). The loop's benches use the schematic ring with the drawing's wire estimates, and its own drawing follows.

![Ring layout, first cut](plots/ring_layout.png)

## Controller logic bench

`benches/logic.py` runs the controller in Icarus with cocotb, closed around the model's plant once a REF period, at nominal band and ring gains and at spreads that cover the three corners, and a reset test that fails on any X or Z output during reset and for 300 cycles after it. In the `.ci/run` of commit f4f20aa all 56 cases passed, as in that of commit ca3526d. With the bound on band moves the bench has 58 cases, and all 58 passed in the `.ci/run` of commit 1221719 (144 CPU s). They include calibration at every N, targets beyond band 7 and below band 0 (cal_fail, no wrap), every ordered move between the five points (relock 0.82 to 0.92 us in the plant), the acquisition gear from presets 48 codes off (within 0.5 % after 1.14 us, lock after 2.40 us) and its absence from presets 4 codes off, loss of lock after a 10 % jump with recovery, lasting saturation, the band-0 case at 392 MHz, a lock at code 62.25 of band 7, FB within 150 ps of REF over 10,000 cycles, the band-search count with FB from 40 to 60 MHz, a sweep of 200 targets on the nominal and the spread plants,, the bypasses at a cold start, a band move and a mode change, and a loop that loses lock in two bands in turn, which must end in cal_fail after two moves when each lock lasts 200 cycles and move on every loss when each lasts 1100. The list with each case's checks is in the document "Controller", section Logic bench.

## Controller implementation

The controller goes through the kit's stock OpenROAD flow on the ihp-sg13g2 platform by one short script (`benches/flow.py`, `make flow`), with the project's own configuration, SDC and three Tcl hooks in `flow/`. The flow repairs timing at the slow and fast corners, and the bench then reads the routed design at each corner with parasitics from the platform's RCX rules, which have one nominal corner, so both corners use the same extraction. The slow corner is the kit's slow Liberty at 1.08 V and 125 C, and the fast corner its fast Liberty at 1.32 V and −40 C. Every figure below is from the routed layout with those parasitics, in the `flow` bench of the clean-clone `.ci/run` of commit 1221719, which gave the same figures as a hand run of `make flow` on the same change. The bench took 423 CPU s there, most of it in detailed routing.

| figure | slow | fast |
|---|---|---|
| REF period | 20 ns | 20 ns |
| FB period, as constrained | 6 ns | 6 ns |
| worst setup slack, 5 % derate | +2.629 ns | +3.738 ns |
| worst hold slack, 5 % derate | +0.240 ns | +0.097 ns |
| routing violations, antenna nets | 0, 0 | |
| cells (fill excluded), cell area | 2,356, 34,860 um² | |
| die, utilization | 91,428 um² (302 um square), 0.49 | |

The constraints are those of the document "Controller", section Implementation. REF is 20 ns. FB is constrained at 6 ns, 7 % faster than band 7 code 63 divided by 8 at the fast and hot crossing (155.6 MHz on the schematic) and 52 % faster than at the fast corner (109.5 MHz). The only path between the clocks, the Gray count into its first synchroniser flop, is bounded by one FB period, and the reset's release into the FB counter by one REF period. Inputs and outputs on REF carry 30 % of the period late and 0 early, counted from REF's mean arrival at the registers, with sg13g2_buf_4 drivers and 10 fF loads. The worst setup path at both corners is the half-period path from the code sampled on REF's falling edge.

## Block benches of the project

These benches are run by hand (`make blocks CORNER=...`) and are not part of CI, because together they take about 25 CPU minutes a corner. Figures are from their last runs, which the paragraph below the table names.

| bench | what it shows | typ | slow | fast |
|---|---|---|---|---|
| counter | functional checks (load, carries, saturation, P = 1, 4, 16) | 77 of 77 pass | 77 of 77 pass | 77 of 77 pass |
| counter | shortest MODIFY period that counts | 2.0 ns | 3.0 ns | 1.6 ns |
| divider | functional checks (N = 8 to 16 at 0.8 and 1.1 GHz, first edge N cycles after release) | 52 of 52 pass | 52 of 52 pass | 52 of 52 pass |
| divider | ck-to-fb delay | 324 ps | 449 ps | 241 ps |
| ring_step | pole of vbp's diode against vtail, and settling after a tail step, at the master currents of the 800 MHz point | 406.5 MHz, 1.77 ns | 378.7 MHz, 2.31 ns | 411.5 MHz, 1.91 ns |
| ring_step | output periods until a tail step's answer keeps the right sign, worse direction, at the same currents (798.8, 813.4 and 797.6 MHz) | 0 | 0 | 0 |
| ring_supply | kick within 5 ns and settling to 10 % after a +1 % supply step at 800 MHz | +0.105 %/%, 243 ns | +0.263 %/%, 128 ns | +0.298 %/%, 177 ns |
| ring_supply | static supply gain at 800 MHz | 0.089 %/% | 0.318 %/% | 0.127 %/% |
| detector_counter | errors of alternating sign at t_dz + 10 and + 100 ps, P = 1 | not run | code alternates on all 8 cycles | not run |
| ctrl_smoke | controller sequence through d_cosim | 27 of 27 pass | 27 of 27 pass | 27 of 27 pass |
| bias | start-up from VDD = 0 | 17.8 cycles | 23.2 cycles | 12.0 cycles |
| bias | step on vtail when both bypasses are released, 259 cycles after a 1 us ramp | −13.1 uV | −0.7 uV | −23.5 uV |

On the ring with the drawing's wire estimates and the V_SG/R reference, hand runs of ring_step give a vbp pole of 290.1 and 357.4 MHz at typ and slow, settling in 5.45 and 6.24 ns, and the right sign from the first sample (right_sign_periods 0; f_start 728.1 and 756.2 MHz at the table's master currents). ring_supply at typ gives a kick of +0.565 %/%, a static gain of 0.125 %/%, settling in 135 ns and 6.21 ps per mV. The bias bench at typ settles in 9.5 cycles, and releasing the bypasses moves vtail by -13.1 uV (folders /work/dev/runs/m4/<bench>_<corner>). The table itself predates that change. The bias release row is from hand runs on the present DAC (`/work/dev/runs/z_bias_<corner>`). The ring_step rows, ring_supply at slow and fast, the bias start-up row and ctrl_smoke are hand runs (`/work/runs/s24`) on the ring on current-source loads with the master of two units and the start-up hold of 256 cycles (the document "Ring", section Tail step). The ring_supply figure at typ is a hand run of commit df3cc49 (the document "Ring", section Supply step). The counter, divider and detector_counter rows were not re-run on the ring on current-source loads and come from runs on the earlier symmetric-load ring.

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, and the passives against the transistors) were run once for every block bench on the earlier ring, and are in the document "Crossings of the specification's ranges". The detector and counter work at all four.

Signoff also runs the ringdac and detector benches at two of the crossings, slow transistors and wcs passives at 1.14 V and -40 C and fast transistors and bcs passives at 1.14 V and 125 C, and ringdac alone at fast transistors and bcs passives at 1.26 V and 125 C, where only the band search is judged. Figures of the clean-clone `.ci/run` of commit 8ffa121 (schematic with the drawing's wire estimates):

| figure | limit | slow, -40 C | fast, 125 C, 1.14 V | fast, 125 C, 1.26 V |
|---|---|---|---|---|
| band 0 code 0 | at most 400 MHz | 216.3 MHz | 385.5 MHz | 391.7 MHz, not judged |
| band 7 code 63 | at least 800 MHz | 821.0 MHz | 954.0 MHz | 971.3 MHz, not judged |
| band overlap | at least 5 % | 6.69 % | 5.65 % | 5.78 %, not judged |
| pushing over the five targets | at most 0.3 %/% | 0.233 %/% | 0.178 %/% | 0.167 %/%, not judged |
| band search misses at 400 and 800 MHz, shorted and settled | 0 | 0 | 0 | 0 |
| settled release shift at band 7 code 32, not judged | | -0.72 LSB | -3.01 LSB | -3.03 LSB |
| stage gain at band 7 code 63 | | 9.05 | 4.15 | 4.10 |
| smallest stack margin at band 7 code 63, up on, not judged | | -120.2 mV (dac_tail XM5) | -153.9 mV (dac_tail XM12) | -145.9 mV (dac_tail XM12) |
| duty cycle of ck at 400 and 800 MHz, not judged | | 48.3 %, 50.4 % | 35.5 %, 43.6 % | 29.7 %, 40.2 % |
| dead zone, worse sign | at most 60 ps | 47 ps | 29 ps | not run |

The DAC's reference follows V_SG/R of rppd, so the frequency at one band and code follows 1/(R·C). Over the three corners, these crossings and the passive crossings at the temperatures worst for the reference, band 7 code 63 spreads by 1.25 and band 0 code 0 by 1.78 (ringdac by hand on the schematic, document "Crossings of the specification's ranges"). The passive crossings, run by hand, are in the document "Crossings of the specification's ranges".

## CPU time

Ten clean-clone `.ci/run`s on 8 cores, each with both configurations (wall time and CPU minutes of the script and its children, user and system):

| run | signoff -j | wall time | rakkel spec check | planted faults | CPU minutes |
|---|---|---|---|---|---|
| commit 191f32e | 8 | 5,798 s | 4,012 s | 1,675 s | 558 + 2.4 |
| commit 6aeeb93: the loop's model fit in one band | 8 | 3,602 s | 2,481 s | 1,092 s | 336.6 + 1.0 |
| commit 5fe380a: also the fit sweeps without the held divider, the loop's runs leading, four model-fit decks at once | 12 | 3,181 s | 2,396 s | 754 s | 368.1 + 1.0 |
| commit 9412c61: as 5fe380a, with one bench a core | 8 | 3,101 s | 2,224 s | 846 s | 330.0 + 1.0 |
| commit c3c18ed: ring runs from the balanced point (edges 20 on), the loop closed on REF edge 12, the model fit's ends in two decks and its table in four | 8 | 3,136 s | 2,429 s | 666 s | 333.6 + 1.3 |
| commit ca3526d: the reference filters, vbp's capacitor on VDD and no pushing trim, the noise estimate at every corner, the supply step at typ and a second relock sweep with the band lag | 8 | 3,320 s | 2,217 s | 1,059 s | 340.9 + 1.8 |
| commit b0276f7: as ca3526d in its circuits and benches, alone on the machine | 8 | 3,080 s | 2,003 s | 1,039 s | 316.5 + 1.5 |
| commit f4f20aa: the ring on current-source loads, the band filter and the master of two units, without the proportional-branch fault, whose patch did not apply | 8 | 2,233 s | 1,974 s | 223 s (2 of 3 faults) | 247.9 + 1.2 |
| commit 07b7c36: as f4f20aa, with the fault's patch remade; the faulted model bench stopped at slow | 8 | 2,793 s | 2,039 s | 711 s (2 of 3 faults) | 310.9 + 1.5 |
| commit cf0029b: as 07b7c36, with the waveform reader mended, alone on the machine | 8 | 2,911 s | 1,926 s | 942 s (3 of 3 faults) | 297.0 + 1.4 |
| commit 6abf866: the model's noise runs beside its sweeps, the DAC's operating points in four decks and the logic cases in four Icarus runs, the start-up hold of 256 cycles, alone on the machine | 8 | 2,902 s | 2,005 s | 854 s (3 of 3 faults) | 315.2 + 1.6 |
| commit 1221719: the controller through the stock OpenROAD flow (the flow bench) and its bound on band moves, alone on the machine | 8 | 2,520 s | 1,752 s | 733 s (3 of 3 faults) | 274.9 + 1.5 |

The run of commit f4f20aa is not a whole CI. The planted faults run more benches in copies: the model bench at three corners for the halved proportional branch, the detector at three corners for the late catch clocks, and the logic bench for the inverted band search. In that run the patch of the proportional-branch fault had been made against the earlier DAC tail and did not apply, so its three model benches did not run and the faults check failed. The other two passed, so 2 of the 3 faults passed. The dead zone caught the late catch clocks (113 ps at slow), and the controller bench caught the inverted band search (38 failed cases). The run's 2,233 s lie under the 45-minute target and its 249 CPU minutes over the 200-minute one, but without the proportional-branch fault's benches neither figure stands for a whole CI.

The clean-clone `.ci/run` of commit 07b7c36, with the fault's patch made again against the landed tail, gave the same figure in every row and took 2,793 s (spec check 2,039 s, faults 711 s) and 310.9 + 1.5 CPU minutes. Its halved proportional branch brought the smallest bandwidth to 0.91 MHz at typ and 0.92 MHz at fast, but at slow the faulted model bench stopped on a waveform whose time column repeated itself, where ngspice's step had fallen below the printed precision in one step-response run, so that fault was not counted as caught and the run failed. The waveform reader now keeps the last row of such a run of equal times. The `.ci/run` of commit cf0029b, with that reader, gave the same figure in every row again, caught all three faults (the smallest bandwidth fell to 0.82 MHz at slow with the halved branch) and passed in 2,911 s and 297.0 + 1.4 CPU minutes, above the 45-minute and 200-minute targets. The `.ci/run` of commit 6abf866, with the short benches and the model's noise runs spread over more runs at once (the note "CI's CPU time against its 200-minute target"), gave the same figure in every row of the loop and caught all three faults (the smallest bandwidth with the halved branch 0.82 MHz at slow), in 2,902 s and 315.2 + 1.6 CPU minutes: the faults took 88 s less, the spec check 79 s more, and the loop benches still started 672 s in.

In the run of commit 1221719 the spec check's benches took 216 CPU minutes as each bench prints them: detector 722 s over its 13 runs, dac 502 s over its 8 samples, ringdac 1,725 s over its 5 points, model 3,389 s, loop 6,032 s, logic 144 s and flow 423 s. The loop, model, ringdac and detector benches, whose figures are unchanged since the run of commit f4f20aa, took 7 to 14 % less CPU time there (loop 12 to 14 %, model 10 to 13 %), which points at the host's state rather than the work. The flow bench's 7 CPU minutes are new. The logic fault failed 38 of the 58 cases. In the run of commit f4f20aa the spec check's benches took 239 CPU minutes (the sum of the figures in the table below), against 270 in the run of commit ca3526d. The two faults that ran took 7 CPU minutes and the ring configuration's bench 1.6. The ringdac bench took 423 s at typ against 533, the model bench 1,437 s against 1,674 and the loop bench 2,334 s against 2,609. The run of ca3526d had hand runs beside it for its last 20 minutes, and that of b0276f7, alone on the machine, gave the same figures in every row. The host of the first run was slower. The run of 5fe380a, with one and a half benches a core, raised every bench's CPU time by about a fifth, so `.ci/run` stays at one bench a core. The note "CI's CPU time against its 200-minute target" gives the parts and what was tried.

CPU seconds of each bench in the `.ci/run` of commit f4f20aa, at one bench a core, as each bench prints them:

| bench | typ | slow | fast | other runs |
|---|---|---|---|---|
| detector | 61 | 62 | 60 | 8 mismatch samples 61 to 84; crossings 69 (slow, -40 C) and 59 (fast, 125 C) |
| dac | | | | 8 mismatch samples 66 to 78 |
| ringdac | 423 | 392 | 450 | crossings 375 (slow, -40 C) and 304 (fast, 125 C) |
| model: fit | 721 | 689 | 753 | |
| model: linear part, relock sweeps with and without the band lag, limit-cycle sweep | 87 | 82 | 80 | |
| model: noise estimate (with the supply step at typ) | 628 | 391 | 411 | |
| model: whole bench | 1437 | 1164 | 1246 | |
| loop: block fits | 214 | 212 | 238 | |
| loop: model fit, in the fit's band | 125 | 121 | 125 | |
| loop: settling run, first pass | 67 | 59 | 69 | |
| loop: settling run (160 cycles after the loop closes) | 1042 | 979 | 1052 | |
| loop: ring snapshot | 35 | 36 | 31 | |
| loop: detector skew | 57 | 59 | 57 | |
| loop: transistor run (ten cycles, 200 steps a ck cycle) | 787 | 781 | 789 | |
| loop: whole bench | 2334 | 2252 | 2365 | |
| logic (no corner) | 164 | | | |
| flow (no corner; run of commit 1221719) | 423 | | | routed controller at its own slow and fast corners |
| ring, extracted (ring configuration) | 31 | 30 | 33 | |
| planted faults | | | | detector 81 (typ), 60 (slow), 68 (fast); logic 222; the proportional-branch fault's model benches did not run |

In these runs the model bench ran the noise estimate at every corner, and at typ it also ran the supply step, which took 231 s of its noise step. It now runs the estimate at typ alone.

The `.ci/run` of commit 8ffa121 on record took 6,549 s (spec check 4,686 s, faults 1,798 s) and 717.2 + 3.5 CPU minutes, with its loop bench at slow stopped 9 minutes in (see the note on the settling deck's start). In the clean-clone run of the same commit on this machine its benches printed these CPU seconds: ringdac 1,300, 1,242 and 1,321 at typ, slow and fast and 1,282, 974 and 885 at the three crossings, of which the band search on the shorted filter and its ends are 12 of each point's 39 transients; model 3,389, 2,711 and 2,837, of which the noise estimate 1,565, 911 and 947; loop 4,572 at typ and 4,838 at fast (settling run 2,019 and 2,048, transistor run 1,497 and 1,522); detector 119 to 159 a run over 13 runs; dac 153 to 203 a sample; logic 310; flow 1,119. Against the run of commit aa19605 (378 CPU minutes), the whole nearly doubled; the runs that grew were not compared bench by bench. The clean-clone `.ci/run` of commit b7aab77, alone on the machine, with the settling deck's start check and the noise estimate at typ alone, ran the loop bench at all three corners (slow 4,523 CPU s, with the V_SG/R reference's nodes held) and took 5,678 s (spec check 4,331 s, faults 1,272 s) and 655.2 + 3.2 CPU minutes, with the figures of the tables above in every judged row, SIGNOFF OPEN for both configurations and all 3 faults caught. The clean-clone run of commit d85758b failed after 5,622 s: signoff stopped the detector bench at slow and -40 C at its 20-minute time-out beside the loop bench (note on parallel runs and time-outs). That of commit 268616a, with the detector's time-out at 70 minutes, took 5,704 s (spec check 4,354 s, faults 1,279 s) and 660.7 + 3.2 CPU minutes, with the same loop figures as the Loop runs table at all three corners, the same detector figures at slow and -40 C as the hand run, and no other row compared; the detector took 19 minutes there at slow and -40 C. The clean-clone run of commit 70badd0, which added the lock edge's load, took 2,998 s (spec check 2,304 s, faults 644 s) and 342.8 + 1.8 CPU minutes, alone on the machine, with SIGNOFF OPEN for both configurations and all 3 faults caught; its benches were not compared with those of the runs above one by one.

The project's own block benches took the following CPU seconds in their last runs.

| block bench | typ | slow | fast |
|---|---|---|---|
| counter | 223 | 199 | 242 |
| divider | 482 | 378 | 521 |
| ring_step (hand runs `/work/runs/s24`) | 6.2 | 6.8 | 7.2 |
| ring_supply (typ on the earlier ring; slow and fast hand runs `/work/runs/s24`, on a shared machine) | 311 | 327 | 337 |
| detector_counter | | 55 | |
| ctrl_smoke (hold of 256 cycles) | 47 | 45 | 45 |
| bias (hold of 256 cycles) | 11 | 13 | 11 |

## Plots

`doc/plots/make_plots.py` makes the tuning curves and the lock transient from the folders of a whole signoff run (`make plots`). The two below were made from the `.ci/run` of commit f4f20aa and are schematic figures, with the settling run's ring and divider fitted. `layout/png.py` makes the layout picture from the GDS that `make layout` writes (`python3 layout/png.py build/layout/ring.gds doc/plots/ring_layout.png`). `doc/plots/phase_noise.py` makes the phase-noise plot of the random jitter section from the noise estimate's table, here that of the typ model bench of the same run. The tuning curves are the ringdac bench's at codes 0, 32 and 63 of every band (and 48 and 54 of band 7). The lock transient shows that run's typ settling run and the ck periods of its typ transistor run.

![Tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)
