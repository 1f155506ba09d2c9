# Stage gain of the ring

The ringdac bench measures the small-signal gain of one ring stage at its balance point before it runs any transient. A copy of ring_stage hangs on the real ring's vtail, vcas and vbp (xring.vcas and xring.vbp), so it sees the bias of the running ring, and a second copy loads its outputs as the next stage does. A behavioural source holds both inputs at the stage's own output common mode, which is where a running ring crosses. A 1 kHz AC run then gives |v(outp) - v(outn)| / |v(inp) - v(inn)|. This is done at band 7 code 63, the highest tail current, and at band 0 code 0. The bench prints `stage_gain_band7`, `stage_gain_band0` and the smaller of the two as `stage_gain_min`. A three-stage ring needs a gain of 2, and the sizing condition is 2.5 at band 7 code 63 at every corner and crossing.

Because this run comes first, its figures are printed even when the ring later fails to start. It costs 4 to 6 s of CPU and of wall time, about 0.5 % of the bench's CPU.

| corner | band 7 code 63 | band 0 code 0 | balance point at band 7 |
|---|---|---|---|
| typ | 3.98 | 6.68 | 1.024 V |
| slow | 5.46 | 7.53 | 0.844 V |
| slow_cold (ss, 1.14 V, -40 C, wcs) | 1.82 | 2.38 | 1.073 V |
| typ at -40 C | 2.48 | 3.85 | not printed |
| typ at 125 C and 1.14 V | 5.57 | 6.01 | not printed |

At slow_cold the stage fails the bare minimum at band 7 and the condition at both points, and the bench then stops because the ring does not oscillate at band 7 code 63. The review of the loop at its corners found the same figures (1.82 and 2.38) from an operating point of this circuit. Typ at -40 C is just under 2.5, so the cold end needs the swing fix as much as the slow process does. The two typ crossings come from the crossing rows that signoff added to a typ run. That run was stopped after their stage gain, so they have no other figures here.

## With the matched swing mirror

Once the swing mirror was matched to its reference (4u by 4u, as Mref) and half of the bias core's resistor went to rsil, the balance drop follows iref_sw times R and the stage keeps a gain of at least 3.9 at band 7 code 63 everywhere. Figures from the ringdac bench run by hand on the schematic at each point (run folders under `/work/runs/rd1`).

| corner | band 7 code 63 | band 0 code 0 |
|---|---|---|
| typ | 4.31 | 7.19 |
| slow | 3.88 | 6.00 |
| fast | 5.03 | 8.64 |
| slow_cold (ss, 1.14 V, -40 C, wcs) | 5.02 | 8.98 |
| fast_hot (ff, 1.14 V, 125 C, bcs) | 4.03 | 5.43 |
