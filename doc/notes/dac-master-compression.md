# Compression in the tail master

The tail master (5u by 0.5u) has its drain on its gate, so vtail rises with the current and the master's own DIBL carries part of every step. A copy at a fixed drain voltage, such as a ring tail or the bench's read device at 0.6 V, sees only about 90 % of each relative step. With alpha at exactly 0.17 in the devices the copy showed 0.152, and a 21 % fine span showed 18.6 %.

The device ratios are therefore set about 10 % above the loop values: alpha is 4/21 = 0.190, the fine span is 63/268 = 23.5 % at the sum, and the band stages carry about 1 % extra each. The read copy then shows alpha 0.171 to 0.174 at band 0 and 0.177 to 0.180 at band 7 code 63, a span of 20 to 21 % and band steps of 1.13 to 1.14 at all three corners. The ring's tail devices see the same compression only if their drains sit near 0.6 V, so the ring and DAC bench must confirm alpha and the span in frequency. The proportional legs have since been widened by 10 % to 8.8u/42u = 0.210 for the bandwidth at the slow corner, and the read copy at typ now shows alpha 0.191 to 0.194 at band 0 and 0.198 to 0.199 at band 7 code 63.
