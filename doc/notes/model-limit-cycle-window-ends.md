# Limit cycle at the ends of the centring window

The fine DAC adds F/63 of the band current a code, so the fine LSB as a share of frequency is ε(c) = (F/63)/(1 + F·c/63), and it is largest at low codes. The controller keeps a lock anywhere from code 9 to 54 without a band move, so a chip whose lock lands at code 9 sees the largest ε in the window and the largest step of its limit cycle. The model bench used to place the target only at each operating point's lock code on the fitted band table, which at typ lies between codes 11 and 51, so it never looked at the low end.

The sweep now runs three lower codes at each of the five operating points: the lock code, code 9 and code 54. A lock code of 9 or 54 is run once. At each code the ring scale places the target at the code plus ten fractions, with the same three start states as before, so a point takes 90 runs instead of 30. ε is a ratio, so scaling the ring keeps the band table's own ε at that code, and α and τ stay those of the operating point's frequency.

| figure | worst over |
|---|---|
| `limit_cycle_jitter_pp_ps`, `limit_cycle_code_span` | N = 16, every swept code |
| `limit_cycle_jitter_pp_all_ps`, `limit_cycle_code_span_all` | all five points, every swept code |
| `limit_cycle_jitter_pp_lock_ps` | all five points at their lock codes, which is what the sweep covered before |
| `limit_cycle_jitter_pp_code9_ps`, `limit_cycle_code_span_code9` | all five points at code 9 |
| `limit_cycle_jitter_pp_code54_ps`, `limit_cycle_code_span_code54` | all five points at code 54 |

The bench also prints the worst of each code at each point, and the worst record of each group with its point, code, fraction and start state.

## Results

`signoff sim signoff/rakkel.toml model --corner typ` was run once. The worst period jitter (ps, peak-to-peak) at each code was

| N | band | lock code | at the lock code | at code 9 | at code 54 |
|---|---|---|---|---|---|
| 8 | 1 | 46 | 9.75 | 10.91 | 9.64 |
| 10 | 3 | 34 | 8.83 | 9.37 | 8.32 |
| 12 | 4 | 50 | 7.50 | 8.39 | 7.44 |
| 14 | 6 | 11 | 7.58 | 7.57 | 6.47 |
| 16 | 6 | 51 | 5.72 | 6.66 | 5.68 |

and every run stayed within two codes (span 1). The lock-code column repeats the earlier figures (9.75 ps over all points, 5.72 ps at 800 MHz) exactly. With the window ends included, the figure at 800 MHz rises to 6.66 ps and the worst over all points to 10.91 ps, at N = 8 in band 1 at code 9. That is above the 10 ps that the loop equations of the architecture set before the circuit sizes are frozen. The other bench figures did not move: bw_min_mhz 2.33, bw_max_mhz 2.77, pm_min_deg 68.7 and relock_max_us 0.34.

Slow and fast were not run with the bench. The same sweep on the fixture parameters in tests/cases (fitted before the proportional branch was widened), with the stored presets applied as the bench applies them, gave

| corner | at the lock codes | at code 9 | at code 54 | worst point |
|---|---|---|---|---|
| typ (fixture) | 9.92 | 10.71 | 9.51 | N = 8, band 1 |
| slow (fixture) | 7.98 | 8.37 | 7.55 | N = 8, band 0 |
| fast (fixture) | 12.93 | 13.04 | 11.40 | N = 8, band 1 |

At fast the typ presets put the lock codes of N = 12 and 16 at 4 and 5, below the window, so there the lock code is the low end and code 9 adds little.

The sweep took 61 s of CPU in the typ run, which is small beside the fit and the noise runs. On the typ fixture the new sweep takes 55 s and the old one took 22 s.
