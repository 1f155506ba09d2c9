# SciPy routines in the model, fit and noise estimate

The model, the fit and the noise estimate had their own numerical routines, which are now SciPy's.

| where | before | now |
|---|---|---|
| `Parameters.code_for` | 60 bisections on the band table | `scipy.optimize.brentq` |
| `Linear.bandwidth`, `Linear.crossover` | log grid of 4000 points, then 80 bisections in log f | the same grid to find the first fall, then `brentq` in log f |
| fit of α, τ and the second lag | golden section on log τ (40 steps inside, 30 outside) | `minimize_scalar` with bounds, on the position within the log range |
| period means of the lag step | cumulative trapezoid sums | `scipy.integrate.cumulative_trapezoid` |
| `noise.integrate`, `noise.cycle_stats` | trapezoid sums | `scipy.integrate.trapezoid` |

The bounded search runs on a variable from 0 to 1 rather than on log τ itself, because its tolerance grows with the size of its variable, and log τ is about −18. It also refuses a NaN residual, which the golden section passed over silently.

The plant's search for each ring edge keeps its own Newton step inside a bracket. It sits in the model's innermost loop, and `brentq` there needs more evaluations and made a limit-cycle run about twice as slow for the same period jitter to 1e-20 s.

The figures before and after were compared on `Parameters.nominal()` and the fixtures in tests/cases (typ, slow and fast). Bandwidth, crossover and phase margin at every operating point at P = 4 and 16 moved by at most 3e-13 of their value, and `code_for` by less than 1e-13 of a code. The presets, all 20 relock moves and all 150 limit-cycle runs of each set came out identical, and so did the noise integrals. On synthetic step records the fitted α moved by at most 8e-8 and τ and the second lag by at most 1.2e-5, the latter where the two lags are equal and the residual is flat between them. On the five step runs of the typ model bench, α moved by at most 5e-7 and τ and the second lag by at most 2e-6. The fit of one step run takes about 0.2 s of CPU instead of about 0.9 s.
