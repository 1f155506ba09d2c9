# MODIFY period at the crossings

The detector meets its dead-zone row at all four crossings, but the MODIFY period T_g follows the bias current, and at slow transistors and -40 C it comes within half a nanosecond of the reference period. Each half of T_g is a ramp of iref_mod on a cap_cmim up to a Schmitt threshold, so T_g goes with C over iref_mod. iref_mod comes from the constant-gm core, which gives 6 uA cold with slow transistors and wcs resistors and 19 uA hot with bcs resistors. At the three signoff corners the resistor and capacitor corners happen to offset the temperature, which is why T_g only spans 9.2 to 10.1 ns there.

| corner | iref_mod | T_g | high phase | MODIFY pulses in 45 ns |
|---|---|---|---|---|
| typ | 10.0 uA | 10.10 ns | 5.0 ns | 5 |
| slow | 13.8 uA | 9.18 ns | 4.65 ns | 5 |
| fast | 8.5 uA | 9.98 ns | 4.9 ns | 5 |
| ss, 1.14 V, -40 C, wcs | 6.0 uA | 19.59 ns | 9.6 ns | 3 |
| ff, 1.14 V, 125 C, bcs | 19.0 uA | 5.08 ns | 2.6 ns | 9 |
| ss, 1.14 V, 125 C, bcs | 19.2 uA | 6.46 ns | 3.3 ns | 8 |
| ff, 1.26 V, -40 C, wcs | 6.2 uA | 15.11 ns | 7.5 ns | 3 |

The integral path's gain therefore changes by a factor of 3.9 over the specification's ranges, although no row checks it at the crossings. At ss and -40 C a single pulse that starts about 1 ns after one REF edge leaves the ring idle again only 0.13 ns after the next REF edge, and a new error starts the ring about 0.75 ns after its leading edge. The detector and counter bench still moved the code on all eight cycles of alternating errors there, but these edges suggest that a T_g about 5 % longer (the mismatch samples at typ spread T_g by -3 to +7 %) would start to lose every comparison that follows a pulse in the cycle before.

The detector bench used to stop at these two cold crossings. Its bisection run ended 8 ns after the last REF edge, before the high phase of 9.6 or 7.5 ns ended, so an FB-leading error never showed a MODIFY fall and the bench reported no pulse below 128 ps. The bench now sizes its runs from a bound of 25 ns on T_g, which leaves room for the mismatch spread (up to +7 % at typ) on top of the 19.6 ns at ss and -40 C. Each bisection run lasts 25 ns past its last REF edge. The gain run leaves the bound plus 2 ns for the ring's start between one error and the next, and again before hold is asserted. A gain run that measures a T_g above the bound fails the bench, so the windows never silently cut a pulse.

| point | dead zone, REF / FB leading | T_g | pulses in 45 ns | DIR, hold | CPU |
|---|---|---|---|---|---|
| typ | 31 / 30 ps | 10.10 ns | 5 | right | 99 s |
| slow | 40 / 41 ps | 9.18 ns | 5 | right | 93 s |
| fast | 22 / 22 ps | 9.98 ns | 5 | right | 109 s |
| ss, 1.14 V, -40 C, wcs | 46 / 46 ps | 19.59 ns | 3 | right | 94 s |
| ff, 1.14 V, 125 C, bcs | 29 / 28 ps | 5.08 ns | 9 | right | 88 s |

These come from `signoff sim` of the detector bench at each point, with no mismatch samples. At slow and fast the figures are those of the bench before the change in the first table. The CPU times are about two and a half times the datasheet's, because the machine ran other simulations at a load average of 6 to 13 on 8 cores. The old and the new bench, run side by side on the same typ header, gave the same figures to the last printed digit in 75 and 72 CPU seconds, so the longer windows cost no noticeable time.

## Proposed change

The change proposed is to time each ramp against a threshold made by the ramp's own current in an rppd resistor, so that each phase lasts a fixed multiple of R times C and no longer depends on iref_mod. Over the kit's corners R times C moves from 0.81 to 1.21, and the rppd's temperature coefficient adds about 3 % over the range, so T_g would stay within about 8 to 12 ns. That needs a comparator on each ramp in place of the Schmitt triggers. Charging the two caps through rppd resistors instead, with the Schmitt triggers kept, is not enough. In a trial on a scratch copy of the netlist (1u by 158u and 1u by 196u in place of the two current sources, run through the widened bench) T_g was 10.5 ns at typ but 14.0 ns at slow and 7.7 ns at fast, and 16.8, 7.8, 10.6 and 10.4 ns at the four crossings in the order of the table. It then follows the transistors, because the Schmitt thresholds and the ramp switches enter the time directly, so the threshold has to come from the same resistor and current as the ramp. It was not built this round because the detector meets every row at the crossings, and the loop and its model are fitted to the present T_g at the three signoff corners, which such a change would move. The dead zone is set in det_dirlatch and would not change.
