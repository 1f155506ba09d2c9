# Ring on current-source loads, and the vtail path's filters

The ring's control is now the second structure of the plan's section on noise and the ring's control: a stage whose frequency rises with its tail current at a fixed vbp. This note records it as the eighth attempt on the jitter row, with two more on the vtail path (the ninth and tenth), and what is left. Every jitter figure here is an estimate from .noise and the impulse sensitivity function.

## Cause

With symmetric loads whose biased half ran in triode, the ring slowed as its tail current rose at a fixed vbp. Every change of frequency went through the replica's amplifier, so the replica's load, tail, amplifier and reference counted two to three times on the frequency (63.8 ps of the 82.8 ps in the clean-clone `.ci/run` of commit ca3526d), and the ring answered a tail step the wrong way for 1.9 to 3.1 output periods (note on the ring's wrong-way answer to a tail step).

## The design

Each side of a stage has a diode-connected PMOS and a PMOS current source with its gate on vbp, both 40u by 0.26u (twice the minimum length, four times the first cut's load area of 20u by 0.26u a side). vbp is the gate of a matched 40u by 0.26u diode fed by three copies of the DAC's master unit under a cascode, so each current source carries half of a stage tail, at once and as a device ratio. The replica's amplifier, swing resistor, level shifters and swing filter are gone, and with them the replica's bypass input.

The conducting side's current splits evenly between its diode and its current source, so the low level is one V_SG of the diode at half the tail current (0.38 to 0.47 V over the range at typ). At a fixed vbp, more tail current goes into the diode and the swing grows only as its V_SG, so the frequency rises: the held-vbp step of the model fit gives a direct term of +0.81 at typ (0.43 at slow, 0.90 at fast) where the old ring gave -0.51. The rise and fall currents are both half the tail, so the edges stay balanced. The frequency goes as about the 0.72 power of the tail current, against about 0.93 before, so the fine span went from 23.5 to 27.2 % of the band current (232 units in the fine DAC's main leg instead of 268), the band ratio from 1.154 to 1.165, and alpha at the sum from 0.210 to 0.262. The pair is 40u instead of 60u and each output carries a 3.5u by 3.5u cap_cmim instead of 6u by 6u, which sets the range.

The ninth attempt puts the fine DAC's band reference behind a low-pass of rppd (0.5u by 3000u) and cap_cmim (100u by 100u, to VDD as the PMOS gates it holds), about 7 kHz, bypassed by a transmission gate on a new input, band_bypass, which the controller's bypass_band drives through band search, band moves and mode changes. The benches hold it open from a charged operating point, as they do ref_bypass. The bias bench releases both bypasses together: with the band bypass at 2u by 0.13u the filter had not followed the band's start-up when released, and vtail moved by 153 uV against the quarter LSB of 88 uV (at 1u, 408 uV); at 4u it moved by 63 uV and at 8u, the size taken, by 43.0 uV, and by 5.2 uV after a 10 us supply ramp, where the filter has long settled, so charge injection is not what limits it (`/work/runs/p3/bias_*`). The tenth makes the master two units of 5u by 0.5u, with the PMOS mirror's output (M13 and its cascode) doubled to 66u and the master's capacitor doubled in area to 96u by 96u, so the master's own noise is a smaller share of each stage tail and tau stays as it was. It moved the range by about 2 % (ringdac by hand: 339.6 to 846.8 MHz at typ, 380.2 to 869.8 at slow, 350.2 to 876.2 at fast, with overlaps of 6.16, 5.49 and 6.38 %), because the doubled mirror output runs at a slightly different V_SD.

## What was run

By hand on the schematic, each at one corner, RAKKEL_CORES=3, on a machine shared with up to four other benches. Run folders are under `/work/runs/p1` (attempts 8 and 9, commit aa3dd10) and `/work/runs/p3` (attempt 10), kept outside the project.

| figure | typ | slow | fast | old ring (clean-clone `.ci/run` of ca3526d) |
|---|---|---|---|---|
| ringdac f_low_mhz | 344.3 | 382.9 | 355.9 | 307.0 / 315.8 / 326.1 |
| ringdac f_high_mhz | 869.6 | 882.3 | 902.0 | 914.6 / 841.6 / 978.2 |
| ringdac overlap_min_pct | 6.02 | 5.31 | 6.15 | 5.31 / 4.90 / 5.40 |
| ringdac pushing_pct_per_pct | 0.287 | 0.422 (fails) | 0.199 | 0.338 / 0.459 / 0.159 |
| ringdac power_mw at 800 MHz | 2.49 | 2.39 | 2.60 | 2.43 at typ |
| ring_step right_sign_periods | 0 | 0 | 0 | 2.5 / 3.1 / 1.9 (by hand) |
| ring_step replica_pole_mhz (vbp over vtail) | 368.9 | 438.5 | 334.1 | 104.5 at typ |
| ring_step freq_step_pct for a 17 % master step | 11.96 | 9.67 | 11.82 | 16.15 / 10.64 / 15.80 |
| model bw_min_mhz, bw_max_mhz | 2.11, 2.60 | 1.89, 2.52 | 2.04, 2.53 | 2.06 to 2.68 |
| model pm_min_deg | 68.0 | 63.7 | 70.2 | 67.9 or more |
| model bandwidth with the feed-forward ratio 5 % off | 2.08 to 2.64 | 1.82 to 2.60 | 2.02 to 2.55 | |
| model relock_max_us | 1.30 | 0.40 | 1.22 | 2.56 or less |
| model limit_cycle_jitter_pp_all_ps | 10.20 | 9.26 | 10.82 | |
| loop period_jitter_pp_ps | 7.46 | 8.48 | 7.58 | 11.03 at typ |
| loop power_mw | 2.71 | | | 2.65 at typ |
| loop locked, model_error_pct | 1, 6.56 | 1, 9.70 | 1, 3.95 | |

The model and loop figures at typ are those of attempt 8 alone (the band filter came after they started, and it does not change a noiseless run); those at slow and fast include the band filter. None of them includes attempt 10. The clean-clone `.ci/run` of commit f4f20aa, with attempt 10, met every row that these runs met, with a period jitter of 7.76, 7.74 and 7.46 ps and a model agreement of 7.5, 9.2 and 4.1 % at typ, slow and fast (README and datasheet).

At the crossings (ringdac by hand, same commit) the spread between corners grew: slow transistors at -40 C give 179.5 to 522.8 MHz (667.4 MHz at the top before), and fast transistors at 125 C and 1.14 V give 651.2 to 1317.1 MHz (528.7 at the bottom before), with an overlap of 3.95 % there (3.64 % before). The swing is now one V_SG of a PMOS diode, which rises at -40 C and at the slow corner, while the tail current still follows the constant-gm core. These rows were already failing and stay on the pending list; the reference that follows 1/R (the plan's section on swing, tracking and the crossings) is the fix, and with a swing of one V_SG it should cancel more than before, because the frequency then goes as that reference over the swing.

## Jitter by attempt

`python3 -m rakkel.noise` at typ on the ringdac tuning of each attempt, through the model's nominal loop (2.02 MHz), and the model bench's own figure where it was run.

| attempt | ring / vtail path / replica and vbp / total, stand-alone (ps) | model bench at typ (ps) | largest remaining sources |
|---|---|---|---|
| before (ca3526d) | 21.8 / 59.3 / 76.2 / 99.1 | 82.8 | replica load and tail, shifters, amplifier |
| 8, current-source loads | 7.0 / 40.4 / 1.1 / 41.1 | 36.3 (ring 6.3, vtail 35.6, replica 1.0; slow 23.0 and fast 23.2 with attempt 9) | band mirrors 30.0, DAC tail 24.3 |
| 9, band reference filtered | 7.2 / 25.9 / 1.0 / 26.9 | not run | master diode 17.2, PMOS mirror 11.0 and 10.9 |
| 10, master of two units | 7.0 / 21.1 / 1.1 / 22.3 | 19.8 in the clean-clone `.ci/run` of commit f4f20aa (ring 6.3, vtail 18.7, replica 1.0), 19.8 at slow and fast too | master diode 11.9, PMOS mirror 10.8 (M12) and 7.5 (M13), sum diode 6.1, fine main leg 5.7 |

The ring's own part now meets its 8 ps budget (7.0 ps, L(1 MHz) of -94.5 dBc/Hz), and the replica and vbp part its 7 ps (1.0 ps). The vtail path stays above its 5 ps: after the band filter it is the DAC tail, whose master diode, PMOS mirror and sum diode sit after every filter, and the fine DAC's main leg.

A step of the ring, DAC and bias supply by 1 % at the 800 MHz point at typ (ring_supply by hand, `/work/runs/p3/supply_typ`, attempt 10) kicks the frequency by +0.105 %/% in its first nanoseconds, 1.17 times its static 0.089 %/%, and settles in 243 ns, against -0.45 and 0.28 %/% with the old replica; the supply figure of the jitter estimate through that transfer is 4.59 ps per mV against 12.14.

## What is left

The plan asks for mirrors and master at a gm/I of 6 per volt or less, and this step does not meet that. An operating point of the ringdac circuit at band 7 code 40 (800 MHz) at typ, with the ring at its balanced point (`/work/runs/gmi`, commit df3cc49), gives:

| device | current | gm/I |
|---|---|---|
| master, two units (dac_tail M14) | 128.3 uA | 9.1 /V |
| PMOS mirror into the master (M12, M13) | 62.3, 128.3 uA | 8.6 /V |
| sum diode and always-on leg (M1, M2) | 63.4, 45.4 uA | 9.7, 9.8 /V |
| fine DAC reference and main leg (M1, M4) | 56.5, 54.1 uA | 6.2, 6.3 /V |
| band mirrors, stage A and B (M2, M8, M9, M13, M14) | 9.7 to 30.6 uA | 8.6 to 16.0 /V |
| stage tail, six units | 358.8 uA | 9.3 /V |
| vbp diode and a stage current source | 182.2, 172.5 uA | 10.1 /V |

The band mirrors now sit behind the band filter and no longer count, but the master, the PMOS mirror and the sum diode sit after every filter and give most of the 18.7 ps that is left.

The vtail path's 5 ps needs the master and the ring's tails at a gm/I of 6 per volt or less, and the PMOS mirror behind a filter or degenerated. A quick ring run at slow with the tail units at 2.5u by 1u (gm/I about 5 at 800 MHz) showed the tail leaving saturation at the top of the range: the frequency grew as the 0.45 power of the current between 70 and 90 uA, against 0.61 with the 5u by 0.5u units (`/work/runs/cs/q/v12_slow`, `v13_slow`). So at 1.14 V there is no room for a tail at that gm/I under the pair and the cascode, and the next step is rppd degeneration of a few tens of millivolts with the headroom taken from the swing, or the cascode's gate lowered at slow, checked at the slow and cold crossing where the stack has least room. The pushing row still fails at slow (0.422 %/%): the swing and the loads follow VDD, so what is left comes from the DAC's output, whose PMOS mirror sits on VDD.
