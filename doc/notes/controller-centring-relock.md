# Centring on a relock from a stored point

The controller centred every lock taken with auto band set, and a relock from a stored point was no exception. A calibration accepts a code of 9 or 54, but those codes lie at the edge of the centring range, and the limit cycle spans two or three codes. In the logic bench's target sweep a relock from such a point, started with FB 5 ns early or late, ended its lock window one code outside the range and moved the band. At 414.3 MHz on the band table (N = 8, ring scale 0.966) the point stored band 2 code 9. The relock with FB 5 ns early took the code down to 6, came back into a limit cycle over codes 8 to 10 and ended the window at 8, so the band moved down to band 1 code 53. Lock there came 1.76 us after the write against 0.92 us for the relock with FB late. Five of the 200 targets on the nominal plant and four on the spread plant failed this way, all with a stored code of 9 or 54, and the longest relock took 2.46 us.

Only a calibration centres now (`calibrating` is part of `centre_up` and `centre_down`), which is where the architecture puts the rule. A relock from a stored point, or after a failed lock or a loss of lock outside a calibration, keeps the band it locks in. Both sweeps then passed, and every other case of the logic bench kept its result. The relock still exceeds 1.5 us in 65 of the 400 relocks on the nominal plant and 93 of the 400 on the spread plant (at most 1.64 us), because the 5 ns start error swings the code by three or four codes and the lock window restarts until the swing has settled. This is within the 3 us limit but not within the 1.5 us stretch.
