# Hold and the MODIFY ring

In the loop settling deck MODIFY toggled at 15 to 19 ns with hold high. Hold cleared only the PFD and the catch flip-flops, which end the ring's start input, while the gate latch (the o21ai and the gate that feeds the ring node back as `pulse`) holds a begun pulse on its own; a latch that powered up set, or was set just before hold rose, therefore ran a full pulse, and the detector bench hid the power-up case with a nodeset. Hold now enters det_modosc, and the latch's feedback gate is a nor2 of the ring node and hold, so hold clears `pulse`, the ring node goes high, the high-phase ramp is reset and the low-phase ramp returns to its idle level within T_g/2. Because the latch stays cleared after hold falls and the start input is low, the ring waits for the next caught error and never starts a partial pulse. The nodeset is gone from both detector benches, and in a run from forced initial conditions (latch set, hold high from t = 0) MODIFY was low within 2 ns and stayed low.
