# DAC at the passive crossings

The dac bench meets its monotonicity row at both passive crossings, but at ss, 125 C and 1.14 V with the bcs resistor and capacitor models its band steps leave the plan. The bias then delivers 38 uA instead of 20 uA, and the master carries 115 uA at band 7 code 63. The steps from each band's code 0 to the next are these, against about 1.135 in the plan:

| crossing | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 4 | 4 to 5 | 5 to 6 | 6 to 7 |
|---|---|---|---|---|---|---|---|
| ss, 1.14 V, 125 C, bcs | 1.138 | 1.127 | 1.091 | 1.197 | 1.136 | 1.121 | 1.078 |
| ff, 1.26 V, -40 C, wcs | 1.135 | 1.133 | 1.136 | 1.134 | 1.137 | 1.136 | 1.138 |

An operating point of the dac bench's circuit at each band shows two devices in dac_band that lose saturation. The band1 switch M11 is a 1u/0.13u NMOS whose source sits on the stage_b diode, 0.54 to 0.56 V up at ss and 125 C, so with 1.14 V on its gate it drops 0.32 V (band 2) and 0.46 V (band 3). The extra PMOS leg M10 above it is then left with 0.28 and 0.12 V against a saturation voltage of 0.23 V, and passes 6.0 uA at band 3 instead of about 7.7 uA. That compresses bands 3 and 7 most, which is why the 3-to-4 step is large and the 2-to-3 and 6-to-7 steps small. From band 4 on, the band2 cascodes M15 and M17 also have only 22 to 81 mV across them against about 0.16 V, because band_current, which the fine DAC's input diode sets, sits low at that current. At ff and 125 C the switch conducts well, and only the M15 and M17 cascodes run short at bands 5 to 7 (0.11 to 0.15 V against 0.15 V), which fits the compression at the top bands in the note "DAC at the crossings".

The same crossing raises the supply sensitivity at band 7 to 0.70 % of I_m for 1 % of VDD (0.10 % at typ), and its 0.76 % overlap between bands 3 and 4 in the ringdac bench comes from the 1.197 step.

The dac is not changed this round. The change proposed is to make the band1 switch a transmission gate or a PMOS switch on the supply side of M10, and to run the band stages at half their current as the dac-crossings note proposes, which gives M15 and M17 back their headroom.
