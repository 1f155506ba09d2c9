# Degenerated mirrors, master and tails

The plan asks for the mirrors, the master and the ring's tails at a gm/I of 6 /V or less. At the 800 MHz point at typ they sat near 9 /V (note on the ring on current-source loads), and a tail unit long and narrow enough for 6 /V (2.5u by 1u) left saturation at the top of the range at slow. This note records the eleventh and twelfth attempts on the jitter row: source degeneration with rppd, which lowers each device's transconductance over current to gm/I / (1 + gm R) for a drop of about 65 mV, and then longer master, tail and mirror devices for their flicker noise. Neither is in the design. Both brought the jitter estimate to the specification's 15 ps or below, but the loop lost its margins at slow and fast (below). Every jitter figure here is an estimate from .noise and the impulse sensitivity function.

## The eleventh attempt: degeneration

Each resistor is an rppd of 2u width, placed between the device's source and its rail.

| cell | device | resistor | drop at 800 MHz, typ | why |
|---|---|---|---|---|
| dac_tail | M12, PMOS mirror input | 1.04 kOhm (l = 7.8u) | 65 mV | Gm/I 5.5 /V |
| dac_tail | M13, PMOS mirror output | two of 7.55u | 65 mV | 32/66 of M12's, the same drop |
| dac_tail | M14, master, two units | one 8u (1.07 kOhm) per unit | 68 mV | Gm/I 5.6 /V |
| dac_tail | M1, sum diode | 8.25u (1.10 kOhm) | 70 mV | Gm/I 5.8 /V |
| dac_tail | M2, M4, M8, always-on and proportional legs | 11.26u, 32.25u, 32.25u | 70 mV | scaled by width from the sum diode, so alpha holds |
| dac_fine | M32, dump diode | 35.5u | | scaled by width, so the dump keeps the sum's density |
| ring_stage | tail, six units | one 8u per unit | 64 mV | as on the master |
| ring_replica, ring_buffer | master copies | one 8u per copy | | as on the master |

The fine DAC's main leg went from 232 to 226 units (fine span 27.2 to 27.9 %), because the degenerated sum cost 0.63 points of band overlap at slow.

By hand on the schematic, in copies of the project under `/work/runs/gm` (variants A to C and the final one), each at one corner with RAKKEL_CORES=3:

| figure | before | A, PMOS mirror | B, also master and tails | C, also the sum diode | final, C with 226 units |
|---|---|---|---|---|---|
| ringdac typ, f_low / f_high (MHz) | 339.6 / 846.7 | 339.3 / 846.6 | 334.4 / 848.2 | 331.1 / 845.5 | 325.0 / 833.8 |
| ringdac typ, overlap (%) / pushing (%/%) | 6.15 / 0.287 | 6.19 / 0.285 | 6.30 / 0.220 | 6.46 / 0.218 | 6.88 / 0.217 |
| ringdac slow, f_low / f_high (MHz) | 379.1 / 868.0 | not run | 373.9 / 853.6 | 370.5 / 836.7 | 364.1 / 829.5 |
| ringdac slow, overlap (%) / pushing (%/%) | 5.49 / 0.424 | not run | 5.25 / 0.525 | 4.62 / 0.565 | 5.12 / 0.565 |
| ringdac fast, f_low / f_high (MHz) | 350.1 / 876.2 | not run | 345.4 / 879.6 | 341.7 / 876.9 | 335.2 / 864.6 |
| ringdac fast, overlap (%) / pushing (%/%) | 6.37 / 0.198 | not run | 6.53 / 0.174 | 6.72 / 0.178 | 7.16 / 0.163 |
| noise stand-alone at typ: ring / vtail path / replica / total (ps) | 7.03 / 21.09 / 1.14 / 22.28 | 7.02 / 18.84 / 1.07 / 20.16 | 6.40 / 16.04 / 0.91 / 17.32 | 6.40 / 15.20 / 0.91 / 16.54 | 6.39 / 15.24 / 0.81 / 16.57 |

gm/I at band 7 at typ, before at code 40 and after at code 47, where the final design runs at 800 MHz:

| device | before: current, gm/I | after: current, gm/I, drop, Gm/I with the resistor |
|---|---|---|
| master M14 | 128.3 uA, 9.08 | 128.2 uA, 9.07, 68.5 mV, 5.60 |
| PMOS mirror M12 / M13 | 62.3 / 128.3 uA, 8.55 | 62.2 / 128.2 uA, 8.47, 64.8 mV, 5.47 |
| sum diode M1 | 63.4 uA, 9.72 | 63.7 uA, 9.71, 70.1 mV, 5.78 |
| always-on leg M2 | 45.4 uA, 9.82 | 45.6 uA, 9.76, 67.9 mV, 5.87 |
| proportional legs M4, M8 | 16.9 uA, 9.66 | 16.6 uA, 9.68, 69.8 mV, 5.78 |
| stage tail | 358.8 uA, 9.27 | 359.7 uA, 9.14, 64.1 mV, 5.76 |

The largest sources of the vtail path went from the master (11.9 ps), M12 (10.8) and M13 (7.5) to the master (7.0), M12 (6.5), the fine DAC's main leg (5.6, unchanged) and M13 (4.5), and the new resistors give 2.4 to 3.5 ps each, since rppd has flicker noise of its own. The sum diode's resistor bought only 0.8 ps.

The drops come out of the stacks' headroom. At slow, band 7 code 63, the stage tail runs at a V_DS of 0.203 V against a V_DSAT of 0.273 V (0.267 against 0.271 before), and the always-on leg M2 at 0.210 against 0.275, both in triode. So the top of the range at slow fell from 868.0 to 829.5 MHz and the supply pushing at slow rose from 0.424 to 0.565 %/%, a row that was already on the pending list. A smaller PMOS drop (52 mV) with the cascodes M3, M5 and M9 shortened to 1u gave an overlap of 4.95 % at slow and was not kept. ring_step still answers a tail step with the right sign within 0.032 output periods at slow and at once at typ and fast. The lower master transconductance raised the DAC's tau from 27.1 to 36.8 ns at band 0 code 0 and from 13.0 to 22.8 ns at band 7 code 63 (dac bench by hand at typ). At typ the static supply gain at the 800 MHz point fell to about 0.01 %/%, so small that ring_supply's settling band, a tenth of the static change, lay under three times the edge noise and the bench stopped; a band taken from the larger of the kick and the static change read it.

The drawn first cut, whose tails are not degenerated, ran at 1381, 996 and 1714 MHz at typ, slow and fast at band 7 code 63 when driven from the degenerated DAC, because its tails then sit 68 mV too high on vtail; the next drawing would carry the resistors.

The whole eleventh design (the final column, with the fine DAC's main leg at 226 units) was run once more in `/work/runs/s24` on the model bench at typ: jitter_rms 15.25 ps (ring 5.94, vtail path 14.00, replica 0.8), bandwidth 2.33 to 2.75 MHz, phase margin 63.2 degrees or more, relock 1.16 us. The loop bench at typ locked, with a period jitter of 7.71 ps and a model agreement of 7.2 %. The DAC's tau rose from 27.1 to 36.8 ns at band 0 code 0 and from 13.0 to 22.8 ns at band 7 code 63.

## The twelfth attempt: longer master, tails and mirror

The noise table of that run shows the master's frequency noise falling as 1/f up to a few MHz, so its flicker noise sets its share through the loop band, while the fine DAC's main leg (10u long) is white there. The master and every tail unit and master copy went from 5u by 0.5u to 10u by 1u (two fingers), and the PMOS mirror from 1u to 2u long with twice the width. Each keeps its W/L, and so its V_GS and its headroom, with four times the gate area. The fine DAC's main leg went to 220 units for the overlap at slow. Hand runs on the schematic (`/work/runs/s24/f_rd_*`, `g_model_*`, `g_loop_typ`):

| figure | typ | slow | fast |
|---|---|---|---|
| ringdac f_low / f_high (MHz) | 322.0 / 832.8 | 360.7 / 828.3 | 332.5 / 862.9 |
| ringdac overlap (%) / pushing (%/%) | 7.38 / 0.181 | 5.54 / 0.590 | 7.62 / 0.158 |
| model jitter_rms: total, ring, vtail path (ps) | 14.02, 5.89, 12.68 | 15.48, 7.05, 11.57 | 13.93, 5.85, 12.62 |
| model bandwidth (MHz) | 2.61 to 3.01 | 1.75 to 2.73 | 2.52 to 3.06 |
| model phase margin (degrees), worst | 56.7 | 52.1 | 60.3 |
| model relock (us) | 1.20 | 1.52 | 1.10 |
| loop at typ: locked, period jitter, model agreement | 1, 7.96 ps, 7.3 % | not run | not run |

The jitter row is met at typ with 14.0 ps, but the bandwidth row fails at typ and fast (3.01 and 3.06 MHz against 3), and the phase margin at slow is down to 52.1 degrees against 50. The stretch of the bandwidth over the corners grew from 1.90 to 2.64 MHz to 1.75 to 3.06 MHz. At slow the tails of band 7 run in triode at the top and compress the proportional step (alpha 0.12 at N = 16 against 0.20), while at the other corners the loop is faster than before. The phase margin is set at N = 8 in band 0, where the DAC's lag grew to 46 ns at slow: the lower transconductance of every degenerated node and the four times larger gates of the mirror and the sum legs now set it, since with the master's capacitor at 74u instead of 96u the DAC's tau at band 0 code 0 was still 34.7 ns (36.8 ns in the eleventh design with 96u; dac bench by hand at typ).

## Why neither is in the design, and what is next

Both attempts trade margins that the loop rows need for the jitter row. The design keeps the tenth attempt (19.8 ps at typ), with every loop row met. The next step is the twelfth attempt with the proportional legs about 7 % narrower, which would bring the bandwidth to about 1.63 to 2.85 MHz over the corners, and the PMOS mirror back at 1u long, which shortens the DAC's lag for the phase margin at slow, followed by the loop bench at every corner before it goes in.
