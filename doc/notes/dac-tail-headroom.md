# DAC tail headroom: a recorded attempt, not in the design

This attempt is kept as a record and is not in the design. It was made and measured on a tree with 6u ring tail units and the earlier band plan. There it met the 50 mV aim on every device of dac_tail at slow, slow_cold and slow_bcs_cold. On the design as it stands (24u tail units, 1.19 a band, 34 % fine span), the ringdac bench was run with it at all nine points (folders /work/dev/runs/m3/rd_<point>). It raised dac_tail's smallest margin to +62 mV at typ, +38 mV at slow_cold, -19 mV at slow_bcs_cold and -61 mV at slow. But the DAC's gain rose where its mirror had been compressing. Band 0 code 0 at fast_hot went from 393.0 to 404.3 MHz, over the 400 MHz row, while band 7 code 63 at slow_cold fell from 822.3 to 815.9 MHz. The band plan has no room left to cover both, so the sizes below are not in dac_tail. The text that follows was written for that tree.

The cascodes of dac_tail now take their gates from two local bias nodes instead of the band DAC's cascode_low and the fine DAC's cascode_current (pcascode). The NMOS cascodes M3, M5 and M9 sit on ncas, and the PMOS cascodes sit on pcas (M17, master side) and pcas_mirror (M16, diode side). The PMOS mirror M12/M13 and both PMOS cascodes are wider, and the up/dn switches are 8u. The review asks for at least 50 mV between V_DS and V_DSsat on every current-carrying device of the output path at band 7 code 63 with up high, at slow, slow_cold and slow_bcs_cold. It asks for 120 mV on the master M13 and on M14, where a degeneration resistor of about 70 mV may be added later.

Why the old gates failed:

- cascode_low is two stacked weak-inversion diodes. It runs from 0.53 V at slow to 0.77 V at slow_bcs_cold, while the cascodes' own Vgs moves much less. At slow M2, M4 and M8 kept only 28 mV. At -40 C the bottom devices took up to 0.38 V, which left M5 and M9 with 17 to 23 mV of V_DS.
- pcascode is VDD less two PMOS diodes in weak inversion. It sits too low at -40 C for M17, whose drain vtail rises to 0.58 V there. No M17 size gets 50 mV out of it, because margin17 is roughly pcascode + Vsg17 - Vdsat17 - vtail.
- The 1u switches dropped about 105 mV with their source near 0.45 V.
- The PMOS mirror diode's Vsg (0.60 V at slow) left the NMOS legs too little room.
- A cascoded diode cannot give M16 and M12 50 mV each at slow unless M16's V_SD exceeds M13's. At 125 C a Vdsat below 130 mV is out of reach, and the same V_SD on M12 and M13 would ask for that. The two PMOS cascodes therefore have separate gates.

## Bias

| node | made by | why |
|---|---|---|
| pcas | M18 (one sum-diode finger, gate on sum) sinks about 1/21 of the sum through R2 (rppd 0.5u x 52u) and the diode M19 (1u/2u) | follows the DAC current, and R2's drop grows at -40 C, where the cascodes' Vsg grows |
| pcas_mirror | pcas plus the drop on R1 (rppd 0.5u x 77u), 120 to 135 mV at band 7 | M16 gets its Vdsat out of the diode's Vsg, and M12 keeps 50 mV |
| ncas | follower M20 (16u/4u, gate on cascode_gate) into R3 (rppd 0.5u x 220u), 2.3 to 4 uA, mirrored by M21/M22 (32u/8u) into the diode M23 (1u/7.5u) | the current holds over band and code, so M2's V_DS follows code as it did with cascode_low |

An ncas bias that followed the sum current was tried first. It changed the tail's gain along the code and band range (fine span +1.8 points, master current at band 0 code 0 -6.4 % at typ) because the L = 4u NMOS legs change their current by about 0.28 per volt of V_DS. The follower keeps the NMOS V_DS near the old value at typ (289 against 310 mV at band 7 code 63).

Every bias node is driven from sum or cascode_gate, which live independently of dac_tail, so there is no zero-current state. pcascode is still a port but nothing inside uses it. cascode_gate now sees one 16u by 4u gate instead of the three cascodes (424 square microns), so the alpha legs no longer kick the band DAC's stage C cascodes.

## Sizes

| device | before | after |
|---|---|---|
| M3, M5, M9 gate | cascode_gate | ncas (sizes unchanged) |
| M6, M7, M10, M11 | 1u / 0.13u | 8u / 0.13u, 2 fingers |
| M12 | 32u / 1u, 8 fingers | 64u / 1u, 16 fingers |
| M13 | 66u / 1u, 16 fingers | 132u / 1u, 32 fingers (ratio 66/32 kept) |
| M16 | 32u / 0.5u on pcascode | 256u / 0.5u, 64 fingers, on pcas_mirror |
| M17 | 66u / 0.5u on pcascode | 264u / 0.5u, 64 fingers, on pcas |
| new | | M18 2u/4u, M19 1u/2u, R1, R2, M20 16u/4u, R3, M21 and M22 32u/8u, M23 1u/7.5u |

M1, M2, M4, M8, M14 and C1 are unchanged.

## Results

Margins are V_DS less V_DSsat in mV, from the PSP operating point at band 7 code 63 with up high (the ringdac stack point). They were taken with `stack.py` on this tree; the "before" column is the tree before the change.

| device | slow before / after | slow_cold before / after | slow_bcs_cold before / after | typ before / after |
|---|---|---|---|---|
| M2 | +29 / +101 | +213 / +86 | +209 / +98 | +112 / +92 |
| M3 | +96 / +111 | +4 / +205 | -33 / +159 | +165 / +265 |
| M4, M8 | +28 / +104 | +176 / +89 | +148 / +101 | +114 / +96 |
| M5, M9 | -15 / +65 | -102 / +154 | -129 / +112 | +50 / +217 |
| M12 | +92 / +79 | +202 / +58 | +175 / +69 | +149 / +72 |
| M16 | +20 / +66 | +83 / +270 | +107 / +263 | +26 / +145 |
| M13 | +93 / +142 | +198 / +145 | +168 / +152 | +153 / +148 |
| M17 | +38 / +90 | +7 / +164 | -15 / +117 | +125 / +232 |
| M14 | +249 / +251 | +374 / +374 | +382 / +382 | +280 / +281 |
| switch drop (mV) | 105 / 38 | 118 / 43 | 115 / 39 | 109 / 40 |
| bias, smallest | | M18 +116 | M18 +71 | M18 +185 |

The smallest bias margin at slow is M18 at +55. The bias devices are in the ringdac stack table, so stack_margin_dac_tail_mv at slow is now 55.5 mV, set by M18 (it was -14.6 mV, set by M5).

At band 0 code 0 (up high) everything is in saturation, but M12 keeps only 26 to 33 mV and M13 38 to 49 mV. The pcas bias scales with the sum current, and the diode's Vsg shrinks at low current. Before the change M16 was in triode there (-104 mV at slow, -72 mV at typ), and so were M5 and M9 at slow_bcs_cold (-61 mV). A degeneration resistor on M13 that drops 70 mV at band 7 would drop about 20 mV at band 0 code 0 and would leave M13 near 20 to 30 mV.

Dac bench (`benches/dac.py`):

| figure | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| alpha_up / alpha_dn, band 0 | 0.2474 / 0.2519 | 0.2492 / 0.2536 | 0.2439 / 0.2485 | 0.2456 / 0.2501 |
| alpha_up / alpha_dn, band 7 | 0.2536 / 0.2559 | 0.2555 / 0.2571 | 0.2521 / 0.2544 | 0.2542 / 0.2558 |
| tau band 0 / band 7 (ns) | 27.48 / 13.14 | 30.12 / 14.30 | 41.84 / 20.01 | 44.22 / 21.07 |
| im b0c0 / b7c63 (uA) | 22.44 / 71.04 | 22.35 / 71.55 | 19.32 / 60.61 | 19.77 / 62.23 |
| fine span b0 / b7 (%) | 23.16 / 24.35 | 23.51 / 24.67 | 22.69 / 23.99 | 22.80 / 24.31 |
| band ratio min / max | 1.134 / 1.148 | 1.141 / 1.147 | 1.134 / 1.148 | 1.137 / 1.146 |
| DNL min / max (LSB) | -0.010 / 0.011 | -0.009 / 0.009 | -0.013 / 0.011 | -0.009 / 0.011 |
| supply b0 / b7 (%/%) | 0.108 / 0.109 | 0.113 / 0.112 | 0.143 / 0.161 | 0.146 / 0.159 |
| power (mW) | 0.672 | 0.684 | 0.561 | 0.575 |

Alpha moves by less than 1 %. Tau grows by 9.6 % at band 0 and 8.8 % at band 7 at typ, and by 5.7 % and 5.3 % at slow. Most of the growth comes from M16's width: with M16 at 32u, M12 went into triode at band 0 and tau came out at 26.8 ns.

Pushing. The DAC share is the master current's change per 1 % of VDD (ringdac operating points). The tail share is the change of I_master / I_sum, from operating points at -/+2 % by hand at band 0 code 34 and band 7 code 63. The sum share is the sum current's own pushing, which comes from the bias, band and fine DACs.

| corner | ring pushing before / after | DAC share before / after | tail share before / after | sum current |
|---|---|---|---|---|
| typ | 0.221 to 0.286 / 0.224 to 0.290 | 0.109 to 0.115 / 0.113 to 0.115 | 0.004 to 0.007 / 0.008 to 0.009 | 0.106 to 0.107 |
| slow | 0.369 to 0.392 / 0.371 to 0.390 | 0.147 to 0.161 / 0.149 to 0.159 | 0.000 to 0.010 / 0.002 to 0.005 | 0.146 to 0.160 |
| slow_cold | | 0.156 to 0.216 / 0.132 to 0.163 (by hand) | 0.039 to 0.066 / 0.013 to 0.015 | 0.117 to 0.150 |
| slow_bcs_cold | | 0.181 to 0.366 / 0.137 to 0.301 (by hand) | 0.058 to 0.071 / 0.007 to 0.015 | 0.123 to 0.296 |

Ringdac range (`benches/ringdac.py`): at typ f_low and f_high go from 322.3 and 787.9 MHz to 321.3 and 792.1 MHz, and the smallest overlap from 6.00 to 6.39 %. At slow they go from 297.4 and 681.0 MHz to 302.6 and 693.1 MHz, and from 5.41 to 5.69 %. The slow gain rises by about 2.5 % because M2's V_DS at slow is now 351 mV instead of 278 mV. At the fast corner, by hand, every device of the tail keeps at least 67 mV (M12).

The 0.1 %/% aim is not met at any corner, and dac_tail cannot meet it alone. The sum current that enters the tail already moves by 0.106 %/% at typ and by 0.15 to 0.30 %/% at the slow corners. The tail's own share falls at the cold corners, where its cascodes were in triode. It rises by about 0.003 %/% at typ. The new ncas follows VDD by 0.2 to 0.3 mV per 1 % (the follower's drain-induced shift and M22's output conductance), against 0.11 mV for cascode_gate.

## Open

- Noise. The wider M12 and M13 (L kept at 1u) raise gm/I and the mirror's thermal current noise by roughly 1.5 dB. Their flicker current noise stays about the same, since the gate area doubled. This runs against the degenerated-mirrors plan, which asks for a lower gm/I.
- A degeneration resistor on M12 would lower the mirror node by its drop and take that from the NMOS legs. At slow the switched legs have about 15 mV to spare.
- At VDD 2 % low at slow, M5 keeps 44 mV, M9 52 mV and M18 31 mV.
