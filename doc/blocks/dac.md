# DAC

The dac turns band[2:0], code[5:0], up and dn into the tail master current I_m, which the ring's tail devices mirror from vtail. It has three leaf cells and no logic beyond one inverter for each switched bit.

| port | direction | meaning |
|---|---|---|
| iref_dac | in | 20 uA from the bias into the input diode |
| band2..band0 | in | band, 0 to 7 |
| code5..code0 | in | fine code from the counter, 0 to 63 |
| up, dn | in | proportional step, high for the detector's pulse |
| ref_bypass | in | high shorts the band DAC's reference filter, driven by the controller's bypass_static |
| band_bypass | in | high shorts the fine DAC's band reference filter, driven by the controller's bypass_band |
| vtail | out | gate and drain of the tail master (two units of 5u by 0.5u) with its cap_cmim |
| VDD, VSS | supply | 1.2 V |

`dac_band` multiplies the 20 uA by the band factor in three mirror stages in a row. Each stage has a base leg and an extra leg that band0, band1 or band2 steers into the next diode or into a dump at the supply, so every mirror stays on. The extras give 1.191, 1.545 and 2.158 (2 fingers of 1.244u beside 13 of 1u, 22 of 1.2877u beside 52 of 1u, and 62 of 2.3152u beside 62 of 2u). Their product sets the range from band 0 to band 7, and each stage is trimmed against the band overlaps that it sets at fast transistors and 125 C, where the ring compresses most: band 6 to 7 for stage A, 1 to 2 and 5 to 6 for stage B, and 3 to 4 for stage C. The output, 20 uA at band 0, goes into the fine DAC's reference diode.

The factors and the fine DAC's main leg were set with ringdac at the seven corners and crossings and at fast transistors with bcs passives at 1.26 V and 125 C, after the band filter's offset was removed (note on the band filter's offset). With the filter's offset, the plan had 1.196, 1.501 and 2.112 and a main leg of 184 units. In the dac bench at typ by hand, the read copy's band steps at code 0 run from 1.172 to 1.210 and its fine span is 29.9 % at band 0 and 31.0 % at band 7 (`/work/dev/runs/f_dac_typ`). The dac bench was not run by hand at the other corners on this plan.

The band1 switch is a transmission gate: M11 (NMOS, 2u) and M24 (PMOS, 4u, gate on band1_n) in parallel. stage_b sits 0.15 to 0.36 V up, and the 1u NMOS alone dropped 0.32 to 0.46 V at slow_bcs_rc (note on the DAC at the passive crossings) and 0.53 V at slow_cold with the bias core's V_SG/R reference (`/work/dev/helper_dac/runs/base_slow_cold`), which took the extra leg M10 out of saturation. The gate drops at most 11 mV over the nine corners and crossings, and M10 keeps at least 0.63 V of margin (operating points of the dac bench's circuit, run folders `/work/dev/helper_dac/runs/fin_<corner>`). The dump M12 is 2u, as M11's NMOS half; its source is VSS, where an NMOS has the full gate drive (at most 3 mV), so it needs no PMOS half.

At band 7 code 63 with up high, every current source in dac_band keeps at least 50 mV between V_DS and V_DSAT at typ, slow and slow_cold (94, 53 and 77 mV), and every one in dac_fine at typ and slow_cold (114 and 128 mV), but the fine DAC's main leg and dump leg (XM4, XM30) keep only 48 mV at slow, 2 mV short of the aim, and sit at their V_DSAT at fast and 125 C (ringdac's stack print by hand, `/work/dev/runs/z_ringdac_<point>`). Stage B and C's NMOS (M13, M14, M16) are 2u by 4u fingers instead of 0.5u by 8u, a quarter of the density, so their V_DSAT fell from 0.27 to 0.17 V at slow. The stage C cascodes M15 and M17 sit on their own gate, cascode_c, fed with 0.8 uA by M25 from stage A into a 0.5u by 5u diode (M26) over a 0.5u by 2u device in triode with its gate on cascode_c (M27): the mirrors' V_DS then rises with temperature where their V_DSAT is largest, while the two diodes on cascode_low gave 0.34 to 0.35 V cold, which left M17 no room under band_current. cascode_low stays as it was for the tail, whose leg currents follow it. M20 is 3.4u by 1u in two fingers, whose current falls when cold, so cascode_current stays above 0.15 V at -40 C and M20 keeps its margin. M18 and M19 are 10u, and the stage A cascodes M3 and M5 are twice as wide, so the base M2 keeps its margin at slow. The tail is short of the aim: at band 7 code 63 its PMOS mirror into the master (M12) is 23 mV short at typ, 103 mV at slow and 154 mV at fast and 125 C, and its up and dn cascode (M5) 120 mV at slow_cold (same runs).

The input diode's gate reaches the first stage's mirrors through a low-pass of about 3.4 kHz, an rppd of 0.5u by 6000u (3.1 MOhm) and a cap_cmim of 100u by 100u (15 pF), so the noise of the bias core and of the input diode stays out of the loop band. An NMOS switch of 2u shorts the resistor while ref_bypass is high, which the controller holds from reset until three REF edges after ring_rst falls, so the filter charges with the bias and band search counts on a settled reference. The input sits low enough for the NMOS alone. A PMOS half, which the switch had before, leaked about 0.2 nA from its drain junction into the filtered gate at 125 C and raised it by 0.27 mV with the former 1.56 MOhm. The mirrors' gate current now leaves the filtered gate 13 to 76 uV below the diode's over the corners and crossings (DC operating points by hand, `/work/dev/offset/band_f_<point>`). The bias bench releases the bypass 259 cycles after the supply ramp and prints the step on vtail.

`dac_fine` mirrors the band current from a reference diode of 193 units into a main leg of 176 units and six binary legs of 1 to 32 units, all cascoded PMOS of 1u by 10u fingers under 1u by 1u cascodes. Each binary leg is steered by NMOS switches into the sum node or into a dump node. One unit is therefore 1/193 of the band current at every band, so the 63 units add 35.8 % to the main leg and the fine step is a fixed share of the band's frequency. The main leg carries 176/193 of the band current at code 0, which puts band 0 code 0 below 400 MHz at fast transistors and 125 C.

The fingers are 1u wide instead of 0.5u at the same length, half the current density for about the same mismatch in current, because the area doubles as gm/I rises by about the square root of two. At the same current at slow, the reference diode's V_SG is then about 0.13 V lower, which band_current needs for stage C's cascodes at the larger top current, and the fine mirrors' V_DSAT falls from 0.38 to 0.29 V (operating points of the dac bench's circuit on the committed bias core, `/work/dev/helper_dac/runs/v1_slow` and `v2_slow`).

The legs' gates reach the reference diode through a second low-pass, an rppd of 0.5u by 375u (195 kOhm) into a cap_cmim of 141u by 141u (30 pF) on VDD, as the PMOS gates it holds, so the band mirrors' noise stays out of the loop band. With the gates the node settles to 63 % in 9.7 us at typ. Its node moves with the band, so a transmission gate of 8u devices shorts it while band_bypass is high, which the controller's bypass_band holds through band search, band moves and mode changes. The main leg and the units hold 2,390 um2 of gate on the node, which draws 2.3 to 14 nA of gate current through the resistor at band 7 and leaves the node 0.5 to 2.7 mV above the reference diode's gate once the filter has settled (0.15 to 0.74 mV at band 0). The dump leg takes its gate from the diode's side, because its current never reaches sum. The settled ring therefore runs 0.65 to 3.2 LSB (0.23 to 0.80 %) slower than on the shorted filter, most at fast transistors and 125 C, where the gate current is largest (ringdac's `release_shift_lsb` by hand, `/work/dev/runs/z_ringdac_<point>`). The band search and the first lock run on the shorted ring, and ringdac checks that the band the search takes reaches 400 and 800 MHz in both states. The resistor is short because the offset is the gate current times the resistance, and the capacitor is as large as the band step's lag allows: after a band step at slow, 40 % of the master's step is still missing 320 ns later, against 33 % with the former 15 pF (note on the band filter's offset). The immediate step of the release, from the switches' charge, is what the bias bench prints.

The dump node is held near the sum voltage, so that a leg's drain hardly moves when its bit switches. With the off side at VSS, a leg that was switched on had to charge its drain up to the sum voltage from sum itself, and every code step of several bits lengthened the ck period for about 30 ns (see the code-step note). A dump leg of 48 units, mirrored and cascoded like the binary legs, always feeds the dump, and a diode of five fingers of the sum diode's size (2u by 4u) holds it. The dump then carries 111 - code units in five fingers against 200 + code units in the sum diode's 21 (the match below was measured with the 268-unit main leg and a 64-unit dump leg), so the two current densities are equal at code 51, and the leg keeps the diode on at code 63, where no bit is off. Because the dump's current falls as the code rises, the match holds only near code 51. At typ the dump lies within 2 mV of sum from code 48 to 52 and within 20 mV from code 40 to 63, and it rises to 74 mV above sum at code 0 (band 7). The dump leaves sum's currents alone and adds 48 units to the supply current.

Each sum-side switch also has a dummy of half its width on sum, with drain and source tied and its gate on the bit's complement (0.5u for bits 0 to 2, 1u, 2u and 4u for bits 3 to 5). A switch that turns off releases its channel charge, and about half of it goes into sum, while the dummy turns on at the same moment and takes that charge back. Without the dummies a step such as 47 to 48, where 5u of switches turn off and only 2u turn on, still pulled sum down by 2 mV (see the note on the sum node's dummy switches).

The bit 4 and bit 5 switches and their dump partners are 4u and 8u, four units a micron as bit 3's, where 2u dropped 0.2 and 0.5 V at slow_bcs_cold at band 7 code 63 (`/work/dev/helper_dac/runs/v6n_slow_bcs_cold`) and took their legs' cascodes and mirrors out of saturation. The six switches now drop at most 52 mV (bit 2) over the nine corners and crossings (operating points of the dac bench's circuit, run folders `/work/dev/helper_dac/runs/fin_<corner>`). The code-step glitch was not measured again with the wider switches.

`dac_tail` takes the sum into a weak-inversion NMOS diode of 21 fingers of 2u. Seventeen fingers of 1.826u always feed the PMOS mirror into the master, four fingers of 2.75u are added while up is high, and four are removed while dn is high, so the step is 11u/42u = 0.262 of the sum. The legs at rest add up to 42.035u against the diode's 42u, so the tail current at rest is 0.08 % above the sum. The PMOS mirror (32u into 66u) feeds a master of two units of 20u by 0.5u. The ring's tails are six 24u units a stage, so the master and the tails run at a quarter of the former 5u unit's density, for room under the ring's cascode (note on the ring's room and pushing). The master is cascoded from the fine DAC's cascode bias, so vtail does not reach the mirror's drain. The master's cap_cmim is 96u by 96u (about 14 pF). At band 7 code 63 with up on, the PMOS mirror and the proportional legs' cascodes lack the 50 mV that the review asks for, at slow (-107 mV) and at the crossings (ringdac's stack print). A redesign of their cascode gates met it on the earlier tree, but it moved band 0 code 0 at fast_hot above 400 MHz on this one, so it was not kept (note on dac_tail's headroom).

The device ratios sit about 10 % above the loop values because the master's own DIBL compresses every step in a copy at a fixed drain voltage, see the dac-master-compression note.

## Results

The present plan (193 and 176 units, stages of 1.191, 1.545 and 2.158) was run in the dac bench by hand at typ only: DNL of -0.019 and +0.022 LSB, alpha_up and alpha_dn of 0.244 and 0.252 at band 0, and 29.9 and 31.0 % of fine span at bands 0 and 7 in the read copy (`/work/dev/runs/f_dac_typ`). Nothing below includes it.

The tables below were measured before the ring on current-source loads, with the 268-unit main leg, a band ratio of 1.154, alpha of 0.21 and a master of one unit; the DAC bench's own rows in the clean-clone CI run are in the datasheet.

`benches/dac.py` drives the dac from the real bias, sets the bits through sg13g2_buf_1, loads vtail with three ring tail gates (30u by 0.5u) and reads I_m with a copy of the master at 0.6 V. All figures are from that copy except imaster, which is the master itself. DNL uses LSB = (I(63) - I(0))/63 and is the worst of bands 0 and 7. Tau is the time to 63 % after a step of up, at band 0 code 0 and at band 7 code 63.

| figure | typ | slow | fast |
|---|---|---|---|
| dnl_min_lsb | -0.008 | -0.016 | -0.009 |
| dnl_max_lsb | 0.011 | 0.014 | 0.011 |
| fine span, band 0 / band 7 | 20.1 / 21.1 % | 20.2 / 21.0 % | 20.2 / 21.0 % |
| band ratio, min / max | 1.134 / 1.141 | 1.130 / 1.141 | 1.135 / 1.139 |
| alpha_up / alpha_dn, band 0 | 0.171 / 0.173 | 0.173 / 0.174 | 0.171 / 0.174 |
| alpha_up / alpha_dn, band 7 code 63 | 0.178 / 0.179 | 0.178 / 0.180 | 0.177 / 0.178 |
| tau, band 0 / band 7 | 27.5 / 13.5 ns | 31.0 / 16.5 ns | 23.7 / 11.6 ns |
| read copy, b0 c0 / b7 c63 | 22.9 / 68.1 uA | 30.8 / 91.4 uA | 19.8 / 58.6 uA |
| imaster, b0 c0 / b7 c63 | 20.0 / 64.9 uA | 28.2 / 90.1 uA | 16.6 / 54.1 uA |
| vtail, b0 c0 / b7 c63 | 0.367 / 0.467 V | 0.400 / 0.548 V | 0.340 / 0.418 V |
| power, bias and dac at b7 c63 | 0.44 mW | 0.57 mW | 0.38 mW |
| I_m change for 1 % of VDD, b0 / b7 | 0.10 / 0.10 % | 0.12 / 0.22 % | 0.09 / 0.09 % |
| CPU | 123 s | 110 s | 125 s |

Three fixed-seed mismatch samples with the kit's mos_tt_mismatch library were run by hand over the 128 fine points. The worst steps were -0.116 and +0.077 LSB, and the fine span stayed between 19.9 and 21.3 %.

The table and the hand-run samples predate the dump node. With it, the bench was run again at typ only. It gives the same currents, vtail, alpha and tau to four digits, DNL of -0.008 and +0.009 LSB, and 0.45 mW. Over the sign-off row's eight fixed-seed mismatch samples at typ the smallest step is -0.206 LSB and the fine span lies between 19.4 and 21.3 %.

With the 10 % stronger proportional branch and the dummy switches on sum, the bench was run once more at typ only (28 s CPU), and the sign-off row's eight mismatch samples with it. Alpha_up and alpha_dn are 0.191 and 0.194 at band 0 and 0.198 and 0.199 at band 7 code 63, so the alpha rows of the table are those of four plain fingers. The master current is 0.1 % higher (20.0 and 65.0 uA), tau is 27.3 and 13.5 ns, DNL is -0.008 and +0.009 LSB, the fine span and band ratios are unchanged to three digits, and the power is 0.45 mW. Over the mismatch samples the smallest step is -0.206 LSB again and the fine span lies between 19.6 and 21.4 %.

The master current follows the bias current, so it spans 17 to 28 uA at band 0 code 0 over the corners. The supply sensitivity is still above its budget at the slow corner, see the dac-supply-sensitivity note.
