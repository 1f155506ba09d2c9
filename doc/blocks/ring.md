# Ring

The ring is three source-coupled NMOS stages in a loop, with the wrap crossed so that the loop inverts. Each stage has a tail of six copies of the DAC's master (5u by 0.5u) under a cascode, a 60u pair and a symmetric load on each side: a diode-connected PMOS in parallel with a PMOS whose gate is vbp. A cap_cmim of 6u by 6u on every output makes a linear part of the node load, so the frequency follows the tail current rather than the device capacitances.

The replica sets vbp. It is half a stage (three master copies, half the cascode, one pair device with its gate at VDD) driving one full-size load, so its load carries the current that each load of the ring carries at the crossing point. An amplifier holds that load's drop equal to the drop of iref_sw in an rppd resistor hung from VDD, about 0.18 V at typ. The mirror that feeds the resistor (32.5u of rppd) is a 4u by 4u device matched to its 4u by 4u reference. Its gate sits behind the same 7 kHz low-pass and bypass as the DAC's input (doc/blocks/dac.md), so the bias core's noise is filtered on the swing reference exactly as on vtail, where the two cancel at low frequency. vbp's 0.5 pF compensation capacitor goes to VDD, so vbp follows a fast supply step with the loads' sources. The rhigh pushing trim of the first matched mirror is gone, because the kit's rppd, rsil and cap_cmim are the only passives this IP uses (note on the removed trim). Note that at full current the diode loads clamp the swing at about 0.4 V at every corner, so the frequency follows the tail current more than this reference (note on the ring's frequency at the crossings). The load's conductance at the crossing point is then proportional to the tail current, and so is the frequency. Both inputs of the amplifier sit near VDD, so two NMOS followers shift them down into the range of its NMOS pair. The cascode bias comes from iref_sw through a PMOS mirror into a 4u by 4u diode at 80 uA, decoupled by 1 pF.

ring_rst drives a 2u NMOS that pulls stage 1's outn towards VSS, which stops the ring with stage 1 low on outn and the other stages following. The buffer is an NMOS pair with a PMOS mirror load, tailed by two master copies, followed by a small inverter, sg13g2_inv_2 and sg13g2_inv_8.

## Ports

| cell | port order |
|---|---|
| ring | vtail iref_sw ring_rst ref_bypass ck VDD VSS |
| ring_stage | inp inn vtail vcas vbp rst outp outn VDD VSS |
| ring_replica | vtail iref_sw vbp vcas VDD VSS ref_bypass |
| ring_buffer | inp inn vtail ck VDD VSS |

## Stage devices

| device | W / L | fingers, copies | why |
|---|---|---|---|
| tail | 5u / 0.5u | m = 6 | six master copies |
| cascode | 40u / 0.5u | ng = 4 | holds the tail's drain off the supply |
| pair | 60u / 0.26u | ng = 8 | near weak inversion for gain, twice minimum length |
| diode load | 8u / 0.26u | ng = 2 | clamps the swing |
| biased load | 12u / 0.26u | ng = 2 | vbp stays above 0.3 V at full current |
| reset, dummy | 2u / 0.13u | | reset on outn, matching drain on outp |
| output cap | 6u x 6u cap_cmim | | about 55 fF per output |

## Results

`benches/ringdac.py` runs the ring on the real bias and dac, with ck loaded by an sg13g2_buf_8, 100 fF and an sg13g2_inv_1 on a separate supply, and the bits and ring_rst through sg13g2_buf_1. Each point starts from the balanced operating point with ring_rst low, is kicked into oscillation by a 150 ps reset pulse, and takes the frequency of ck over eight cycles from the 20th rising edge (ten at the operating points), with trap and about 50 steps a cycle (note "Ring benches started from the balanced point"). Pushing is the worst of the five operating points (400 to 800 MHz) at the chosen code with the whole supply at ±2 %. When one of them lies outside the range, pushing_pct_per_pct is not printed, so its row fails. The worst over the points in range is then still printed as pushing_in_range_pct_per_pct, and pushing_points counts them. Power is that of the bias, dac and ring with its buffer at the 800 MHz point.

The nominal runs of the 400 and 800 MHz points also write ck at the tile load, and the bench reads its duty cycle at half supply and its mean 10 to 90 % rise and fall times over the same ten cycles (duty_400_pct, rise_400_ps, fall_400_ps and the same at 800). A point outside the range prints none of these. We aim for a duty cycle of 45 to 55 % at every corner and crossing, which no row checks yet. At 50 steps a cycle an edge gets only four or five time points, and at 800 MHz and typ the edges read 3 to 5 % longer than at 250 steps a cycle (a hand run of that point alone), while the duty cycle moves by less than 0.05 percentage points.

The table comes from the ringdac bench run by hand on the schematic after the swing mirror was matched (one deck at a time). The signoff run's figures are in the datasheet.

| figure | typ | slow | fast |
|---|---|---|---|
| f_low_mhz (band 0, code 0) | 306.3 | 323.4 | 322.5 |
| f_high_mhz (band 7, code 63) | 908.8 | 846.4 | 944.9 |
| overlap_min_pct | 5.31 | 4.92 (fails) | 5.33 |
| pushing_pct_per_pct | 0.267 | 0.376 (fails) | 0.097 |
| stage_gain_min (band 7, code 63) | 4.31 | 3.88 | 5.03 |
| gain_mhz_per_code at 800 MHz | 2.66 | 2.07 | 2.38 |
| gain at 800 MHz, MHz per uA of master current | 13.8 | 10.2 | 13.8 |
| power_mw at 800 MHz | 2.45 | 2.49 | 2.57 |
| ringdac CPU, one deck at a time | 1047 s | 1020 s | 1102 s |

| band | typ, codes 0 / 32 / 63 (MHz) | slow | fast |
|---|---|---|---|
| 0 | 310.5 / 340.8 / 370.2 | 364.5 / 394.3 / 422.4 | 332.3 / 371.2 / 409.6 |
| 1 | 350.8 / 386.0 / 420.4 | 403.9 / 437.1 / 468.3 | 383.9 / 429.8 / 474.9 |
| 2 | 396.7 / 438.0 / 478.6 | 445.4 / 482.1 / 516.5 | 444.1 / 497.7 / 550.0 |
| 3 | 451.6 / 500.5 / 548.6 | 493.3 / 534.6 / 572.6 | 515.0 / 577.3 / 637.0 |
| 4 | 514.5 / 572.5 / 629.5 | 547.8 / 592.8 / 634.8 | 595.5 / 666.4 / 733.5 |
| 5 | 591.1 / 659.3 / 725.5 | 606.5 / 655.9 / 702.2 | 688.2 / 767.2 / 841.1 |
| 6 | 680.0 / 758.8 / 834.1 | 667.7 / 721.8 / 771.8 | 791.0 / 877.8 / 958.4 |
| 7 | 783.4 / 872.5 / 956.7 | 736.7 / 795.5 / 849.9 | 904.0 / 998.3 / 1085.8 |

The slow corner misses overlap and pushing. There the bias delivers about 40 % more current than at typ, so iref_sw raises the replica's drop to about 0.26 V, and the ring moves towards the regime in which the on device of the pair leaves saturation (see the ring-swing-clipping note). The frequency then rises less than the current across each band and grows with the supply.

ck's duty cycle and edges come from a later hand run of the ringdac bench on the schematic, after vbp's capacitor was referenced to VDD, one corner at a time. The crossings are slow transistors at −40 C and fast transistors at 125 C and 1.14 V. At both crossings two operating points lie outside the range, so pushing_pct_per_pct is not printed there.

| figure | typ | slow | fast | slow, −40 C | fast, 125 C |
|---|---|---|---|---|---|
| range (MHz) | 301.9 to 870.8 | 318.8 to 815.0 | 320.8 to 928.3 | 179.2 to 625.9 | 523.3 to 1136.8 |
| pushing_pct_per_pct | 0.329 (fails) | 0.448 (fails) | 0.173 | not printed | not printed |
| pushing_in_range_pct_per_pct | 0.329 | 0.448 | 0.173 | 0.280 (400 to 600 MHz) | 0.230 (600 to 800 MHz) |
| duty_400_pct | 47.16 | 48.31 | 45.68 | 49.42 | |
| rise_400_ps / fall_400_ps | 120.4 / 98.8 | 153.7 / 133.5 | 95.1 / 84.0 | 143.3 / 122.5 | |
| duty_800_pct | 48.50 | 50.95 | 46.49 | | 47.27 |
| rise_800_ps / fall_800_ps | 107.7 / 89.9 | 147.0 / 126.0 | 79.7 / 69.4 | | 101.1 / 93.1 |
| ringdac CPU | 348 s | 331 s | 364 s | 306 s | 283 s |

Every duty cycle lies within 45 to 55 %, with the least margin at fast and 400 MHz. The rise is 8 to 22 ps slower than the fall at every point.

### Tail step

`benches/ring_step.py` drives vtail from the levels of a copy of the master diode, because the DAC's 25 ns master node would hide the replica. The master current comes from a table by corner (54, 78 and 40 uA at typ, slow and fast) and rises by 17 %, first as a 2 ns pulse at 20 ns, then as a step at 40 ns that falls back at 60 ns. Each edge takes 100 ps. An AC run of vbp against vtail gives the replica pole. Settling and rise times are read on per-period averages of ck, so they carry about one output period of resolution.

The ring must answer a step of tail current with the right sign within one output period. We judge that on the stage outputs rather than on ck. Each stage's differential output crosses zero twice a period, so the three stages give six crossings a period, and the frequency is taken over every interval between successive crossings. The stage delays differ by up to 3 %, so each interval is scaled by its own share of the period over the 5 ns before the step. This gives one sample every stage delay (170 to 290 ps in these runs), and the moment at which the frequency changes side is interpolated between samples. In the settled states the samples scatter by at most 1.2 % of the step rms. The right-sign time is measured from the start of the vtail edge to the moment after which the frequency stays on the right side of its mean over the 2 ns before the step. The wrong-way peak is the largest excursion the other way, in percent of the settled change. right_sign_periods is the worse of the two steps in periods of the frequency that each step settles to, and wrong_way_peak_pct is the worse of the two peaks.

The schematic ring of commit e5bb6be, with Ccomp to VDD and no pushing trim, gives the following (hand runs `/work/runs/ringstep/ring_step_typ`, `ring_step_slow` and `ring_step_fast`).

| figure | typ | slow | fast |
|---|---|---|---|
| master current | 54 uA | 78 uA | 40 uA |
| f_start_mhz | 747.0 | 896.7 | 586.7 |
| freq_step_pct | 16.15 | 10.64 | 15.80 |
| replica_pole_mhz | 107.8 | 41.8 | 247.1 |
| replica_settle_ns | 6.0 | 13.4 | 4.3 |
| freq_rise_ns | 6.1 | 11.3 | 3.6 |
| pulse_phase_cycles | 0.368 | 0.147 | 0.316 |
| right_sign_up_ns | 2.09 | 2.82 | 0 |
| right_sign_down_ns | 3.08 | 4.05 | 2.29 |
| right_sign_periods | 2.30 | 3.62 | 1.34 |
| wrong_way_up_pct | 20.8 | 23.8 | 0 |
| wrong_way_down_pct | 53.3 | 46.0 | 42.0 |
| wrong_way_peak_pct | 53.3 | 46.0 | 42.0 |
| ngspice CPU | 6.7 s | 6.6 s | 6.5 s |

The table's master currents no longer put the ring near 800 MHz at slow and fast. With the table's entry set by hand to 58, 68 and 55 uA (`/work/runs/ringstep/masters.py`, hand runs `/work/runs/ringstep/at800_typ`, `at800_slow` and `at800_fast`), the ring starts at 800.9, 803.2 and 799.9 MHz and gives:

| figure | typ, 58 uA | slow, 68 uA | fast, 55 uA |
|---|---|---|---|
| replica_pole_mhz | 96.3 | 47.5 | 165.3 |
| right_sign_up_ns | 2.32 | 2.47 | 1.59 |
| right_sign_down_ns | 3.10 | 3.89 | 2.41 |
| right_sign_periods | 2.48 | 3.11 | 1.92 |
| wrong_way_peak_pct | 52.7 | 42.8 | 53.1 |

The ring misses the one-period requirement at every corner and both currents. The downward step is the worse one everywhere (see the note "Ring's wrong-way answer to a tail step").

## Supply step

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

A first cut is drawn by `layout/ring.tcl` (`make layout`) from the kit's own device generators with the schematic's sizes. It is one row of 293 um by 77 um: the NMOS devices below a metal3 channel, the PMOS devices and the MIM capacitors above it, with the replica at the left (its matched pairs drawn A B B A), then an interleaved array of the stage and replica tails, the three stages, and the buffer with ck at the right edge. Each device's gate, drain and source bars meet metal4 risers that drop onto one metal3 track a net. `signoff run signoff/ring.toml --only drc,lvs,pex` gives zero DRC errors and an LVS match, and `signoff extract signoff/ring.toml ring` writes build/extracted/ring.spice.

The extracted ring in the ringdac deck, against the schematic ring in the same deck:

| corner | band 7, code 63 (MHz) | band 0, code 0 (MHz) | extracted / schematic |
|---|---|---|---|
| typ | 823.6 (schematic 953.1) | 262.1 (309.5) | 0.85 to 0.86 |
| slow | 713.4 (839.4) | 302.4 (362.5) | 0.83 to 0.85 |
| fast | 957.1 (1096.3) | 286.3 (331.0) | 0.87 |

The whole ringdac bench on the extracted ring at typ gives overlap_min_pct 5.62, pushing 0.267 %/%, 2.46 MHz per code and 13.1 MHz per uA at 800 MHz, which now lies in band 7 at code 53, where the bias, DAC and ring draw 2.57 mW. At fast it gives 6.42 %, 0.159 %/% and 2.40 MHz per code. The stage nodes carry 34 to 45 fF of wiring, against the 4 to 6 fF that spice/ring.spice estimates, so the drawn ring misses its 800 MHz row at slow. The layout ring first cut note gives the floor plan, the rules met and what is not done.

## Use in the loop

After ring_rst falls, the first ck period is about 15 % long and the second is within 1 % of the final period, so the ring starts in a defined phase. ck is sized for an sg13g2_buf_8 input, 100 fF of wire and one sg13g2_inv_1 input. vtail carries the gates of 23 master copies (three stages, the replica and the buffer) and three cascoded stages, about 0.5 pF, which the DAC's master capacitor absorbs.
