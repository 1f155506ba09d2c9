# Relock from typ presets at the fast corner

The model bench takes its presets from one file written at typ and applies them at every corner. At fast the ring runs 10 to 18 % above typ, so several typ presets land far from the lock. The worst is N = 12, stored as band 4 code 50, which at fast gives about 706 MHz against the 600 MHz target, 48 codes above the fast lock at code 2. The move from N = 8 to N = 12 then takes 3.10 us to stay within 0.5 %, against the 3 us limit, and 3.62 us with the presets 20 codes further off. The same moves from the fast corner's own band search and lock take at most 0.30 us, and the slow corner, where two typ presets fall outside their band and are replaced, takes 0.34 us.

The loop is not at fault here, because the time is spent walking 48 codes at P = 4. A chip stores its presets from its own calibration, so the typ file stands for a drift from typ to fast, which no chip sees. We kept the typ file at every corner, as the sweep's case requires, and the bench prints `relock_own_max_us` beside it. The row fails at fast until the case is redefined, for example as the corner's own presets plus the ±10 and ±20 code sweep, or until the controller's centring rule, which moves the band when a locked code lies outside 9 to 54, is also applied to a preset on a mode change.
