# Ring's wrong-way answer to a tail step

The ring must answer a step of tail current with the right sign within one output period. ring_step now measures this from the six zero crossings a period of the stage outputs, and the schematic ring misses it at typ, slow and fast, both at the bench's own master currents and at currents that put the ring near 800 MHz (figures in the ring's page, section Tail step). The worse direction takes 1.3 to 3.6 output periods to reach the right sign, and the frequency first moves the wrong way by 42 to 53 % of its final change.

## Cause

With symmetric loads, more tail current at a fixed vbp means more swing, so the ring slows. The net change has the right sign only once the replica has moved vbp, so the frequency follows the replica loop, whose pole is 42 to 247 MHz over the corners and currents. Only the fast corner is above the 140 MHz that a first-order path with a wrong-sign direct term needs, and even there the ring takes 1.3 to 1.9 periods, because its answer is slower than that pole alone gives (1.6 ns upwards at 55 uA, where a first-order path of 165 MHz would take about 1.0 ns). On the upward step the frequency first rises for about half a nanosecond, then dips below its old value until vbp has moved. At the fast corner and 40 uA that dip stays above the old frequency, so that step has no wrong-way time there, but at 55 uA it dips by 20 % of the change.

The downward step is the worse one at every corner, because vbp rises more slowly than it falls. On per-period averages of ck it makes half of its step 2.29 ns after the upward step and 3.19 ns after the downward one at typ (4.08 and 4.45 ns at slow, 1.17 and 1.93 ns at fast, runs `/work/runs/ringstep/ring_step_*`, read by `/work/runs/ringstep/shares.py`). Why the replica's amplifier pulls vbp up more slowly was not looked into.

## Fix

Not fixed here. A faster replica alone would need its closed-loop pole above about 140 MHz at the slow corner, where it is 42 to 48 MHz now, and faster still for the downward step. The redesign of the ring's control instead feeds every change of the master current onto vbp at once as a device ratio, or changes the stage so that its frequency rises with tail current at a fixed vbp. ring_step's right_sign_periods is the figure to judge either by.

Note that the bench steps vtail in 100 ps from a voltage source, while the DAC's master node today moves with a time constant of 13 to 31 ns over the bands and corners, so these figures describe the ring's own answer and not the present loop's kicks.
