# Dummy switches on the fine DAC's sum node

With the dump node in the fine DAC, a code step of several bits still pulled sum down by 2 mV on 47 to 48, while the opposite step hardly moved it. The level of the dump was ruled out in the code-step note. The cause is the channel charge of the sum-side switches. A switch that turns off releases its channel, and about half of the charge goes into sum, while a switch that turns on takes the same amount back. On 47 to 48 the switches of bits 0 to 3 (5u of width) turn off and only bit 4's (2u) turns on, so sum is left with the charge of 3u of channel. On 48 to 47 the balance has the other sign and sum rises a little instead.

Each sum-side switch now has a dummy of half its width on sum (0.5u for bits 0 to 2, 1u for bits 3 to 5, l = 0.13u), with drain and source tied to sum and the gate on the bit's complement, which the cell already makes for the dump switch. The dummy turns on as its switch turns off and takes up the half channel that the switch gives to sum, and the reverse. The gate overlap of the two devices also cancels, because their gates move in opposite directions. The dummies carry no current and add 4.5u of minimum-length devices to sum.

The ring on its DAC with the code bits driven by ideal simultaneous edges (fast, band 5, 200 steps a ck cycle, steps 48 to 47 and back 60 ns apart) gives:

| fine DAC | dac_tail | sum dip, 48 to 47 / 47 to 48 | ck period before | longest ck period after the steps |
|---|---|---|---|---|
| dump, no dummies | four plain fingers | 0.21 / 2.06 mV | 1247.0 ps | 1256.5 ps |
| dump, no dummies | 10 % stronger branch | 0.21 / 2.04 mV | 1245.5 ps | 1254.8 ps |
| dump and dummies | 10 % stronger branch | 1.33 / 1.48 mV | 1245.5 ps | 1251.3 ps |

The two steps now dip alike, and the longest period after them lies 5.8 ps above the period before instead of 9.3 ps. The stronger proportional branch (see the note on the proportional step at the slow corner) changes neither dip, and its 0.1 % of extra master current shortens the period by 1.5 ps.

The loop bench was run with the dummies and the 10 % branch together (schematic, one corner a run):

| figure | fast | typ | slow |
|---|---|---|---|
| band, fitted lock code | 5, 46.83 | 6, 51.42 | 7, 39.71 |
| transistor run: start code | 47 | 52 | 40 |
| period_jitter_pp_ps | 8.12 (11.81) | 10.06 (8.91) | 8.89 (8.72) |
| code_up / code_down | 1 / 1 | 1 / 1 | 1 / 1 |
| locked | 1 | 1 | 1 |
| fit_error_pct | 0.010 | -0.004 | -0.007 |
| model_error_pct | 5.77 (8.49) | 13.41 (10.46) | 25.86 (26.82) |
| transistor_phase_worst_ps | 213 (255) | 170 (219) | 350 (148) |
| power_mw | 2.15 | 2.53 | 3.14 |
| CPU | 1791 s | 1654 s | 1723 s |

Figures in brackets are those of the dump node alone with four plain fingers, from the code-step note. The master current is 0.1 % higher with the new legs, so the lock code moved down by 0.3 to 0.4 at every corner, and with it the code steps that the limit cycle crosses. At fast it went from 47.23 to 46.83, so the run now steps between 47 and 46 (101111 to 101110, one bit) instead of across the five-bit step. At typ it still steps between 52 and 51 (three bits). At slow it went from 40.00 to 39.71 and steps between 40 and 39 (101000 to 100111, four bits) instead of 41 and 40.

To tell the dummies from the stronger branch, every corner was run again on a tree with the 10 % branch and without the dummies. Those runs lock at the same codes and step alike. They give 8.95 ps at fast (1782 s CPU), 10.07 ps at typ (1984 s CPU) and 8.86 ps at slow (1778 s CPU), with their longest and shortest periods at the same times as with the dummies. At fast the dummies take 0.8 ps off the longest period, which comes 24 ns after the step from 47 to 46, and model_error_pct is 9.7 % without them. In the loop at typ and slow, on steps of three and four bits, they change nothing. The rise at typ (1.15 ps, or 13 %) must come from the stronger branch, whose alpha rose by 11 % in the dac bench, and from the lock's move. The worst phase error at slow grew to 350 ps in both runs. It is the FB error at the end of the run, after eight cycles at code 40 in which it rose by less each cycle (from 96 to 350 ps) while the pre-counter filled.

The fast figure therefore falls from 11.81 to 8.95 ps with the lock off the five-bit step, and to 8.12 ps with the dummies. In the ideal-edge deck they make the two directions of the five-bit step alike and shorten the longest period after it by 3.5 ps, but the loop has not crossed that step with them, so the fast row is not shown to hold if mismatch brings the fast lock back to 47/48. The dummies cost no current and no headroom, so they are kept. A fast loop run with the lock placed on 47/48 would show whether they are enough.
