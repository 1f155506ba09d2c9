# Detector timing for the loop

The detector takes REF and FB on two sg13g2_dfrbp_1 flip-flops whose reset passes through an and2, a dlygate4sd1 and a nor2, so UP and DN are both full pulses of at least 0.4 to 0.8 ns at every error. Two catch flip-flops sample, a few gate delays after each input's own edge, whether the other input is still absent. The one that catches sets the DIR latch and starts the MODIFY ring, so DIR and MODIFY come from one decision. The catch flip-flops are cleared with the PFD, which ends the ring's enable; a pulse already begun runs to its end unless hold rises, which cuts it short.

Times below are from the bench's detector runs with the bias block, measured from the edge of the pulse source ahead of the kit buffer (that buffer adds about 0.1 ns) for a REF-leading error.

| quantity | typ | slow | fast |
|---|---|---|---|
| dead zone, REF leading / FB leading | 30 / 29 ps | 40 / 41 ps | 22 / 22 ps |
| REF edge to UP rising | 0.37 ns | 0.52 ns | 0.28 ns |
| late edge to UP and DN falling | 0.94 ns | 1.32 ns | 0.69 ns |
| shortest UP or DN pulse (late side) | 0.56 ns | 0.80 ns | 0.41 ns |
| REF edge to first MODIFY rising | 0.79 ns | 1.10 ns | 0.58 ns |
| REF edge to DIR change | 0.81 ns | 1.14 ns | 0.60 ns |
| MODIFY high time | 5.2 ns | 4.6 ns | 5.2 ns |
| MODIFY period T_g | 10.23 ns | 9.11 ns | 10.04 ns |

DIR changes a few tens of picoseconds after MODIFY rises and then holds until the next error that catches, so the counter's falling-edge count sees a DIR that settled about T_g/2 earlier. The enable falls about 0.9 ns after the late edge at typ, and a pulse begun before that finishes T_g/2 later. A second pulse therefore starts when the error exceeds about T_g − 0.2 ns, so the count law is closer to 1 + floor((|e| + 0.2 ns)/T_g) than to 1 + floor((|e| − t_dz)/T_g); the model should use the measured offset.

An error that starts while the ring is still returning to idle, within about T_g after the previous pulse began, is not caught as a new pulse train. At 50 MHz that needs an error of more than about 9 ns in the cycle before. Hold must fall at least 2 ns before the next REF edge, because a flip-flop clocked 0.26 ns after its reset was released switched 30 ps late at the slow corner and the first error after hold then read a 65 ps dead zone.
