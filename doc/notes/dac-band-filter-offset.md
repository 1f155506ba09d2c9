# Offset of the fine DAC's band filter

The fine DAC's band reference reaches its mirrors through a low-pass, and the controller shorts it through band search, band moves and mode changes and releases it eight edges after the loop closes. With an rppd of 0.5u by 3000u (1.56 MOhm) the filtered node settled 3 to 23 mV above the reference diode's gate, and the ring with it 0.2 to 6.4 % slower than on the shorted filter. The search chose bands on the fast ring and the loop then drifted on the slow one. At fast transistors and 125 C, 400 MHz lay below band 0 on the shorted filter and 800 MHz above band 5 once settled.

## Cause

The node holds about 2,950 um2 of sg13_lv_pmos gate at L = 10u (the main leg, the 63 units and the dump leg). Their gate current, 6.5 nA at typ and 16 nA at fast, 1.26 V and 125 C at band 7, flows in from the channels and out through the resistor. A single 1u by 10u device at V_SG = 0.6 V draws 2.3 pA at typ and 12 pA at ff and 125 C, and about 2.5 times less for each 0.1 V less V_SG, so band 7 carries three times the offset of band 0 (DC runs of the kit's models by hand, `/work/dev/leak`).

No bench had shown it. ringdac, dac and the loop bench start from a DC operating point with the bypass open, so the node was settled and no bench counted on the shorted ring. The bias bench reads vtail a few hundred nanoseconds after the release, and the filter then took 57 us (63 %) to settle.

## Fix

The offset is the gate current times the resistance, whatever the capacitor, while the resistor's own noise current reaches the node as i_n/(ωC) and the band step's lag grows with C over the reference diode's gm. So the resistor is eight times shorter, the capacitor twice as large, and the dump leg takes its gate ahead of the filter, because its current never reaches sum. The band DAC's own reference filter, whose few NMOS gates draw little, got a four times longer resistor so that its noise current, which the faster fine filter now passes, stays down.

| variant (fine filter R, C; band DAC filter R) | offset at band 7, typ / ff 1.26 V 125 C (mV) | DAC and bias jitter at band 7 code 35, typ (ps) | band step 6 to 7 still missing 320 ns after it, slow |
|---|---|---|---|
| 1.56 MOhm, 15 pF; 1.56 MOhm (landed) | 10.0 / 22.7 | 19.0 | 33 % |
| 78 kOhm, 60 pF; 1.56 MOhm | 0.45 / 1.1 | 21.0 | |
| 195 kOhm, 60 pF; 1.56 MOhm | 1.07 / 2.63 | 19.7 | 54 % |
| 390 kOhm, 60 pF; 1.56 MOhm | 2.12 / 5.17 | 19.1 | |
| 195 kOhm, 60 pF; 6.2 MOhm | 1.07 / 2.66 | 19.2 | 54 % |
| 195 kOhm, 15 pF; 6.2 MOhm | 1.07 / 2.66 | 20.1 | 30 % |
| 195 kOhm, 30 pF; 6.2 MOhm (kept) | 1.07 / 2.68 | 19.7 | 40 % |

The offsets are DC operating points of the ringdac circuit, the jitter is the per-device `.noise` of the noise estimate rerun with the gains of one full run at band 7 code 35, and the lag is the master current after a band step with the ring in reset and the filter shorted (all on the schematic by hand, run folders under `/work/dev/offset`, `/work/dev/runs/qn_*` and `/work/dev/tau`). The kept filter settles to 63 % in 9.7 us at typ.

## Band plan

With the offset gone the settled ring runs at the shorted ring's frequency, up to 4 % faster at band 0 at fast and hot, where the range's low end had only 1.75 % of margin. The range therefore had to widen. The main leg went from 184 to 176 units against a reference diode of 193 (35.8 % fine span), and the band stages went to 1.191, 1.545 and 2.158, trimmed against the overlaps at fast and hot (band 6 to 7 for stage A, 3 to 4 for stage C). Three cuts were run by ringdac at the binding points (`/work/dev/runs/p1_*`, `p2_*`, `p3_*`); the third is kept.

| cut | band 0 code 0 at ff, 1.26 V, 125 C (MHz) | band 7 code 63 at slow_cold (MHz) | smallest overlap at fast_hot |
|---|---|---|---|
| landed, on the shorted filter | 416 (estimate) | 844 (estimate) | 5.25 % (estimate) |
| 1: 194 against 176 units, 1.197 a band | 392.7 | 821.2 | 5.17 % at 1.26 V |
| 2: 193 units, stage A 1 % and stage C 1.5 % lower, stage B 1.25 % higher | 395.4 | 808.7 | 5.73 % |
| 3: as 2, stage B 0.4 % and stage C 1.2 % higher (kept) | 395.4 | 820.8 | 5.64 % |

The largest release after the fix is -3.2 LSB (-0.80 % of frequency) at fast transistors with wcs passives at 125 C, and -0.65 to -0.72 LSB at the cold points (`/work/dev/runs/z_ringdac_<point>`). The release no longer meets the plan's quarter of an LSB. It is tracked by the loop, and the band search row holds at every corner and crossing.
