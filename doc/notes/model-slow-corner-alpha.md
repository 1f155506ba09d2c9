# Proportional step at the slow corner

The model bench fits alpha from the ring on its DAC with UP and then DN held, as a fraction of the ring's frequency. At typ it is 0.17 to 0.20 over the five operating points and at fast 0.19 to 0.20, but at slow only 0.127 to 0.140, although the dac bench gives 0.173 to 0.180 of the master current at every corner. The difference is the ring's own gain. At slow its frequency rises by less than its current (ring_step gives 0.68 of a master step at slow against 0.99 at typ), the same clipping that costs the slow corner its band overlap and pushing, and the fine LSB shrinks with it to 0.22 % against 0.28 to 0.35 % at typ.

With that alpha the smallest closed-loop bandwidth at slow was 1.34 MHz (N = 16 in band 7, P = 16), below the 1.5 MHz limit, while the phase margin stays above 70 degrees. The largest bandwidth was 2.53 MHz at fast, so the corners span a ratio of 1.89 against the 2.0 that the rows allow, and a stronger proportional branch can only just fit. Stronger branches were run through the model bench, each with the always-on leg narrowed so that the DAC sum stays at 21 units:

| up and dn legs (cascodes) | always-on leg (cascode) | slow bw_min | typ bw_min / bw_max | fast bw_max |
|---|---|---|---|---|
| 8u (32u), four plain fingers | 34u (136u) | 1.34 MHz | 2.00 / 2.39 MHz | 2.53 MHz |
| 8.72u (34.88u), 9 % more | 33.28u (133.12u) | 1.51 MHz | not run | 2.91 MHz |
| 8.8u (35.2u), 10 % more | 33.235u (132.94u) | 1.53 MHz | 2.33 / 2.77 MHz | 2.94 MHz |
| 9u (36u), 12.5 % more | 33u (132u) | 1.58 MHz | 2.43 / 2.87 MHz | 3.06 MHz |

Between 9 and 12.5 % the slow bandwidth rises by about 0.019 MHz and the fast one by 0.042 MHz for each percent, so the two rows have the same margin near 10 %. The cell now has that branch: four fingers of 2.2u in each of the up and dn legs and seventeen of 1.955u in the always-on leg, so every finger is on the 5 nm grid and the legs at rest add up to 42.035u against the sum diode's 42u (0.08 % more master current). The model bench gives 1.526 MHz at slow and 2.942 MHz at fast, which is 1.7 and 1.9 % of margin, with the phase margin at 66.5 degrees or more and the relock at 0.34 us (slow and typ) and 0.82 us (fast). Its worst limit-cycle jitter is 7.70, 9.75 and 12.91 ps at slow, typ and fast, against 7.98, 9.92 and 12.93 ps in the runs of the first row. The dac bench at typ gives alpha_up and alpha_dn of 0.191 and 0.194 at band 0 (0.171 and 0.173 with four plain fingers), and its DNL, band ratios and currents agree with the earlier run to within 0.2 %, while tau is 0.7 % shorter. The 10 % row comes from the model bench at each corner on the schematic, with the fine DAC's dummy switches in place (see the note on the sum node's dummy switches).

The margins are those of the schematic, and mismatch and extraction can use them up. A branch whose share rises at slow would narrow the 1.89 ratio instead of moving both ends, so it was checked whether the legs' geometry could give one. The sum diode was driven with 10 to 100 uA at each corner, and legs of other lengths, mirrored from it with their drains at 0.35 V, were compared with a leg like the diode's fingers. Shorter legs lose share at slow against fast (l = 0.5u carries 0.35 of the share its W/L would give at slow against 0.46 at fast, at 40 uA), and a longer leg (l = 8u) keeps nearly the same share over the corners but changes it by 9 % between 40 and 100 uA, which lies within the sum currents of the bands (20 to 90 uA). No leg geometry in the cell gives a share that rises at slow, so the plain branch was widened. The better fix is still the ring's gain at slow, which is open in the ring's slow-corner note, because it narrows the spread and restores the LSB as well.

The first fit took one lag for the tail path and read alpha 8 % high at slow, because the measured step still rose by 1.5 % between 80 and 400 ns of hold while a single 21 ns lag had finished. With a fitted second lag the 80 ns holds agree with a 400 ns hold to 2 %.

## Third attempt, with the 10 % branch

The 10 % branch and the fine DAC's dummy switches are the third attempt on the bandwidth rows. Each bench ran at one corner a run on the schematic, and the rows it gives are below, with the earlier figures in brackets (model runs of the first row of the table, loop figures of the code-step note, ringdac figures of the `.ci/run` of commit 29762f7).

| row (limit) | typ | slow | fast |
|---|---|---|---|
| bandwidth_low (at least 1.5 MHz) | 2.33 (2.00) | 1.53 (1.34) | 2.64 (2.26) |
| bandwidth_high (at most 3 MHz) | 2.77 (2.39) | 1.87 (1.63) | 2.94 (2.53) |
| phase_margin (at least 50 degrees) | 68.7 (70.1) | 69.4 (70.4) | 66.5 (68.0) |
| relock (at most 3 us, stretch 1.5) | 0.34 (0.34) | 0.34 (0.34) | 0.82 (3.10) |
| period_jitter (at most 12 ps) | 10.06 (8.91) | 8.89 (8.72) | 8.12 (11.81) |
| lock_typical, lock_corners | 1 | 1 | 1 |
| model_agreement (at most 20 %) | 13.4 (10.5) | 25.9 (26.8) | 5.8 (8.5) |
| power (at most 10 mW, typ) | 2.53 (2.53) | | |
| jitter_rms (at most 15 ps, typ) | 138 (146) | | |
| dac_monotonic (at least -0.5 LSB, typ, eight samples) | -0.206 (-0.206) | | |
| range_low, range_high (400 and 800 MHz) | 309.4, 953.1 (309.1, 952.0) | | |
| band_overlap (at least 5 %), pushing (at most 0.3 %/%) | 5.48, 0.273 (5.51, 0.263) | | |

Both bandwidth rows pass at every corner, and period jitter stays under 12 ps at every corner. Two measured rows still fail, as they did before: model_agreement at slow and jitter_rms at typ. The attempt is therefore not a clean pass of every measured row. The slow and fast ringdac rows and the loop bench at the crossing corners were not run. The period jitter figures and the part the dummy switches play in them are discussed in the note on the sum node's dummy switches.

The planted fault that halves the branch (two fingers of 2.2u in each leg, the always-on leg at 19 fingers of 1.98u) still applies to the cell. In a copy with it, the model bench at slow gives alpha 0.075 against 0.151 and bw_min 0.69 MHz, so the bandwidth_low row catches it (583 s CPU).
