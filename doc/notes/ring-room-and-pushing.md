# Room in the ring's column, and where its pushing came from

The ring stage's column is the load diode (its V_SG is the swing), the pair, the tail's cascode and the tail. At 1.14 V it is about one V_DSsat short (“Review of the quiet-control change”, Q1). The cascode stays (F2). This note records where the room was sought, what each attempt gave, and the choice. Figures are from the schematic, with the drawing's wire estimates. They are hand runs of three scripts: the ringdac bench's stack print (band 7 code 63, up on, ring at its balanced point); `ringdac` itself; and one ring on an ideal vtail source at a fixed code, at 0.98, 1.00 and 1.02 of VDD. The folders are under /work/dev/runs.

## The column at its balanced point

At balance the diode carries almost nothing, so the outputs sit one threshold below VDD. T, the pair's common source, is VDD less that threshold and less the pair's V_GS. The tail and the cascode share T.

| point | outputs | T | T needed for 50 mV on both (design R7) |
|---|---|---|---|
| typ | 0.824 V | 0.365 V | 0.39 V |
| slow | 0.798 V | 0.349 V | 0.46 V |
| slow_cold | 0.698 V | 0.181 V | 0.35 V |
| slow_bcs_cold | 0.701 V | 0.172 V | 0.39 V |

At the cold points both thresholds rise, and T falls to 0.17 to 0.18 V. Even ideal devices at 0.1 V of V_DSsat would then leave the two of them short. So the 50 mV margin on the stage's column is out of reach at slow_cold and slow_bcs_cold without a lower threshold in the pair or the load. The F4 allowance of 70 mV more for later degeneration is further still.

## Where the pushing came from

| run | design | ring on an ideal vtail: pushing |
|---|---|---|
| typ, 539 MHz | 6u tail units, 40u by 0.5u cascode, vcas from 80 uA through 4u by 4u mirrors | 0.148 %/% |
| slow, 732 MHz | the same | 0.354 %/% |
| typ, 527 MHz | the same, with the stage tail replaced by an ideal copy of the master current | 0.028 %/% |
| slow, 728 MHz | the same, with the ideal tail | 0.055 %/% |

So nearly all of the ring's own pushing is its tail current, not its capacitances or its loads. The stage's tail current moved by 0.37 % for 1 % of VDD at typ, and vcas moved by 0.30 of any supply change. The mirror that fed the vcas diode (80 uA through 4u by 4u PMOS sources) sat in triode and passed the supply on. Its cascode then moved the tail's drain.

## Attempts

| attempt | change | stage margins, typ / slow / slow_cold / slow_bcs_cold (worst of tail and cascode) | ring on an ideal vtail: pushing at typ / slow |
|---|---|---|---|
| R0 | 6u tail units, 40u by 0.5u cascode, vcas as before | -131 / -176 / -124 / -149 mV (cascode) | 0.148 / 0.354 %/% |
| R1 | cascode 120u by 0.26u | -127 / -175 / -123 / -148 mV (cascode) | not run |
| R2 | R1, vcas diode 12u by 4u (vcas 0.54 V) | -77 / -101 / -128 / -129 mV (tail) | not run |
| R3 | R2, tails and master at half density | -58 / -77 / -110 / -108 mV (tail) | not run |
| R4 | R1, tails and master at a quarter density (24u units, 20u master units), vcas diode 8u by 4u | +4 / -70 / -32 / -66 mV | 0.271 / 0.312 %/% |
| R6 | R4, vcas mirror 32u by 4u (W/L 8), vcas diode 12u by 4u | +14 / -95 / -67 / -49 mV | 0.092 / 0.101 %/% |
| R7, kept | R6, vcas from a wide-swing diode (2u by 0.26u) fed by a copy of the vbp diode at 1/8 and a 20 uA floor | +5 / -12 / -59 / -83 mV (cascode) | 0.090 / 0.104 %/% |

R7 keeps the column's room where it costs least. The tails and the master run at a quarter of their former density, so V_DSsat falls from 0.23 to 0.15 V at typ. The cascode is three times wider and half as long. vcas follows the cascode's V_GS at the stages' own current, so the tail keeps its V_DSsat over the bands and corners, and vcas no longer moves with the supply (0.026 of a supply change at typ, 0.036 at slow). The cost is the gm/I of the tails and the master, about 1.4 times higher, which raises the vtail path's noise (jitter figures in the datasheet's run). The other costs are about 2 pF more gate on vtail, which the master's higher gm offsets in tau, and three times the cascode's area.

On the whole ring on its DAC, pushing is 0.167 %/% at typ, 0.200 at slow and 0.139 at fast, with the DAC's share 0.079, 0.133 and 0.072 (ringdac by hand, folders /work/dev/runs/m2/rd_<corner>). The DAC's tau at band 0 code 0 is 20.5 ns at typ (dac bench by hand, /work/dev/runs/m4/dac_typ), against 27.2 ns before, because the wider master has more gm for the same cap_cmim. The ring's own pushing on an ideal vtail fell from 0.148 and 0.354 %/% to 0.090 and 0.104 %/% at typ and slow. The remaining misses are listed: the stage's margin at slow (-12 mV), slow_cold (-59 mV) and slow_bcs_cold (-83 mV), and the F4 allowance. The column needs a lower threshold in its pair or load to close them.
