# Swing reference too large at the slow corner

At the slow corner the balance drop of the replica was 0.298 V against 0.172 V at typ, a factor of 1.74, while the DAC master rose only by 1.35. Three things added up: the bias current (1.37), the rppd resistor (1.12) and the short swing mirror, whose output conductance gave 13 % extra current at typ and 28 % at slow. The ring then ran with its pair clipped, so the frequency grew less than the current (band overlap 4.53 %) and rose with the supply (0.49 %/%). Shortening the rppd resistor to 25u lowered the drop to 0.26 V but raised f_low by only 2 % and left the pushing at band 7 unchanged, so the ring was still clipped.

In a trial copy of the ring the swing mirror became a 4u/4u copy of iref_sw, the swing resistor is rhigh (1u by 4.0u), whose value moves by -1 % from typ to slow, and a 1u by 100u rhigh from vref to VSS adds a share of VDD to the drop as the new pushing trim. The drop was 0.171 V at typ, 0.206 V at slow and 0.145 V at fast, the typ tuning curves stayed within 0.3 % of the design table, and at slow the overlap was 5.12 % and f_low 396 MHz. The pushing was not fixed (next section), so the trial was not adopted and the ring keeps its short swing mirror and rppd resistor.

## Pushing spread between the slow and fast corners

With that swing reference, the pushing trim is the share of VDD that the trim resistor adds to the drop. That share is a larger part of the small drop at fast than of the drop at slow, so no trim resistor length meets the pushing limit at both corners. The ringdac bench gave the following, with the swing resistor adjusted each time to hold the typ drop.

| trim resistor | swing resistor | typ | slow | fast |
|---|---|---|---|---|
| 1u by 67u | 1u by 3.6u | not run | 0.281 %/% | -0.494 %/% |
| 1u by 100u | 1u by 4.0u | 0.170 %/% | 0.328 %/% | -0.404 %/% |
| 1u by 200u | 1u by 4.6u | 0.249 %/% | 0.383 %/% | -0.249 %/% |

Two causes keep slow high. The DAC master moves by about 0.2 %/% at bands 5 to 7 at slow against 0.1 %/% at fast. At slow, vbp sits at 0.26 to 0.34 V at bands 5 to 7, so the replica amplifier's output and its 4u/4u tail run out of headroom and the replica follows only half of the trim (0.19 %/% against 0.40 %/% on the drop at band 5). A wide tail device for the amplifier did not change this. A 16u biased load gave vbp the headroom but moved the typ tuning curves by 5 to 12 %. This is not fixed; it needs a trim that is stronger when hot than when cold, more replica headroom at slow without a wider load, or a smaller DAC sensitivity at slow.

These runs are the recorded attempts on the pushing and band-overlap rows at slow; both rows stay pending with the figures of the adopted ring (4.53 % and 0.494 %/%).
