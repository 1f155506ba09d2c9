# Ring frequency at the crossings follows the tail current

With the swing mirror matched to its reference the ring oscillates over every band at every corner and at both crossing rows, and its stage gain at band 7 code 63 is at least 3.9 everywhere (see "Stage gain of the ring"). The range at the crossings is still far from the plan's spread of 1.45, though. The plan assumed that the replica sets the ring's swing, so that the frequency goes as the tail current over the swing reference times the capacitance. With both currents from the constant-gm core, the core's resistor and the mobility would then cancel, and only the swing resistor and the stage capacitance would be left.

That is not what the ring does. The swing of stage 2 was measured over ring edges 40 to 48 at band 0 code 0 in a transient of the ringdac circuit (first trial below, schematic).

| point | balance drop set by the replica | swing of one output | frequency |
|---|---|---|---|
| typ | 184 mV | 0.420 V (1.175 to 0.755 V) | 305 MHz |
| slow_cold (ss, 1.14 V, -40 C, wcs) | 139 mV | 0.395 V | 184 MHz |
| fast_hot (ff, 1.14 V, 125 C, bcs) | 261 mV | 0.381 V | 524 MHz |

The swing is about 0.4 V everywhere while the balance drop moves by a factor of 1.9. The replica holds the drop of one load at half the tail current, and at full current the diode-connected load clamps the output near its own threshold below VDD, so the swing is set by the diode and not by the replica. The delay then goes as the capacitance times a fixed swing over the tail current, and the tail current follows the constant-gm core. The core's current moves as 1/R squared with the resistor corner and with the mobility over temperature, so the 2.7 times spread of the tail current over the crossings reaches the frequency almost whole.

## Attempts on the crossing rows

Each attempt was screened with a deck of the ringdac circuit that measured eight codes at each point and the stage gain (kept outside the project, run folders under `/work/runs/screen`), and the adopted one with the ringdac bench itself. Frequencies are band 0 code 0 and band 7 code 63, in MHz, on the schematic.

| attempt | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| 1. swing mirror 4u by 4u, swing resistor rppd 33u, half of the core resistor in rsil (adopted, with the pushing trim of the next section) | 306 / 909 | 323 / 846 | 323 / 945 | 187 / 665 | 528 / 1157 |
| 2. as 1, with three quarters of both the swing resistor and the core resistor in rsil | 313 / 936 | 291 / 723 | 392 / 1264 | 226 / 820 | 496 / 1073 |
| 3. as 1, with nearly all of the core resistor in rsil (1u of rppd, 600u of rsil) | not run | not run | not run | 198 / 676 | 489 / 1098 |

The crossing rows need band 0 code 0 at 400 MHz or below and band 7 code 63 at 800 MHz or above at each point, so one band and code may spread by at most about 1.47 between the slow and the fast ends. The adopted ring spreads by 1.74 at band 7 code 63 and by 2.8 at band 0 code 0. Attempt 2 takes the spread out of temperature, but rsil's own corner of 14 % then pulls slow and fast apart, and slow misses 800 MHz (723 MHz). Attempt 3 changes little, because most of the remaining spread is the resistor corner through 1/R squared, not temperature.

At slow_cold the adopted ring meets range_low and band_overlap (6.41 %) and misses range_high (665 MHz). At fast_hot it meets range_high and misses range_low (528 MHz) and band_overlap (3.65 %). The signoff corners keep their range rows (see the datasheet).

## What would fix it

The swing must be set by the replica at full current, or the tail current must stop following the core's 1/R squared. Either is a change of the replica's structure or of the bias, which the ring's noise redesign changes anyway, so it is left for that change. A replica that carries the stage's full tail current through one load, with the swing kept below the diode's threshold at every corner, would make the frequency follow the swing resistor and the capacitance alone. The capacitance corner of cap_cmim (10 %) and the resistor corner (10 % for rppd) would then still give about 1.49 between slow and fast, so the stage capacitance should also move from cap_cmim towards wiring and device capacitance, as the drawn ring's wiring already suggests.
