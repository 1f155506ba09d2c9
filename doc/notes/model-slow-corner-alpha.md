# Proportional step at the slow corner

The model bench fits alpha from the ring on its DAC with UP and then DN held, as a fraction of the ring's frequency. At typ it is 0.17 to 0.20 over the five operating points and at fast 0.19 to 0.20, but at slow only 0.127 to 0.140, although the dac bench gives 0.173 to 0.180 of the master current at every corner. The difference is the ring's own gain. At slow its frequency rises by less than its current (ring_step gives 0.68 of a master step at slow against 0.99 at typ), the same clipping that costs the slow corner its band overlap and pushing, and the fine LSB shrinks with it to 0.22 % against 0.28 to 0.35 % at typ.

With that alpha the smallest closed-loop bandwidth at slow is 1.34 MHz (N = 16 in band 7, P = 16), below the 1.5 MHz limit, while the phase margin stays above 70 degrees. The largest bandwidth is 2.53 MHz at fast, so the corners span a ratio of 1.89 against the 2.0 that the rows allow, and a stronger proportional branch can only just fit. Two trial copies of dac_tail were run through the model bench, each with the always-on leg narrowed so that the DAC sum stays at 21 units:

| up and dn legs (cascodes) | always-on leg (cascode) | slow bw_min | typ bw_min / bw_max | fast bw_max |
|---|---|---|---|---|
| 8u (32u), as drawn | 34u (136u) | 1.34 MHz | 2.00 / 2.39 MHz | 2.53 MHz |
| 8.72u (34.88u), 9 % more | 33.28u (133.12u) | 1.51 MHz | not run | 2.91 MHz |
| 9u (36u), 12.5 % more | 33u (132u) | 1.58 MHz | 2.43 / 2.87 MHz | 3.06 MHz |

The 9 % branch passes both rows, with 0.5 % of margin at slow and 3 % at fast, which mismatch and extraction will use up. The better fix is the ring's gain at slow, which is still open in the ring's slow-corner note, because it narrows the spread and restores the LSB as well. Neither change is made here, and the bandwidth row fails at slow until one of them is.

The first fit took one lag for the tail path and read alpha 8 % high at slow, because the measured step still rose by 1.5 % between 80 and 400 ns of hold while a single 21 ns lag had finished. With a fitted second lag the 80 ns holds agree with a 400 ns hold to 2 %.
