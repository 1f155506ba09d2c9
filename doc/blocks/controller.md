# Controller start-up and lock

The controller in `rtl/rakkel_ctrl.sv` runs on REF with an asynchronous active-low reset. This part covers start-up and lock declaration only; band search, loss of lock, band moves and the register block of five operating points are not built yet, and the state encoding leaves room for them.

## Sequence

Edges are REF rising edges counted from the first one after `rst_n` rises. Every output is a flop on REF, so it changes just after the edge named.

| state | from edge | ring_rst | hold | load | div_rst | psel | band, preset, msel |
|---|---|---|---|---|---|---|---|
| reset | `rst_n` low | 1 | 1 | 1 | 1 | 01 | 0 |
| SETTLE | 3 | 1 | 1 | 1 | 1 | p_acq | follow `op_*` |
| START | 128 | 0 | 1 | 1 | 1 | p_acq | follow `op_*` |
| ACQUIRE | 132 | 0 | 0 | 0 | 0 | p_acq | frozen |
| LOCKED | lock | 0 | 0 | 0 | 0 | p_lock | frozen |

A two-flop synchroniser releases the internal reset after edge 2, so these two edges count towards the 128. With a steady code, lock is declared on edge 164, 32 cycles after hold falls.

The divider is released and the loop closed on the same edge. The first FB edge comes N output cycles after the release, next to edge 133, and edge 133 is also the first REF edge that the detector sees, so the first comparison pairs the right edges and has the sign and size of the real start error. If hold fell one edge after the release, the detector would miss REF edge 133, take the first FB edge as leading and pull the ring the wrong way for most of a REF cycle.

## Code sampling and lock

The code and both saturation flags are sampled together on the falling edge of REF. A sample is used only when it equals the one before it; `code_seen` holds the last agreed code. In ACQUIRE a 32-cycle window starts at the agreed code. Each agreed cycle within two counts of the start and without saturation advances the window, an agreed cycle outside that range or saturated restarts it, and a cycle whose samples disagree does neither. When the window completes, `locked` rises and `psel` switches to `p_lock` on the same edge.

A saturation flag that lasts a single REF cycle never gives two agreeing samples and is ignored. A code that changes on every cycle never locks.

## FB

FB clocks an 8-bit Gray counter, which REF reads through two flops. Nothing uses the count yet except the status bit `fb_active`, which is high while the count has moved within the last four REF cycles. The band search will take its FB count from the same synchronised value.
