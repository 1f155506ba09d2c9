# Sizing attempt on the loads, replica and master

The noise budget asks for ring loads at twice the minimum length with about four times the first cut's gate area, a replica of several half stages, a master that carries a larger share of the ring current, and more ring current within the power row. We tried these on the landed netlists as a seventh attempt on the jitter row. None of the variants is in the design. Each was built in a copy of the leaf schematics, run through the ringdac bench, `python3 -m rakkel.noise` and ring_step at typ by hand, and compared with the same three runs of the landed design (commit ca3526d). Every jitter figure is an estimate from .noise and the impulse sensitivity function, taken through the model's linear part at its nominal parameters (2.02 MHz), so it reads higher than the model bench's figure of the same netlists (99.1 ps here against 82.8 ps in the model bench of the clean-clone `.ci/run` of commit ca3526d).

| variant | change from the landed design | f_low, f_high (MHz) | overlap | 800 MHz at | ring / vtail path / replica and vbp / total (ps) | replica pole, α pulse (cycles), right sign (periods) |
|---|---|---|---|---|---|---|
| landed | none | 307.0, 914.6 | 5.31 % | band 7, code 20 | 21.8 / 59.3 / 76.2 / 99.1 | 104.5 MHz, 0.368, 2.32 |
| S1 | stage and replica loads at 0.52 um (diode 16u, biased half 24u), output capacitor 3u by 3u, Ccomp 12u | 311.6, 861.0 | 4.87 % | band 7, code 39 | 13.8 / 58.0 / 57.6 / 83.0 | not run |
| S1b | S1 with the output capacitor back at 6u and eight tail copies a stage (four in the replica) | 318.1, 981.0 | 5.21 % | band 7, code 3.5 | 14.0 / 66.5 / 65.7 / 94.7 | not run |
| S4 | landed loads, replica of two half stages, amplifier mirror 8u by 2u, master of two units with its mirror and C1 scaled | 306.6, 913.6 | 5.32 % | band 7, code 21 | 21.7 / 55.8 / 60.9 / 85.6 | 84.1 MHz, 0.371, 2.85 |
| S5 | S1b with S4's replica and master, amplifier tail doubled, Ccomp 5u | 322.6, 1028.1 | 5.39 % | band 6, code 31 | 14.9 / 64.1 / 64.8 / 92.5 | 50.9 MHz, 0.210, 2.72 |
| S7 | S1 with the output capacitor at 6u and the master mirror raised from 33u to 38u | 277.1, 826.0 | 5.08 % | band 7, code 53 | 14.2 / 62.1 / 66.0 / 91.9 | 67.4 MHz, 0.175, 2.37 |

Run folders are under `/work/runs` (base, s1, s1b, s4, s5, s7), kept outside the project.

## What they show

The longer loads do what the budget says for the ring itself. Its share fell from 21.8 to about 14 ps, and the replica's load from 52 to 27 ps (S1). The best total, 83.0 ps, comes from that change alone. Two side effects keep it out of the design.

First, the biased half of every load has its gate on vbp, so four times its area adds about 0.6 pF to vbp, where there was about 0.7 pF before (an estimate from the gate areas and Ccomp). The replica's pole fell from 104.5 to 67 MHz even with Ccomp cut from 18u to 12u (S7), and the proportional step's phase in ring_step fell from 0.368 to 0.175 cycles. That halves α, and the smallest bandwidth, 2.06 MHz at slow, would fall below its 1.5 MHz row. A doubled amplifier tail with Ccomp at 5u (S5) still left the pole at 51 MHz.

Second, the longer diodes add capacitance to the stage nodes, so the range falls (f_high 826 MHz in S7 against 914.6, which leaves about 760 MHz at slow), and the overlap falls from 5.31 to between 4.87 and 5.21 %, because the frequency then grows more slowly with current. Taking the frequency back with more tail copies a stage (S1b, S5) lowers the DAC's current at 800 MHz, and the vtail path rises from 59 to 64 to 67 ps, which cancels most of the gain.

The replica of two half stages and the larger master (S4) take the replica from 76 to 61 ps and the DAC tail from 36 to 29 ps, with the range unchanged. They also slow the replica to 84 MHz and stretch the wrong-way answer to a tail step from 2.3 to 2.9 periods, for 14 % less jitter.

## What this leaves

With the present structure, sizing takes the estimate down by 10 to 16 % at best, and every step costs replica speed. Those are the proportional step's size and the wrong-way time that finding D2 of the plan's design review bounds. The plan's section on noise and the ring's control puts every sizing step together at 20 to 25 ps at best, so sizing was never expected to meet the row alone. What these runs add is that in the present structure each step costs replica speed long before it gets near that figure. The next step is the structure of that note, with vbp's gate load no longer inside the replica's fast loop. Sizing is left until then, because the load's area and vbp's capacitance are set by that structure.

The same runs also bound the first structure of that note, a fast feed-forward onto vbp as a device ratio with a slow servo. We did not build it, and these figures are a hand estimate from the landed design's noise run. vbp moves the ring by 8.32 MHz per mV at 800 MHz (about 1 % per mV), and the replica and vbp budget of 7 ps allows about 3.4 nV/rtHz on vbp in the loop band. If the feed-forward is a copy of the master current into an rppd resistor, the resistor's own thermal noise reaches that figure at about 700 ohm. The copy must then give the 2.0 V/V from vtail to vbp that the replica gives now (`replica_vbp_per_vtail` -2.03) into 700 ohm, which takes about 2.9 mS, or about half a milliampere at a gm/I of 6 per volt, and the copy's own thermal noise then adds about 4.4 nV/rtHz. Meeting the budget with both sources takes about 350 ohm and a milliampere or more, before flicker. A stage whose frequency rises with tail current at a fixed vbp lowers vbp's weight instead, so we see it as the better of the two structures.
