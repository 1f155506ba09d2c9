# The reset's bound into the FB counter

The first SDC bounded every path into the FB counter by one FB period (6 ns), the reset's as well as the Gray count's. `rst_n` carries the port budget of 6 ns from REF, so the reset's recovery paths into the FB flops started with their whole bound used, and the flow's repair after the clock tree stopped at −1.35 ns on fb_gray[6]'s reset pin with 15 endpoints failing. The same SDC matched `code_seen` with `code*` and tried to put input delays on those outputs.

The reset is released while the divider is held, and FB starts only 256 REF cycles later, so the release does not need to reach the FB counter within an FB period. It is now bounded by one REF period, with no hold check, and the code inputs are named as `code[*]`. The repair then found no setup violation, and the routed controller has +2.63 and +3.74 ns of setup slack at slow and fast.
