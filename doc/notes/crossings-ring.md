# Ring at the crossings

The ring on its DAC misses the range rows at three of the four crossings, and at slow transistors and -40 C it stops oscillating above band 1. Both come from the swing reference. The replica holds the drop of one load at the balance point equal to the drop of iref_sw, mirrored by two 0.5u/0.5u devices, in the 29u rppd resistor. That drop should follow iref_sw times R, so that the tail current and the load conductance move together and the frequency stays near 1/RC. It moves far more than that.

The replica and the stage at the balance point were read from an operating point of the ringdac bench's circuit with ring_rst low (stage 2, band 0 code 0 and band 7 code 63). The stage gain is the pair's gm over the load's conductance (diode gm and gds, biased load gds and pair gds). A three-stage ring needs more than 2.

| corner | iref_sw | balance drop | drop over iref_sw times R | stage gain, b0 c0 / b7 c63 | diode load current, b0 c0 |
|---|---|---|---|---|---|
| typ | 20.1 uA | 0.172 V | 1.13 | 6.7 / 4.0 | 5 nA |
| slow | 27.6 uA | 0.298 V | 1.28 | 7.5 / 5.5 | 0.7 uA |
| fast | 16.9 uA | 0.124 V | 1.10 | 5.9 / 3.5 | 0.3 nA |
| ss, 1.14 V, -40 C, wcs | 12.1 uA | 0.059 V | 0.59 | 2.4 / 1.8 | 0 |
| ff, 1.14 V, 125 C, bcs | 38.1 uA | 0.414 V | 1.57 | 4.3 / 5.3 | 22 uA |
| ss, 1.14 V, 125 C, bcs | 38.3 uA | 0.347 V | 1.31 | 7.4 / 5.6 | 1.7 uA |
| ff, 1.26 V, -40 C, wcs | 12.4 uA | 0.108 V | 1.05 | 5.5 / 3.3 | 0.2 nA |

The two 0.5u/0.5u devices have twice the width over length of their 4u/4u reference diode, but pass between 0.59 and 1.57 times its current. They run near weak inversion, so the threshold difference between the short and the long device enters exponentially, and more strongly when cold. Together with the bias current (12 to 38 uA, the two temperature crossings' values taken from the bias-crossings note) and the resistor corner, the balance drop spans 0.059 to 0.414 V over the crossings.

At ss and -40 C the drop of 59 mV leaves a stage gain of 2.4 at band 0 and less than 2 from band 5 on. The tuning run found 492 to 615 MHz from band 0 code 0 to band 1 code 32, the last with a shrinking ck swing, and from band 1 code 63 upwards ck no longer switched (at most 0.2 V of ripple below the supply). ring_step, which drives vtail from a 54 uA master at every crossing, found no ck edges there either, and its replica pole fell to 20 MHz.

At the hot crossings the drop is 0.35 to 0.41 V. The diode loads then carry current, the pair devices have only 0.28 V across them at the balance point against a saturation voltage of 0.16 V (ff, 125 C, band 0, against 0.38 and 0.12 V at typ), and the swing is clipped as in the note "Ring swing clipped by the input pair". The clipped ring runs faster than the 1/RC law. Band 0 code 0 gave 574 MHz (ff) and 474 MHz (ss, bcs passives) against the 400 MHz limit, and the overlap fell to 2.95 % (ff). At ss with bcs passives the smallest overlap, 0.76 % between bands 3 and 4, comes from the DAC instead (see "DAC at the passive crossings").

The crossing of fast transistors with wcs passives at 1.26 V and -40 C meets every ringdac row.

## Proposed change

The ring is left as it is, because it is to be resized from the extracted layout. For that resize the change proposed is to replace the 0.5u/0.5u swing mirror with a long device matched to its 4u/4u reference, so that the drop follows iref_sw times R. The pushing trim that the short mirror now provides then has to come from elsewhere, as in the trial described in "Swing reference too large at the slow corner". Even with a matched mirror, the drop follows the bias current, which spans a factor of 3.2 over these crossings, so the resized ring would be checked at the balance point at these four crossings: a stage gain of at least 2.5 at band 7 code 63 at ss and -40 C, and no diode load current at ff and 125 C.
