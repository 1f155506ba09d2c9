# Fit and transistor run on different time steps

After the fit moved to edges 40 and later, the transistor run's ring with hold high still ran 0.092, 0.082 and 0.141 % faster than the fit at typ, slow and fast. The loads were not the cause. The fit's decks and the transistor run's PLL carried the same ck load (tile buffer, 100 fF, wire and the divider held in reset), and the difference was in the solver. (Since the note on CI's CPU time the fit's ring sweeps have one inverter in place of the held divider, which moved the ring by 0.0006 to 0.0097 % at typ.) The fit's ring runs take a step of 1/(50 f) with f 20 % above the guess, about 60 steps a ck cycle, while the transistor run takes 200. Trap's truncation error slows the coarser run. The fit circuit alone at fast, code 48, band 5, gave 800.85 MHz at 60 steps a cycle and 801.91 MHz at 240 steps, 0.13 % apart, which is the whole difference.

Running every fit deck at 200 steps a cycle would have cost about 15 more CPU minutes a corner. The fit now runs one more deck, at the coarse code nearest the lock, with the transistor run's step, and scales the whole table by the ratio of the two frequencies at that code (`fit_step_correction_pct`, +0.095, +0.088 and +0.121 % at typ, slow and fast). The step is a fixed share of the period, so the truncation error is close to one ratio over the band. With it, `fit_error_pct` is -0.0004, -0.006 and 0.017 % at typ, slow and fast.

The correction moves the fitted lock about a third of a code down (51.80 instead of 52.12 at typ), so the settling run's preset and the transistor run's start code follow it.
