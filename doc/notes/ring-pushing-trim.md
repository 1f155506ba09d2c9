# Pushing trimmed by the swing mirror

With the swing mirror at 4u/4u the ring on the DAC pushed +0.34 %/% at typ, of which about 0.1 %/% is the DAC's own supply sensitivity and the rest the ring's, always with the frequency rising with the supply. The mirror that feeds the swing resistor is now two 0.5u/0.5u devices. Its drain follows VDD, so its output conductance raises the balance drop by about 0.2 % for 1 % of supply, which lowers the frequency and takes about 0.13 %/% off the pushing at typ and slow in the ring-only sweep. The resistor was shortened from 32u to 29u to keep the drop near 0.17 V. Note that this trim rests on the channel-length modulation of a short device and will move with the extracted layout, so it must be checked again on the extracted ring.

## Trim resistor with the matched swing mirror

The short swing mirror was replaced by a 4u by 4u device matched to its reference (see "Ring frequency at the crossings follows the tail current"), so its trim went with it. Without a trim the ring pushed 0.34 %/% at typ, 0.43 %/% at slow and 0.15 %/% at fast (band 1 and band 7 at code 32, screening deck). The trim is now a 0.5u by 100u rhigh from vref to VSS. It draws about 4 uA from the swing resistor's foot, and that current grows with VDD, so the balance drop grows by about 0.2 % for 1 % of supply. The swing resistor was shortened from 33u to 28.5u to keep the drop near 0.18 V at typ. This is the fourth recorded attempt on pushing and band overlap at slow. The ringdac bench gave the following (schematic, run by hand, folders under `/work/runs/rd1` and `/work/runs/rd2`).

| point | pushing | band overlap |
|---|---|---|
| typ | 0.267 %/% | 5.31 % |
| slow | 0.376 %/% | 4.92 % |
| fast | 0.097 %/% | 5.33 % |
| fast_hot (ff, 1.14 V, 125 C, bcs), three targets in range | 0.205 %/% | 3.65 % |

Both rows at slow moved towards their limits (from 0.518 %/% and 4.50 %) and both still miss. The 800 MHz point at slow (band 7 code 40) carries the pushing, where the replica's output vbp is near 0.32 V and the replica's drop already runs 12 mV above its reference at band 7 code 63, so the replica follows only part of the trim. The overlap at slow is smallest between the low bands, where the frequency grows more slowly than the tail current. Neither is fixed in this change.
