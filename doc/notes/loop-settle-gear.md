# Settling run stopped after the loop closed

In the first signoff run the settling run stopped with "timestep too small" (a step of 2.5e-22 s) at 2.80 us at slow, 80 ns after hold fell and the first errors reached the detector, and at 4.02 us at typ, after lock had been declared. Both are the fragile threshold crossing of the MODIFY ring's ramps noted for the detector: with trap, a ramp of about 0.12 V/ns reaching its inverter's threshold can stall the step. The same slow deck rerun with gear, or with trap at trtol 1, ran past 2.8 us. The settling run now uses gear; the transistor run keeps trap, whose lack of numerical damping matters for the period jitter. A regenerative threshold on the ramps, which would remove the cause, is not built yet.
