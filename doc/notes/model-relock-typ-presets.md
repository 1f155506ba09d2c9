# Relock from typ presets at the fast corner

The model bench takes its presets from one file written at typ and applies them at every corner. At fast the ring runs 10 to 18 % above typ, so several typ presets land far from the lock. The worst is N = 12, stored as band 4 code 50, which at fast gives about 706 MHz against the 600 MHz target, 48 codes above the fast lock at code 2. With the controller as it was, the move from N = 8 to N = 12 took 3.16 us to stay within 0.5 %, against the 3 us limit, and 3.68 us with the presets 20 codes further off. The same moves from the fast corner's own band search and lock took at most 0.30 us, and the slow corner, where two typ presets fall outside their band and are replaced, took 0.34 us.

The loop was not at fault, because the time was spent walking 48 codes at P = 4, one step every two or four REF periods. A chip stores its presets from its own calibration, so the typ file stands for a drift from typ to fast, which no chip sees. The typ file was kept at every corner, as the sweep's case requires, and the bench prints `relock_own_max_us` beside it.

The controller now drops to P = 1 while the code walks one way at the detector's top rate (see the note on the acquisition gear), and the model's Sequencer does the same. The model bench at fast then gives 1.12 us (N 8 to 16) with the presets as stored, within the 1.5 us stretch, and 2.24 us with the presets off. The row's figure `relock_max_us` is now the worst of both sets, since the presets 10 and 20 codes off are what exercises the integral path, so it reads 1.78, 1.44 and 2.24 us at typ, slow and fast, and the stretch is missed at typ and fast. The stored-preset figure is printed as `relock_stored_max_us`. Redefining the case, for example as the corner's own presets plus the ±10 and ±20 code sweep, or centring a preset on a mode change, is no longer needed for the row.
