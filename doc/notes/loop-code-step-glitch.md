# Code steps disturb the ring

At fast the ten-cycle transistor run gave 30.6 ps of period jitter against the 12 ps limit. The loop locks between codes 47 and 48 of band 5 there, so its limit cycle crosses 47/48 (101111 to 110000), where five bits of the fine DAC switch at once. Each crossing, in either direction, pulls the DAC's sum node down by 5 to 7 mV for about 100 ps, and the node takes about 10 ns to return. The tail master and vtail follow, the ck period grows from 1248 to 1272 ps, and FB falls about 280 ps behind in the next REF cycle. That is the +607 ps excursion of the first run. A static step of one code moves sum by only 0.2 mV.

The fault is in the fine DAC, not in the counter or the bench. The ring on its DAC with the code bits driven by ideal simultaneous edges (fast, 200 steps a ck cycle) gives the same dip:

| code step | sum dip | longest ck period after it |
|---|---|---|
| 48 to 47 | 6.5 mV | 1268.6 ps (1247.0 before) |
| 47 to 48 | 5.4 mV | 1267.3 ps |
| 48 to 49 (one bit) | 0.9 mV | 1249.2 ps |

In the transistor run the counter passes through 111111 for about 50 ps on the way from 48 to 47, but skewing the bits the other way in the ideal deck changed nothing, so the intermediate codes are not the cause. A bit that is switched off steers its current into ground, so its switch node sits at 0 V. When it is switched on, that node must rise to the sum voltage (0.33 V at fast), and the charge comes out of sum. At typ, where the lock now lies at 51.8, the run steps between 52 and 51 (110100 to 110011, three bits), and the period jitter is 12.75 ps, also over the limit. At slow the run steps between 41 and 40 (one bit) and gives 8.7 ps.

The fix belongs to the fine DAC. The off side of every bit should go to a dump node held near the sum voltage instead of ground, so that a switch node hardly moves when its bit changes. One trial with a diode-connected dump device (4u by 4u, two fingers) in a copy of the cell cut the dip on 48 to 47 from 6.5 to 0.4 mV and on 47 to 48 from 5.4 to 2.2 mV, and the longest period after the steps from 1268.6 to 1256.9 ps. The dump must track sum over the codes, for example as a scaled copy of the sum diode, so that the remaining dip shrinks at every code.

The cell now has that dump. A 64-unit leg, mirrored and cascoded like the binary legs, always feeds it, and a diode of five fingers of the sum diode's size (2u by 4u) holds it. The dump carries 127 - code units in five fingers against 268 + code units in the sum diode's 21, so the current densities are equal at code 51, and the leg keeps the diode on at code 63. The dump's own current falls as the code rises, so the match is only good near code 51. From an operating point at each corner and at bands 0, 5 and 7, the dump lies within 31 mV of sum from code 40 to 63 and at most 116 mV above it at code 0 (slow, band 7). With the off side at VSS, every off leg sat the whole sum voltage (0.28 to 0.48 V) below sum. The dac bench at typ gives the same currents and steps as before (the DAC block document has the figures).

The table compares the forms at fast. Dips and periods come from the ideal-edge deck above, period jitter from the loop bench's ten-cycle transistor run.

| form | sum dip, 48 to 47 / 47 to 48 | longest ck period after the steps | period jitter, fast / typ / slow |
|---|---|---|---|
| off side at VSS | 6.5 / 5.4 mV | 1268.6 ps | 30.66 / 12.75 / 8.71 ps |
| trial, diode 4u by 4u, two fingers | 0.37 / 2.22 mV | 1256.9 ps | not run |
| 64-unit leg, five-finger diode | 0.21 / 2.06 mV | 1256.5 ps | 11.81 / 8.91 / 8.72 ps |

With the dump the loop bench gives:

| figure | fast | typ | slow |
|---|---|---|---|
| band, fitted lock code | 5, 47.23 | 6, 51.81 | 7, 40.00 |
| period_jitter_pp_ps | 11.81 | 8.91 | 8.72 |
| code_up / code_down | 1 / 1 | 1 / 1 | 1 / 1 |
| locked | 1 | 1 | 1 |
| fit_error_pct | 0.015 | 0.001 | -0.006 |
| model_error_pct | 8.49 | 10.46 | 26.82 |
| transistor_phase_worst_ps | 255 | 219 | 148 |
| power_mw | 2.15 | 2.53 | 3.14 |
| CPU | 1878 s | 1809 s | 1815 s |

At fast the jitter is only 0.2 ps under the 12 ps limit. The longest period of that run (1258.3 ps) comes 14 ns after its step from 47 to 48, the step that still dips sum by 2 mV in the ideal-edge deck while the opposite step hardly does. The level of the dump is not the cause, because the trial diode sat about 40 mV under sum and the new one sits 4 mV over it, with the same dips. The charge of the sum-side switches fits the asymmetry: from 47 to 48 the switches of bits 0 to 3 (5u of width) turn off and only bit 4's (2u) turns on. Half-width dummy switches on sum, gated by the complements, made the two steps alike in the same deck with a six-finger dump (1.5 mV each, longest period 1253.1 ps), and the cell now has them (see the note on the sum node's dummy switches). In the loop they take only about 0.8 ps off the fast period jitter, because with the stronger proportional branch the fast lock moved off the 47/48 step.

Against the runs with the off side at VSS, the fast transistor run's worst phase error fell from 595 to 255 ps and model_error_pct at fast from 15.6 to 8.5 %. At slow, however, model_error_pct rose from 19.5 to 26.8 %, over its 20 % limit. The settling decks differ only in the fine DAC, but the settling run's first error came out 1.01 ns larger (3.72 against 2.71 ns, close to one ck period), which suggests that the divider's first FB edge after the release fell on a later ck edge. At slow the model falls faster than the circuit from the first cycle in both runs, and over the longer path it was 0.80 ns off at cycle 8, against 0.59 ns at cycle 9 before. The note on model agreement at slow finds the causes in the bench and the model, not in the dump. The first error depended on the free-running fitted ring's phase at the release, and the fitted ring was clamped at the top of its table during the UP pulses, in both runs. With those mended the slow figure is 13.0 %.
