# Ring benches started from the balanced point

Every ring frequency of the ringdac bench, the model fit, the loop's block fits and the noise runs came from ck edges 40 and later after reset release, because the frequency moved by about 1 % over the first 40 cycles (note "Ringdac frequencies after start-up"). Those 40 edges were about three quarters of each ring run, and ring runs are the larger part of CI's CPU time (note "CI's CPU time against its 200-minute target").

## Cause

A deck of the ringdac circuit at band 7 code 63, typ, saved vcas, vbp and vtail with ck (hand runs in `/work/runs/prof`). In reset, stage 1's outn is pulled low and the stages' tail nodes sit at 0.49 V; running, they swing between 0.55 and 0.66 V. At the release that jump reaches vcas through the gate capacitance of the three stages' wide cascodes and kicks it up: vcas read 0.839 V on the first ck edge against 0.801 V from the operating point, and came back with a time constant of about 9 ns. The ring's frequency follows vcas: +0.76 % at edge 8, +0.14 % at edge 20, +0.013 % at edge 40.

A trial with 200 kOhm between vcas's diode and its capacitor (a stand-in for the filtered references of the noise plan) showed the same kick of 56 mV at the release, now decaying with the filter's time constant (the ring still 1.2 % fast at edge 40). A filtered vcas therefore needs its bypass closed through the ring's release and its first tens of nanoseconds, or a ring start that does not move the tail nodes. This bears on the noise redesign of the ring's control.

## Fix

The benches no longer hold the ring in reset. The operating point is found with reset low, where the ring sits at its balanced point with the tail nodes near their running level, and a reset pulse of 150 ps through the kit buffer at 1 ns starts it (`ringdac.KICK_AT`, `KICK_WIDTH`). The frequency is timed from edge 20 (`ringdac.FIRST_EDGE`). The step runs of the model fit keep 24 steady cycles before the UP step (`STEADY_CYCLES = FIRST_EDGE + 24`), and the loop's snapshot is taken on edge FIRST_EDGE + 8. The ring_step bench keeps its own reset release, and the product's reset is unchanged.

## Check

Probes (`/work/runs/probe/probe.py` and `probe2.py`, hand runs) ran the ring for 60 to 130 edges and compared the 12-edge frequency from edge k with the end of the run. At about 80 steps a cycle (the benches take 50 to 75), against the mean of the last 25 periods, in %:

| condition, point | new start, k = 12 | new start, k = 20 | reset start, k = 40 |
|---|---|---|---|
| typ, b0 c0 | -0.006 | -0.004 | |
| typ, b3 c32 | -0.060 | -0.053 | -0.029 |
| typ, b7 c63 | -0.007 | -0.006 | +0.013 |
| slow, b0 c0 | -0.001 | -0.004 | |
| slow, b3 c32 | -0.011 | -0.006 | |
| slow, b7 c63 | -0.002 | -0.006 | |
| fast, b0 c0 | -0.004 | +0.002 | |
| fast, b3 c32 | -0.007 | -0.001 | |
| fast, b7 c63 | -0.003 | -0.004 | |
| slow -40 C, b0 c0 | +0.014 | -0.013 | |
| slow -40 C, b3 c32 | -0.070 | -0.064 | +0.004 |
| slow -40 C, b7 c63 | +0.046 | +0.069 | +0.079 |
| fast 125 C 1.14 V, b0 c0 | +0.014 | +0.013 | |
| fast 125 C 1.14 V, b3 c32 | +0.001 | -0.002 | |
| fast 125 C 1.14 V, b7 c63 | +0.015 | +0.003 | |

The reset start was run only at typ and at slow -40 C, at band 3 code 32 and band 7 code 63; the blank cells were not run with it. The rest, up to 0.07 %, is a slower drift over a hundred cycles that both starts show: between k = 12 and k = 20 of the new start, and between k = 40 and k = 50 of the reset start, the figures move by up to 0.035 %. Its source was not looked for.

At 200 steps a cycle, the transistor run's step and the loop fit's step check, the new start settles later, against the mean from edge 40 on:

| condition, point | k = 12 | k = 20 | k = 24 |
|---|---|---|---|
| typ, b7 c22 | +0.039 | -0.001 | -0.002 |
| slow, b7 c41 | -0.004 | -0.005 | -0.004 |
| fast, b6 c56 | +0.097 | +0.007 | +0.001 |
| fast 125 C 1.14 V, b7 c63 | +0.016 | +0.004 | +0.002 |
| slow -40 C, b7 c63 | +0.145 | +0.068 | +0.053 |

Edge 20 is therefore the first edge: within 0.01 % at 200 steps at typ, slow and fast, where the fine-step runs are made, and within the reset start's spread at the usual step everywhere. The fine-step runs are not made at the crossings.

## A start that was not kept

A smaller kick, a 0.4 V triangle of 100 ps on ring_rst from an ideal source, settled within 0.02 % by edge 12 at both time steps. But at 200 steps a cycle the ring then ran faster than after the reset pulse, to the end of the run: 804.51 against 803.37 MHz at fast, band 6 code 56; 800.65 against 800.09 MHz at typ, band 7 code 22; 665.70 against 664.98 MHz at slow -40 C, band 7 code 63. At 60 steps a cycle the two kicks gave the same ring (802.613 and 802.608 MHz at fast, band 6 code 56). With the reset pulse the ratio of 200 to 60 steps a cycle at that point is 1.00095, as the loop's step check found after the old reset release (1.00092 in the `.ci/run` of commit 9412c61), so the benches keep the reset pulse. Why the smaller kick settles elsewhere at the fine step was not found; a node slower than the 120 ns of these runs would do it.

## Figures

The bench figures with edge 12 at typ (hand runs `/work/runs/k12_rd_typ` and `/work/runs/k12_model_typ`, schematic and model) against the `.ci/run` of commit 9412c61:

| figure | edges 40 to 48 after reset | edges 12 to 20 from the balanced point |
|---|---|---|
| f_low_mhz | 306.333 | 306.285 |
| f_high_mhz | 908.803 | 908.586 |
| overlap_min_pct | 5.315 | 5.306 |
| pushing_pct_per_pct | 0.2673 | 0.2641 |
| gain_mhz_per_code | 2.6604 | 2.6594 |
| bw_min_mhz / bw_max_mhz | 2.1956 / 2.6567 | 2.2018 / 2.6566 |
| pm_min_deg | 69.91 | 69.92 |
| relock_max_us | 0.34 | 0.32 |
| jitter_rms_ps | 109.66 | 109.48 |

The loop bench with edge 12 (hand runs `/work/runs/k12_loop_*`) locked at every corner, but its step correction came out 0.160, 0.089 and 0.231 % at typ, slow and fast against 0.087, 0.084 and 0.092 % before, and the transistor run's ring 0.07 to 0.10 % slower than the fit at typ and fast: the fine-step settling above, which led to edge 20. The figures with edge 20, and the CPU time that the change saves, are given with the `.ci/run` that follows it, in the note on CI's CPU time and in the datasheet.
