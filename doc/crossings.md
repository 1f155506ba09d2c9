# Crossings of the specification's ranges

The signoff corners pair slow transistors with 125 C, 1.14 V and the wcs resistor and capacitor models, and fast transistors with -40 C, 1.26 V and the bcs models. The specification allows any supply from 1.14 to 1.26 V and any temperature from -40 to 125 C, though, and the resistors and capacitors of a wafer need not follow its transistors. The bias is a constant-gm reference, so its current rises with temperature and falls with the resistor, and at the three signoff corners these effects partly cancel (17 to 28 uA at iref_dac). The crossings below pull them apart, and every block that takes its current from the bias sees that.

Each block's shortest bench was run once at four crossings, outside CI. They are entries of `CORNERS` in `rakkel/spice.py`, so a bench runs at one with `RAKKEL_CORNER=<name> RAKKEL_RUN=<folder> python3 benches/<bench>.py`. Three crossings are at the low supply, and the fast transistors with wcs passives are at 1.26 V, as the fast corner is. The iref_dac of the two temperature crossings is from the bias note, the other two from the bias bench below.

| crossing | transistors | supply | temperature | resistors, capacitors | iref_dac |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.14 V | -40 C | wcs | 12.0 uA |
| `fast_hot` | ff | 1.14 V | 125 C | bcs | 38.0 uA |
| `slow_bcs_rc` | ss | 1.14 V | 125 C | bcs | 38.3 uA |
| `fast_wcs_rc` | ff | 1.26 V | -40 C | wcs | 12.4 uA |

The detector, the detector with the counter, the ring on its DAC and ring_step were run at all four. The bias, dac and divider benches were run at the two passive crossings, because their temperature crossings are already in the notes "Bias at the crossings" and "DAC at the crossings" and in the divider's page. Every figure is from the schematic. Each run folder is under `/work/runs/crossings/`, named `<bench>-<crossing>`, and CPU times are those of the bench's own ngspice runs (for a bench that stopped, the user time of its process).

## Ring after the band filter's repair

The fine DAC's band filter now leaves its node 0.5 to 2.7 mV off its source instead of 3 to 23 mV, and the band plan was re-cut for the faster settled ring (193-unit reference diode against a 176-unit main leg, stages of 1.191, 1.545 and 2.158; note on the band filter's offset). The ringdac bench also runs the controller's band search on the shorted band filter and prints the release's settled shift and the targets that the chosen band misses. It was run by hand at the three corners, the seven points of the band plan, the other two passive combinations and fast transistors with bcs passives at 1.26 V and 125 C (`fast_hot_high`), three benches at a time on the schematic (folders /work/dev/runs/z_ringdac_<point>).

| point | band 0 code 0 (MHz) | band 7 code 63 (MHz) | overlap min | pushing (DAC's share) | code of 800 MHz in band 7 | code of 400 MHz in band 0 | stage gain min | smallest stack margin | release shift (LSB) | band search misses | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 283.7 | 936.4 | 6.35 % | 0.163 (0.080) %/% | 15.1 | band 0 below 400 | 6.34 | -22.6 mV, dac_tail M12 | -1.46 | 0 | 1417 s |
| slow | 281.0 | 832.3 | 6.20 % | 0.199 (0.130) %/% | 48.2 | band 0 below 400 | 5.48 | -103.3 mV, dac_tail M12 | -0.85 | 0 | 1366 s |
| fast | 304.1 | 1027.3 | 6.39 % | 0.140 (0.073) %/% | band 7 above 800 | band 0 below 400 | 6.41 | +5.8 mV, dac_tail M12 | -1.84 | 0 | 1431 s |
| slow_cold | 216.3 | 821.0 | 6.69 % | 0.233 (0.164) %/% | 55.1 | band 0 below 400 | 9.05 | -120.2 mV, dac_tail M5 | -0.72 | 0 | 1416 s |
| fast_hot | 385.5 | 954.0 | 5.65 % | 0.178 (0.140) %/% | band 7 above 800 | 11.7 | 4.15 | -153.9 mV, dac_tail M12 | -3.01 | 0 | 1251 s |
| slow_bcs_cold | 266.1 | 989.0 | 6.58 % | 0.241 (0.178) %/% | 4.6 | band 0 below 400 | 9.64 | -152.7 mV, dac_tail M5 | -0.65 | 0 | 1167 s |
| fast_wcs_hot | 328.7 | 822.1 | 5.50 % | 0.180 (0.141) %/% | 50.3 | band 0 below 400 | 4.23 | -133.9 mV, dac_tail M12 | -3.23 | 0 | 1054 s |
| slow_bcs_rc | 336.7 | 976.3 | 6.07 % | 0.219 (0.135) %/% | band 7 above 800 | 53.5 | 5.43 | -128.1 mV, dac_tail M12 | -0.78 | 0 | 1100 s |
| fast_wcs_rc | 250.0 | 860.8 | 6.50 % | 0.143 (0.072) %/% | 40.2 | band 0 below 400 | 6.58 | +6.9 mV, stage Mtail | -2.02 | 0 | 1213 s |
| fast_hot_high | 391.7 | 971.3 | 5.78 % | 0.167 (0.127) %/% | band 7 above 800 | 6.6 | 4.10 | -145.9 mV, dac_tail M12 | -3.03 | 0 | 1283 s |

Every row of the limits holds at every point, the four passive crossings included, and the band search reaches 400 and 800 MHz on the shorted and on the settled filter everywhere. fast_wcs_hot now ends band 7 at 822.1 MHz, because the offset had slowed it most there. Over the seven points band 0 code 0 spreads by 1.78 (216.3 MHz at slow_cold to 385.5 MHz at fast_hot) and band 7 code 63 by 1.25. The plan's aims are met at fast_hot (400 MHz at code 11.7) and missed at slow_cold (800 MHz at code 55.1 against 54). The duty cycle of ck at 400 MHz is 35.5 % at fast_hot and 29.7 % at fast_hot_high (Q5, for the drawn ring's buffer). The section below is the ring before the repair.

## Ring on the V_SG/R reference, with the drawing's wiring

The DAC's reference now follows V_SG/R of rppd (note on the V_SG/R reference). The ring carries the first drawn cut's wiring as estimates and has no cap_cmim on its outputs (ring page). The band plan is 1.19 a band and 34 % of fine span in the master current. This section replaced the tables below it for the ring. Two crossings were added for the new reference, at the temperatures that are worst for it:

| crossing | transistors | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| `slow_bcs_cold` | ss | 1.14 V | -40 C | bcs |
| `fast_wcs_hot` | ff | 1.14 V | 125 C | wcs |

The ringdac bench was run once at each of the three corners, the two crossing rows, these two and the other two passive combinations, all on the schematic, one deck at a time (`RAKKEL_CORES=1` or 2). Folders are /work/dev/runs/m2/rd_<point>. The seven points of the band plan are the first seven rows.

| point | band 0 code 0 (MHz) | band 7 code 63 (MHz) | overlap min | pushing (DAC's share) | code of 800 MHz in band 7 | code of 400 MHz in band 0 | stage gain min | smallest stack margin | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typ | 296.3 | 920.9 | 7.97 % | 0.167 (0.079) %/% | 18.3 | band 0 below 400 | 6.35 | -20.0 mV, dac_tail M12 | 390 s |
| slow | 295.3 | 834.6 | 7.01 % | 0.200 (0.133) %/% | 46.7 | band 0 below 400 | 5.48 | -107.2 mV, dac_tail M12 | 386 s |
| fast | 315.5 | 1001.0 | 7.96 % | 0.139 (0.072) %/% | band 7 above 800 | band 0 below 400 | 6.43 | +10.6 mV, stage tail | 423 s |
| slow_cold | 229.2 | 822.3 | 7.80 % | 0.233 (0.164) %/% | 54.4 | band 0 below 400 | 9.06 | -120.6 mV, dac_tail M5 | 400 s |
| fast_hot | 393.0 | 922.2 | 5.74 % | 0.181 (0.138) %/% | 3.7 | 5.8 | 4.17 | -140.8 mV, dac_tail M12 | 363 s |
| slow_bcs_cold | 282.2 | 993.3 | 7.75 % | 0.245 (0.178) %/% | 1.6 | band 0 below 400 | 9.53 | -153.6 mV, dac_tail M5 | 422 s |
| fast_wcs_hot | 334.2 | 791.4 | 5.78 % | none: 800 MHz out of range; 0.179 (0.133) %/% over 400 to 700 MHz | band 7 below 800 | band 0 below 400 | 4.25 | -121.3 mV, dac_tail M12 | 337 s |
| slow_bcs_rc | 353.9 | 979.8 | 6.77 % | 0.221 (0.137) %/% | band 7 above 800 | 38.1 | 5.43 | -133.1 mV, dac_tail M12 | 376 s |
| fast_wcs_rc | 258.6 | 834.3 | 8.11 % | 0.141 (0.071) %/% | 49.2 | band 0 below 400 | 6.60 | +7.9 mV, stage tail | 422 s |

Over the seven points, band 0 code 0 spreads by 1.72 (229.2 MHz at slow_cold to 393.0 MHz at fast_hot), and band 7 code 63 by 1.27 (791.4 MHz at fast_wcs_hot to 1001.0 MHz at fast). Before this change the spreads were 3.5 and 2.4. Band 7 is within the 1.55 that the plan allows. Band 0 is not. At fast and hot the load diode's V_SG at band 0's current is mostly overdrive, so the ring goes only as the 0.57 power of its current there (the band steps in frequency are 1.10 to 1.12, against 1.14 at typ). The reference's V_SG, taken at one density, cannot follow both ends of the range.

Every row of the limits is met at the three corners and both crossing rows: range, overlap (5 % or more) and pushing (0.3 %/% or less). The passive crossings hold except fast_wcs_hot. There band 7 code 63 gives 791.4 MHz, 1.1 % short of 800, so that point keeps `crossings_ring` in the pending list. The plan's own aims, 800 MHz at code 54 or below and 400 MHz at code 9 or above, are missed by 0.4 code at slow_cold (54.4) and at fast_hot (5.8). The range between the hot-fast points, 1.54 from fast_hot's band 0 to fast_wcs_hot's band 7 relative to typ, takes the whole plan. A wider plan would need a larger fine span, and the model's limit-cycle sweep already rose with this one (datasheet). The stack margins are in the note on the ring's room and pushing. The stage's column has no 50 mV at slow and at the cold points, and dac_tail's PMOS mirror and proportional cascodes are below saturation at band 7 code 63 with up on.

The duty cycle of ck at 400 MHz is 35.5 % at fast_hot and 35.9 % at fast_wcs_hot, outside 45 to 55 % (Q5, for the drawn ring's buffer).

## Ring with the matched swing mirror

The ring's swing mirror is now matched to its reference and half of the bias core's resistor is rsil (see the ring and bias pages). slow_cold and fast_hot are rows of the limits since then, so signoff runs the ringdac and detector benches there at the slow and fast corners with the crossing's temperature and supply. The passive crossings are run by hand. The figures below are from the benches run by hand on the schematic, one deck at a time (folders `/work/runs/rd2/<crossing>`, `/work/runs/rd1/<corner>` and `/work/runs/det2/<crossing>`). The ringdac bench now prints its range figures before the operating points and leaves out a target that lies outside the range, so it finishes at every crossing.

| point | f_low_mhz (max 400) | f_high_mhz (min 800) | overlap_min_pct (min 5) | pushing_pct_per_pct (max 0.3) | stage gain, band 7 code 63 | dead zone | ringdac CPU |
|---|---|---|---|---|---|---|---|
| typ | 306.3 | 908.8 | 5.31 | 0.267 | 4.31 | 31 ps | 1047 s |
| slow | 323.4 | 846.4 | 4.92 | 0.376 | 3.88 | 41 ps | 1020 s |
| fast | 322.5 | 944.9 | 5.33 | 0.097 | 5.03 | 22 ps | 1102 s |
| slow_cold | 186.6 | 665.1 | 6.41 | 0.114 (400 to 600 MHz) | 5.02 | 46 ps | 827 s |
| fast_hot | 528.0 | 1156.7 | 3.65 | 0.205 (600 to 800 MHz) | 4.03 | 29 ps | 767 s |
| slow_bcs_rc | 445.5 | 1056.0 | 4.51 | 0.427 (500 to 800 MHz) | 4.25 | 41 ps | 959 s |
| fast_wcs_rc | 223.8 | 706.4 | 5.60 | 0.175 (400 to 700 MHz) | 4.88 | 22 ps | 1054 s |

The ring now oscillates over every band at every point, with a stage gain of at least 3.9, and the dead zone holds everywhere. The range does not. At each crossing the frequency at one band and code lies 1.3 to 1.7 times from typ, because the diode loads clamp the swing at about 0.4 V and the frequency follows the tail current, whose 1/R squared corner the constant-gm core passes on (note on the ring's frequency at the crossings, with three recorded attempts). range_high at slow_cold and range_low and band_overlap at fast_hot stand in the pending list. The sections below describe the first ring, before this change.

## Summary

| block | slow_cold | fast_hot | slow_bcs_rc | fast_wcs_rc |
|---|---|---|---|---|
| detector, dead zone | met (bench window widened) | met | met | met (bench window widened) |
| detector and counter | met (bench window widened) | met | met | met (bench window widened) |
| ring on the DAC | range and overlap not met, no oscillation above band 1 | f_low, overlap and pushing not met | f_low, overlap and pushing not met | met |
| ring_step | no oscillation at its 54 uA master | runs | runs | runs |
| bias | in its note | in its note | met | met |
| dac | in its note | in its note | met, band plan off | met |
| divider | in its page | in its page | met | met |

The ring misses its rows at three crossings and the detector's MODIFY period moves by a factor of 3.9. The causes and the changes proposed are in the notes "Ring at the crossings", "DAC at the passive crossings" and "MODIFY period at the crossings". No cell was changed.

## Detector

`benches/detector.py` bisects the dead zone of each sign and then runs a 45 ns error for the MODIFY period. At the two cold crossings the bench stopped with "no MODIFY pulse below 128 ps" for FB-leading errors. The MODIFY high phase is 9.6 ns (slow_cold) and 7.5 ns (fast_wcs_rc) there, and the bisection run ends 8 ns after its last REF edge, so the pulse of an FB-leading error never falls inside the run. Those two rows come from the same bench functions with the run extended to 20 ns after the last edge and the gain run's errors spaced 25 ns apart (folders `detector_wide-<crossing>`). At typ the widened bench gave the same figures as the bench as is, in 31.2 s (`detector_wide-typ`). The limit is 60 ps for either sign.

| crossing | dead zone, REF / FB leading | limit | T_g | pulses in 45 ns | DIR, hold | met | CPU | folder |
|---|---|---|---|---|---|---|---|---|
| typ | 31 / 30 ps | 60 ps | 10.10 ns | 5 | right | yes | 35.9 s | `detector-typ` |
| slow | 40 / 41 ps | 60 ps | 9.18 ns | 5 | right | yes | 34.5 s | `detector-slow` |
| fast | 22 / 22 ps | 60 ps | 9.98 ns | 5 | right | yes | 45.1 s | `detector-fast` |
| slow_cold, bench as is | 46 ps / none | 60 ps | | | | bench stopped | 34.1 s | `detector-slow_cold` |
| slow_cold, widened | 46 / 46 ps | 60 ps | 19.59 ns | 3 | right | yes | 36.9 s | `detector_wide-slow_cold` |
| fast_hot | 29 / 28 ps | 60 ps | 5.08 ns | 9 | right | yes | 30.3 s | `detector-fast_hot` |
| slow_bcs_rc | 40 / 41 ps | 60 ps | 6.46 ns | 8 | right | yes | 27.6 s | `detector-slow_bcs_rc` |
| fast_wcs_rc, bench as is | 22 ps / none | 60 ps | | | | bench stopped | 30.2 s | `detector-fast_wcs_rc` |
| fast_wcs_rc, widened | 22 / 22 ps | 60 ps | 15.11 ns | 3 | right | yes | 51.2 s | `detector_wide-fast_wcs_rc` |

The dead zone holds everywhere. T_g follows the cap over iref_mod, which spans 6 to 19 uA here, and at slow_cold it leaves the ring idle only about half a nanosecond before the next caught error starts it.

## Detector and counter

`benches/detector_counter.py` gives errors of alternating sign at 10 and 100 ps above the dead zone, at P = 1, and the code must step with every error. Its bisection is the detector bench's, so the cold crossings use the widened run as above (folders `detector_counter_wide-<crossing>`). The bench as is stopped there in 24.2 and 33.5 s.

| crossing | dead zone, REF / FB leading | cycles with the right code step | limit | met | CPU | folder |
|---|---|---|---|---|---|---|
| slow_cold, widened | 46 / 46 ps | 8 of 8 | 8 of 8 | yes | 65.5 s | `detector_counter_wide-slow_cold` |
| fast_hot | 29 / 28 ps | 8 of 8 | 8 of 8 | yes | 41.9 s | `detector_counter-fast_hot` |
| slow_bcs_rc | 40 / 41 ps | 8 of 8 | 8 of 8 | yes | 50.3 s | `detector_counter-slow_bcs_rc` |
| fast_wcs_rc, widened | 22 / 22 ps | 8 of 8 | 8 of 8 | yes | 73.5 s | `detector_counter_wide-fast_wcs_rc` |

The counter's own bench was not run at the crossings. The counter has no resistors or capacitors of the kit, so at slow_bcs_rc it is the counter of the slow corner, whose shortest working MODIFY period is 3.0 ns against a T_g of 6.46 ns there, and at fast_hot (ff) it can only be faster than that, against a T_g of 5.08 ns.

## Ring on the DAC

`benches/ringdac.py` was run with one deck at a time instead of three side by side (its `WORKERS` set to 1 from the command line), which changes no figure. It stops when a band end does not oscillate or an operating point lies outside the range, so where it stopped, the same bench functions were run point by point with a window long enough for 200 MHz, and pushing was taken at the targets that lie inside the range (folders `ringdac_tolerant-<crossing>`). The code figures have no row yet and are printed as 0 or 63 where the target lies below or above the band.

| crossing | f_low_mhz (max 400) | f_high_mhz (min 800) | overlap_min_pct (min 5) | pushing_pct_per_pct (max 0.3) | code_800_band7, code_400_band0 | met | CPU | folders |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 492.3 | none, no oscillation from band 1 code 63 up (614.5 at band 1 code 32) | not measurable | not measured | none, 0 | no | 41 + 804 s | `ringdac-slow_cold`, `ringdac_tolerant-slow_cold` |
| fast_hot | 574.4 | 1099.9 | 2.95 | 0.309 (600 to 800 MHz) | 0, 0 | no | 359 + 80 s | `ringdac-fast_hot`, `ringdac_tolerant-fast_hot` |
| slow_bcs_rc | 473.7 | 982.7 | 0.76 | 0.520 (500 to 800 MHz) | 0, 0 | no | 402 + 105 s | `ringdac-slow_bcs_rc`, `ringdac_tolerant-slow_bcs_rc` |
| fast_wcs_rc | 256.5 | 873.4 | 6.40 | 0.227 | 33.0, 63 | yes | 388 s | `ringdac-fast_wcs_rc` |

At fast_hot the 400 and 500 MHz points and at slow_bcs_rc the 400 MHz point lie below band 0, so the loop could not reach them there. At fast_wcs_rc the 800 MHz point is band 7 code 33, the gain 2.47 MHz per code (20.6 MHz per uA of master current) and the power 1.69 mW.

The replica's swing reference moves from 59 mV at slow_cold to 414 mV at fast_hot (172 mV at typ). At slow_cold the stage gain at the balance point falls below the 2 that a three-stage ring needs, and at the hot crossings the pair clips and the ring runs fast. Most of the spread comes from the 0.5u/0.5u swing mirror, whose current against its 4u/4u reference changes by a factor of 2.7 between these crossings. The change proposed is to replace it with a long device matched to its reference when the ring is resized from its layout, and to check the stage gain and clipping at these crossings (see "Ring at the crossings"). At slow_bcs_rc the 0.76 % overlap comes from the DAC's band steps.

## ring_step

`benches/ring_step.py` drives vtail from a master diode at a fixed current, taken from a table by corner. The crossings are not in the table, so it used typ's 54 uA everywhere. That is above the DAC's whole range at the two cold crossings (35.6 and 39.7 uA at band 7 code 63), so those rows describe a point the loop never reaches. The bench has no rows.

| crossing | replica pole | replica settle | frequency rise | start frequency | step | CPU | folder |
|---|---|---|---|---|---|---|---|
| typ (ring page) | 88 MHz | 8.4 ns | 7.9 ns | 792 MHz | | 14 s | |
| slow_cold | 20.1 MHz | no ck edges | | | | 4.4 s | `ring_step-slow_cold` |
| fast_hot | 116.9 MHz | 8.4 ns | 1.1 ns | 675.8 MHz | 9.6 % | 4.0 s | `ring_step-fast_hot` |
| slow_bcs_rc | 140.5 MHz | 9.2 ns | 5.1 ns | 600.7 MHz | 9.9 % | 3.8 s | `ring_step-slow_bcs_rc` |
| fast_wcs_rc | 31.2 MHz | 15.9 ns | 13.7 ns | 1156.6 MHz | 12.1 % | 4.3 s | `ring_step-fast_wcs_rc` |

## Bias

`benches/bias.py` ramps VDD from zero with the real loads. The bench's own limit is 64 reference cycles.

| crossing | settle, 1 us ramp | settle, 10 us ramp | limit | iref_dac / iref_sw / iref_mod | met | CPU | folder |
|---|---|---|---|---|---|---|---|
| slow_bcs_rc | 21.3 cycles | 0 | 64 cycles | 38.29 / 38.34 / 19.18 uA | yes | 3.1 s | `bias-slow_bcs_rc` |
| fast_wcs_rc | 13.9 cycles | 0 | 64 cycles | 12.43 / 12.43 / 6.22 uA | yes | 3.2 s | `bias-fast_wcs_rc` |

## DAC

`benches/dac.py` drives the dac from the real bias. Its row is the smallest fine step less one LSB (at least -0.5 LSB, over mismatch samples at typ in signoff; here nominal). The other figures have no row and are given against the design plan.

| crossing | dnl_min / dnl_max | limit | band ratio min / max (plan about 1.135) | fine span b0 / b7 | alpha_up / alpha_dn, b0 | tau b0 / b7 | imaster b0 c0 / b7 c63 | I_m change for 1 % of VDD, b0 / b7 | met | CPU | folder |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_bcs_rc | -0.031 / 0.025 LSB | -0.5 LSB | 1.078 / 1.197 | 20.6 / 20.7 % | 0.175 / 0.176 | 21.8 / 14.0 ns | 39.0 / 115.1 uA | 0.16 / 0.70 % | yes | 23.2 s | `dac-slow_bcs_rc` |
| fast_wcs_rc | -0.010 / 0.012 LSB | -0.5 LSB | 1.133 / 1.138 | 20.1 / 20.8 % | 0.170 / 0.173 | 34.0 / 16.3 ns | 12.2 / 39.7 uA | 0.08 / 0.08 % | yes | 29.2 s | `dac-fast_wcs_rc` |

The remaining figures were alpha_up / alpha_dn at band 7 code 63 of 0.170 / 0.178 and 0.175 / 0.177, vtail of 0.435 / 0.589 V and 0.324 / 0.394 V at the two ends, and a power of 0.75 and 0.28 mW (slow_bcs_rc, then fast_wcs_rc).

At slow_bcs_rc the band1 switch in dac_band drops up to 0.46 V and takes its PMOS leg out of saturation, and the band2 cascodes run short from band 4 on, so the band steps leave the plan (see "DAC at the passive crossings"). At fast_wcs_rc the master carries only 12.2 uA at band 0 code 0, and tau at band 0 is 34 ns, above the 25 to 30 ns of the loop budget, as at slow_cold (37 ns, see the note on the tail time constant).

## Divider

`benches/divider.py` checks N = 8 to 16 at 0.8 and 1.1 GHz and searches upwards from 1.5 GHz at N = 16. Its limit is no failed check. The divider has no resistors or capacitors of the kit, so both crossings repeat the figures of the slow and fast corners.

| crossing | failures / checks | limit | ck to fb | reload settle (budget 1818 ps) | highest input passed | power | met | CPU | folder |
|---|---|---|---|---|---|---|---|---|---|
| slow_bcs_rc | 0 / 52 | 0 failures | 449 ps | 910 ps | 2.0 GHz | 108.7 uW | yes | 96.6 s | `divider-slow_bcs_rc` |
| fast_wcs_rc | 0 / 52 | 0 failures | 241 ps | 472 ps | 3.0 GHz, top of the search | 140.3 uW | yes | 126.8 s | `divider-fast_wcs_rc` |
