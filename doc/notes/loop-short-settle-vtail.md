# Loop closed before vtail reached the preset

The loop bench's controller was first built with a settle count of 8, so that the settling run would not spend half its time points waiting. In the typ settling run the first FB edge then came 6.1 ns after its REF edge instead of the planned 3 ns, and the first FB period was 20.6 ns, longer than the preset code gives. vtail read 0.414 V at 200 ns and 0.437 V at 270 ns, when the loop closed, against 0.451 V for the preset code.

The controller's band and preset registers leave reset at 0 and take the operating point only on the first edges of its sequence, about 100 ns into the run. vtail then has to move from the band-0, code-0 level (0.367 V) to the preset through the tail master's capacitor, which takes about 250 ns at typ. An .ic on vtail did not help, because the DAC then pulled vtail down to the code-0 level until the registers were loaded.

The loop bench's controller is now built with a settle count of 32, so the loop closes on edge 36 (750 ns) with vtail at the preset. The product keeps 128.

With vtail settled the first error was still 4.5 ns at typ instead of 3 ns, because the controller's d_cosim model had no delay set and XSPICE's default is 1 ns, so hold and div_rst fell 1.2 ns after their REF edge instead of the 0.2 ns that ctrl_smoke measures with delay=100p. The loop decks now set delay=100p on the controller as well, and the first error is +3.14 ns at typ.

At slow this was still not enough. The optran operating point and the band step at 90 ns leave the DAC's cascode gate bias tens of millivolts low, and it recovers with a time constant of about 200 ns, so at 750 ns vtail was 0.7 mV (1.5 codes) short of the preset. The settling deck now drives band and preset from time 0 and sets the bias and DAC nodes from an operating point of the fit circuit (note on model agreement at slow).

## Back to 8

Since the settling deck drives band and preset from time 0 and starts the bias and DAC from the fit circuit's operating point, vtail is at the preset from the first time point, and the reason for 32 cycles is gone. The loop bench's controller is built with a settle count of 8 again, so the loop closes on REF edge 12 (270 ns) instead of 36 (750 ns). In hand runs at typ, slow and fast (`/work/runs/s8_typ`, `s8_slow`, `s8_fast`, schematic) every corner locked, period jitter, power and fit error were the same to their last digit as in the `.ci/run` of commit 9412c61, and model_error_pct came out 12.07, 10.43 and 4.76 % (12.01, 9.94 and 3.32 % there). The settling run's first error was 3.09, 3.47 and 3.04 ns against a plan of 3 ns (3.04, 3.00 and 3.02 ns there); the model starts from the measured error, so the comparison does not depend on it, and why slow came 0.47 ns late was not looked into. The first pass of the run has 60 % fewer time points and the run itself 8 % fewer.

