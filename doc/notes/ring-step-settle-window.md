# vbp's settling read up to the step back

After the master of two units, ring_step printed a settling time of vbp of 19.7 ns at typ and 19.9 ns at fast for a 20 ns tail step, against 1.4 to 2.6 ns before, while the frequency still took the right sign at once and rose to 90 % in 0.93 ns.

## Cause

vbp is averaged over each ck period to remove the ring's ripple, and the settling window ran up to the end of the step. The last period that starts before the step back has its middle inside the window but takes in part of the step back, so its average left the 2 % band and set the settling time to nearly the window's length. Whether that happened depended only on where the ring's edges fell against the end of the step. The averaged vbp itself was within 1.5 % of its new level 4 ns after the step at typ.

## Fix

The window now stops two ck periods short of the step back. The test `test_replica_settle_stops_short_of_the_step_back` places a period across the step back and checks both the old reading and the new one. By hand on the schematic (`/work/runs/s24/step_*`), the settling is 1.77 ns at typ, 2.31 ns at slow and 1.91 ns at fast, with every other figure of the bench unchanged.
