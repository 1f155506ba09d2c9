# Ring

The ring is three source-coupled NMOS stages in a loop, with the wrap crossed so that the loop inverts. Each stage has a tail of six units of 24u by 0.5u (together 3.6 times the DAC's master of two 20u units) under a 120u by 0.26u cascode, a 40u pair, and on each side a diode-connected PMOS and a PMOS current source with its gate on vbp, both 40u by 0.26u. The outputs carry no cap_cmim: the devices and the drawing's wiring, which the schematic carries as estimates (below), set the range.

vbp is the gate of a third 40u by 0.26u PMOS diode, fed by three tail units under a cascode, so each current source carries half of a stage tail as a device ratio and follows every change of the master current at once. The conducting side's current splits evenly between its diode and its current source, so the low level is one V_SG of the diode at half the tail current, and the rise and fall currents are both half the tail. At a fixed vbp, more tail current goes into the diode and the swing grows only as its V_SG, so the ring speeds up: its frequency rises with its tail current with no loop in between, and goes as about the 0.8 power of it. vbp hangs from VDD through its diode, so it follows a fast supply step with the loads' sources.

The ring's replica bias is this vbp diode together with the DAC's reference. The swing is one V_SG of a 40u by 0.26u load diode, and the frequency is about the tail current over the node capacitance and that swing. The DAC's reference current is V_SG/R of a PMOS diode of the loads' length across rppd (note on the V_SG/R reference). So the ratio of current to swing, and with it the frequency at one band and code, follows 1/(R·C) rather than the transistors' corner. Over the three corners and the four crossings that bound it, it spreads by about 1.5 at band 0 code 0 and 1.3 at band 7 code 63 (the crossings document). The replica block holds the vbp diode and the cascode bias. vcas is a wide-swing bias: a 2u by 0.26u diode carries 20 uA from iref_sw through a W/L-8 PMOS mirror, plus an eighth-size copy of the vbp diode (a sixteenth of a stage tail). So vcas follows the cascode's V_GS at the stages' own current, and the tail keeps its V_DSsat over the bands and corners (note on the ring's room and pushing).

ring_rst drives a 2u NMOS that pulls stage 1's outn towards VSS, which stops the ring with stage 1 low on outn and the other stages following. The buffer is an NMOS pair with a PMOS mirror load, tailed by two master copies, followed by a small inverter, sg13g2_inv_2 and sg13g2_inv_8.

## Ports

| cell | port order |
|---|---|
| ring | vtail iref_sw ring_rst ck VDD VSS |
| ring_stage | inp inn vtail vcas vbp rst outp outn VDD VSS |
| ring_replica | vtail iref_sw vbp vcas VDD VSS |
| ring_buffer | inp inn vtail ck VDD VSS |

## Stage devices

| device | W / L | fingers, copies | why |
|---|---|---|---|
| tail | 24u / 0.5u | ng = 4, m = 6 | 3.6 times the master; a quarter of the 6u unit's density, so V_DSsat is about 0.15 V at typ |
| cascode | 120u / 0.26u | ng = 12 | holds the tail's drain off the supply; V_DSsat about 0.14 V at typ |
| pair | 40u / 0.26u | ng = 8 | twice minimum length; 40u keeps the next stage's gate load down |
| diode load | 40u / 0.26u | ng = 8 | carries half the tail and sets the swing at its V_SG; twice minimum length, four times the first cut's load area with the current source |
| current-source load | 40u / 0.26u | ng = 8 | a copy of the vbp diode, half the tail at once |
| reset, dummy | 2u / 0.13u | | reset on outn, matching drain on outp |

| replica device | W / L | fingers, copies | why |
|---|---|---|---|
| feed-forward copies | 24u / 0.5u | ng = 4, m = 3 | half a stage tail from the master |
| their cascode | 60u / 0.26u | ng = 6 | the stage cascodes' density, so the copies' drains sit as theirs |
| vbp diode | 40u / 0.26u | ng = 8 | matched to the stage current sources |
| cascode bias floor | 4u / 4u NMOS, 32u / 4u PMOS | ng = 4 | 20 uA from iref_sw; W/L 8 keeps the PMOS source saturated at 1.14 V, so vcas does not follow the supply |
| cascode bias copy | 5u / 0.26u | | an eighth of the vbp diode: a sixteenth of a stage tail into vcas |
| vcas diode | 2u / 0.26u | | the cascode's length at about eight times its density: vcas near 0.56 V at typ, band 7 code 63 |
| vcas capacitor | 26u x 26u cap_cmim | | 1 pF against the tail edges |

## Wire estimates

The schematic carries the first drawn cut's extracted wiring (Magic, capacitance only) on every net of the ring block, scaled where the present devices are larger. The drawing must keep each net within its estimate.

| net | first cut | estimate | scale |
|---|---|---|---|
| stage nodes | 33.5 to 45.4 fF | 67 to 91 fF | 2, for 24 drain fingers on each node against 12 |
| vbp | 53.6 fF | 214 fF | 4, for 56 gate fingers against 14 |
| vcas | 68.8 fF | 103 fF | 1.5, tracks along a row that the loads lengthen |
| vtail (ring part) | 58.6 fF | 88 fF | 1.5 |
| iref_sw | 48.5 fF | 73 fF | 1.5 |
| ring_rst | 19.9 fF | 30 fF | 1.5 |
| ck | 3.7 fF | 6 fF | 1.5 |
| stage tail (pair's source), cascode's source | 31.1, 38.9 fF | 47, 58 fF | 1.5, in ring_stage |
| replica's mirror node, copies' drain | 35.5, 17.5 fF | 36, 18 fF | 1, in ring_replica |
| buffer's tail, amplifier, mirror, square, drive | 9.4, 9.9, 8.4, 7.0, 4.6 fF | the same | 1, in ring_buffer |

## Results

`benches/ringdac.py` runs the ring on the real bias and dac, with ck loaded by an sg13g2_buf_8, 100 fF and an sg13g2_inv_1 on a separate supply, and the bits and ring_rst through sg13g2_buf_1. Each point starts from the balanced operating point with ring_rst low, is kicked into oscillation by a 150 ps reset pulse, and takes the frequency of ck over eight cycles from the 20th rising edge (ten at the operating points), with trap and about 50 steps a cycle (note "Ring benches started from the balanced point"). Pushing is the worst of the five operating points (400 to 800 MHz) at the chosen code with the whole supply at ±2 %. When one of them lies outside the range, pushing_pct_per_pct is not printed, so its row fails. The worst over the points in range is then still printed as pushing_in_range_pct_per_pct, and pushing_points counts them. Power is that of the bias, dac and ring with its buffer at the 800 MHz point.

The nominal runs of the 400 and 800 MHz points also write ck at the tile load, and the bench reads its duty cycle at half supply and its mean 10 to 90 % rise and fall times over the same ten cycles (duty_400_pct, rise_400_ps, fall_400_ps and the same at 800). A point outside the range prints none of these. We aim for a duty cycle of 45 to 55 % at every corner and crossing, which no row checks yet. At 50 steps a cycle an edge gets only four or five time points, and at 800 MHz and typ the edges read 3 to 5 % longer than at 250 steps a cycle (a hand run of that point alone), while the duty cycle moves by less than 0.05 percentage points.

The tables come from the ringdac bench run by hand on the schematic with the drawing's wire estimates, the V_SG/R reference and the band plan of 1.19 a band and 34 % of fine span, one deck at a time (folders /work/dev/runs/m2/rd_<corner>, kept outside the project). The crossings and the passive crossings are in the crossings document. The clean-clone CI's figures are in the README and the datasheet.

| figure | typ | slow | fast |
|---|---|---|---|
| f_low_mhz (band 0, code 0) | 296.3 | 295.3 | 315.5 |
| f_high_mhz (band 7, code 63) | 920.9 | 834.6 | 1001.0 |
| overlap_min_pct | 7.97 | 7.01 | 7.96 |
| pushing_pct_per_pct (DAC's share) | 0.167 (0.079) | 0.200 (0.133) | 0.139 (0.072) |
| stage_gain_min | 6.35 | 5.48 | 6.43 |
| power_mw at 800 MHz | 3.18 | 3.09 | 3.19 |

| band | typ, codes 0 / 32 / 63 (MHz) | slow | fast |
|---|---|---|---|
| 0 | 296.3 / 332.6 / 366.4 | 295.3 / 328.2 / 358.6 | 315.5 / 355.4 / 392.6 |
| 1 | 339.3 / 380.9 / 419.4 | 334.5 / 371.8 / 406.2 | 361.9 / 407.4 / 449.6 |
| 2 | 388.5 / 436.0 / 480.1 | 377.6 / 419.9 / 458.7 | 416.5 / 468.7 / 517.2 |
| 3 | 444.4 / 498.4 / 548.5 | 427.6 / 475.2 / 519.1 | 476.7 / 536.1 / 591.3 |
| 4 | 505.1 / 566.5 / 623.4 | 483.0 / 536.9 / 586.3 | 543.7 / 611.3 / 674.0 |
| 5 | 576.4 / 646.1 / 710.5 | 545.8 / 606.4 / 661.9 | 620.6 / 697.3 / 768.4 |
| 6 | 658.0 / 737.2 / 810.2 | 614.7 / 681.7 / 741.8 | 711.7 / 799.3 / 880.3 |
| 7 | 748.9 / 838.2 / 920.9 | 693.2 / 767.8 / 834.6 | 810.4 / 909.3 / 1001.0 |

With the reference following V_SG/R, band 0 code 0 now sits within 7 % over the three corners, and the slow corner no longer gives the highest frequency there. The ring goes as about the 0.8 power of its tail current at typ, as low as the 0.57 power at fast and hot, where the load diode's V_SG at band 0's current is mostly overdrive. That sets the band overlap there (5.74 %). The tables below this point, on the tail step and the supply step, were measured on the ring before the wire estimates and the V_SG/R reference, with 5u tail units and output capacitors. The ring_step bench by hand on this tree answers a tail step with the right sign at once at typ and slow (right_sign_periods 0, folders /work/dev/runs/m4/ring_step_typ and ring_step_slow).

### Tail step

`benches/ring_step.py` drives vtail from the levels of a copy of one master unit, because the DAC's 25 ns master node would hide the ring's own answer. The unit's current comes from a table by corner (64, 69 and 61 uA at typ, slow and fast, near 800 MHz for the ring on current-source loads) and rises by 17 %, first as a 2 ns pulse at 20 ns, then as a step at 40 ns that falls back at 60 ns. Each edge takes 100 ps. An AC run of vbp against vtail gives the pole of vbp's diode, still printed as replica_pole_mhz. Settling and rise times are read on per-period averages of ck, so they carry about one output period of resolution.

The ring must answer a step of tail current with the right sign within one output period. We judge that on the stage outputs rather than on ck. Each stage's differential output crosses zero twice a period, so the three stages give six crossings a period, and the frequency is taken over every interval between successive crossings. The stage delays differ by up to 3 %, so each interval is scaled by its own share of the period over the 5 ns before the step. This gives one sample every stage delay (170 to 290 ps in these runs), and the moment at which the frequency changes side is interpolated between samples. In the settled states the samples scatter by at most 1.2 % of the step rms. The right-sign time is measured from the start of the vtail edge to the moment after which the frequency stays on the right side of its mean over the 2 ns before the step. The wrong-way peak is the largest excursion the other way, in percent of the settled change. right_sign_periods is the worse of the two steps in periods of the frequency that each step settles to, and wrong_way_peak_pct is the worse of the two peaks.

The ring on current-source loads gives the following (hand runs `/work/runs/p1/ring_step_typ`, `ring_step_slow` and `ring_step_fast` of commit aa3dd10, one master unit, at the table's earlier currents of 54, 78 and 40 uA; the table was moved to 64, 69 and 61 uA after these runs). The old replica's figures, at currents that put it near 800 MHz, are in the last column.

| figure | typ, 54 uA | slow, 78 uA | fast, 40 uA | old replica at typ, 58 uA |
|---|---|---|---|---|
| f_start_mhz | 706.8 | 877.6 | 588.0 | 800.9 |
| freq_step_pct for a 17 % step | 11.96 | 9.67 | 11.82 | 16.15 (at 54 uA) |
| replica_pole_mhz | 368.9 | 438.5 | 334.1 | 96.3 |
| replica_settle_ns | 1.38 | 2.63 | 2.63 | 6.0 (at 54 uA) |
| freq_rise_ns | 1.16 | 1.41 | 0.91 | 6.1 (at 54 uA) |
| pulse_phase_cycles | 0.131 | 0.145 | 0.093 | 0.368 (at 54 uA) |
| right_sign_up_ns, right_sign_down_ns | 0, 0 | 0, 0 | 0, 0 | 2.32, 3.10 |
| right_sign_periods | 0 | 0 | 0 | 2.48 |
| wrong_way_peak_pct | 0 | 0 | 0 | 52.7 |
| ngspice CPU | 5.7 s | 6.6 s | 6.2 s | 6.7 s |

The ring answers a tail step with the right sign from its first sample at every corner, so the one-period requirement is met. The frequency step is 0.57 to 0.70 of the current step within a few periods, the ring's own law, where the old replica reached 0.95 only after its loop had turned the wrong-way start round. The proportional pulse's phase is smaller for the same reason, and alpha at the DAC's sum was raised from 0.21 to 0.262 to keep the bandwidth (doc/blocks/dac.md).

## Supply step

On the ring on current-source loads vbp is a diode on VDD, so it follows a fast supply step by itself. ring_supply by hand at typ (`/work/runs/p3/supply_typ`, commit df3cc49, band 7 code 40 at 799.9 MHz) gives a kick of +0.105 %/% in the first nanoseconds, 1.17 times the static 0.089 %/%, settling in 243 ns, with a fitted transfer of +547 MHz/V over 1.1 ns, -613 MHz/V over 2.2 ns and +76 MHz/V over 68.5 ns on a static 59.6 MHz/V, and 4.59 ps per mV of white supply noise through the model's nominal loop. The rest of this section describes the symmetric-load ring that came before, whose figures the table gives.

The loads are PMOS devices with their sources on VDD, and the gate of each biased load is vbp. A fast change of VDD therefore changes the gate drive of every biased load at once, unless vbp moves with VDD. vbp's 0.5 pF compensation capacitor (Ccomp) goes to VDD, so vbp follows a fast supply change and the replica's amplifier only corrects the slow error. With Ccomp to VSS, vbp stayed put for the first nanoseconds and the ring ran fast by 31 times its final change (note "Ring frequency kick on a supply step").

`benches/ring_supply.py` steps the supply of the ring, DAC and bias (vdd of the ringdac circuit) by +1 % with a 100 ps edge, while the logic and tile supplies stay put. It finds the 800 MHz point itself from code 32 of bands 5 to 7 and codes 0 and 63 of the band nearest 800 MHz (about 50 CPU seconds), or takes `--band` and `--code`. The ring starts from its balanced point as in ringdac, and the step comes at 40 ns, about 11 periods after edge 20. A second run of the same deck without the step shares its breakpoints, because a breakpoint alone moved the ring's frequency by up to 0.06 % in a probe. The frequency is read once a half period from the zero crossings of stage 2's differential output, each sample spanning a whole period, so the buffer's own supply sensitivity is not in it. The change is the stepped run's frequency less the reference run's. Both runs use trap at about 50 steps a cycle and last 740 ns.

| figure | meaning |
|---|---|
| kick_peak_pct_per_pct | the change of largest magnitude among samples that start within 5 ns of the step, with its sign, in % per % of supply |
| static_pct_per_pct, static_mhz_per_v | the mean change from 550 to 700 ns after the step (the run fails if its two halves differ by more than 5 %) |
| peak_to_static | the kick over the static change |
| settle_ns | when the change, as a running mean over about four periods, last leaves a band of 10 % of the static change around it |
| fit_term*_mhz_per_v, fit_term*_tau_ns | the exponential terms of the supply transfer fitted to the step, with the static change and the kick held |
| supply_ps_per_mv | jitter for 1 mV rms of white supply noise from 10 kHz to 25 MHz through the model's nominal loop and the fitted transfer |
| supply_record_ps_per_mv, supply_static_ps_per_mv | the same through the record's own transform, and through the static gain alone |

The table gives hand runs of the bench on the schematic, with RAKKEL_CORES=2 on a machine shared with other runs (run folders `/work/runs/supply/typ`, `slow`, `fast`). The column "typ, Ccomp to VSS" is the circuit before the change, the replica with Ccomp to VSS, the 28.5u swing resistor and its rhigh trim (`/work/runs/supply/typ_old`).

| figure | typ | slow | fast | typ, Ccomp to VSS |
|---|---|---|---|---|
| band, code | 7, 35 | 7, 56 | 7, 16 | 7, 22 |
| f_start_mhz | 799.74 | 800.82 | 799.78 | 799.04 |
| kick_peak_pct_per_pct | −0.452 | −0.307 | −0.347 | +5.007 |
| static_pct_per_pct | 0.280 | 0.427 | 0.075 | 0.161 |
| static_mhz_per_v | 186.8 | 300.1 | 47.7 | 107.3 |
| peak_to_static | −1.61 | −0.72 | −4.62 | +31.1 |
| settle_ns | 333 | 379 | 444 | 385 |
| fitted terms (MHz/V over ns) | −222 / 8.2, −677 / 61.2, +411 / 122.3 | −209 / 6.2, −735 / 78.1, +429 / 156.2 | −194 / 1.7, −377 / 64.4, +302 / 128.8 | +21887 / 0.28, −43182 / 0.59, +24522 / 1.18 |
| fit rms residual (MHz/V) | 15.6 | 13.7 | 16.2 | 43.3 |
| supply_ps_per_mv (model) | 12.14 | 15.93 | 5.20 | 13.73 |
| supply_record_ps_per_mv (model) | 12.18 | 15.93 | 5.76 | 12.67 |
| supply_static_ps_per_mv (model) | 9.25 | 14.84 | 2.36 | 5.32 |
| CPU (s) | 311 | 304 | 354 | 341 |

The fit holds the static change and the kick and has three terms. The fast one is the ring and its replica, and the other two make the DAC's overshoot. Its supply figure is within 0.3 % of the record's at typ and slow and 10 % low at fast. The old circuit's fit spends all three terms on its kick and misses the overshoot, so its record figure is the one to compare. The model bench makes the same step at its own 800 MHz point at typ and takes the supply figure of the jitter estimate through that fit.

With Ccomp on VDD the kick has the opposite sign to the static change and is at most 1.6 times it at typ and slow (4.6 times at fast, where the static change is small). At typ the frequency first dips for about 13 ns, then rises through the static change to an overshoot of 40 % near 150 ns (26 % at slow, 174 % of the small static change at fast), and settles over some 200 ns more. That overshoot comes from the DAC. With the bias and DAC on a held supply and only the ring stepped (a probe, `/work/runs/supply/probe/dacheld`, typ), the ring settles within 51 ns to 0.212 %/% with no overshoot, while with only the bias held (`probe/biasheld`) the overshoot stays. The old circuit's kick of +5 %/% was over within 6 ns, mostly above the jitter band, so the supply figure in the band hardly moved (12.7 to 12.2 ps per mV at typ from the records). What it buys is in the time domain. A 12 mV supply edge moved the ring's edges by 141 ps within 6 ns with Ccomp to VSS, and moves them by 27 ps the other way over 10 ns now (typ), long before the loop can act. The in-band figure is set by the DAC's slow response and the static gain, which a regulator or a DAC that rejects its supply would have to reduce.

Note that removing the rhigh trim raised the pushing at the 800 MHz point to 0.280 %/% at typ and 0.427 %/% at slow for a +1 % step (the ringdac bench's row takes the worst of ±2 % over five points), and that the ring now runs about 4 % slower at a given band and code (band 7 code 63 at typ 870.3 MHz against 908.1 MHz before, 814.4 MHz at slow).

## Layout

A first cut of the symmetric-load ring that came before is drawn by `layout/ring.tcl` (`make layout`) from the kit's own device generators with that schematic's sizes, kept in layout/first_cut with its stage and replica for LVS. The ring on current-source loads is not drawn yet. It is one row of 293 um by 77 um: the NMOS devices below a metal3 channel, the PMOS devices and the MIM capacitors above it, with the replica at the left (its matched pairs drawn A B B A), then an interleaved array of the stage and replica tails, the three stages, and the buffer with ck at the right edge. Each device's gate, drain and source bars meet metal4 risers that drop onto one metal3 track a net. `signoff run signoff/ring.toml --only drc,lvs,pex` gives zero DRC errors and an LVS match, and `signoff extract signoff/ring.toml ring` writes build/extracted/ring.spice.

The extracted ring in the ringdac deck, against the schematic ring in the same deck:

| corner | band 7, code 63 (MHz) | band 0, code 0 (MHz) | extracted / schematic |
|---|---|---|---|
| typ | 823.6 (schematic 953.1) | 262.1 (309.5) | 0.85 to 0.86 |
| slow | 713.4 (839.4) | 302.4 (362.5) | 0.83 to 0.85 |
| fast | 957.1 (1096.3) | 286.3 (331.0) | 0.87 |

The whole ringdac bench on the extracted ring at typ gives overlap_min_pct 5.62, pushing 0.267 %/%, 2.46 MHz per code and 13.1 MHz per uA at 800 MHz, which now lies in band 7 at code 53, where the bias, DAC and ring draw 2.57 mW. At fast it gives 6.42 %, 0.159 %/% and 2.40 MHz per code. The stage nodes carry 34 to 45 fF of wiring, against the 4 to 6 fF that spice/ring.spice estimates, so the drawn ring misses its 800 MHz row at slow. The layout ring first cut note gives the floor plan, the rules met and what is not done.

## Use in the loop

After ring_rst falls, the first ck period is about 15 % long and the second is within 1 % of the final period, so the ring starts in a defined phase. ck is sized for an sg13g2_buf_8 input, 100 fF of wire and one sg13g2_inv_1 input. vtail carries the gates of 23 master copies (three stages, the replica and the buffer) and three cascoded stages, about 0.5 pF, which the DAC's master capacitor absorbs.
