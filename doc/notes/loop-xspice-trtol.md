# XSPICE lowers the truncation tolerance

With any XSPICE device in a deck, ngspice sets trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices"), which took seven times as many time points as the block benches in the quiet parts of the settling run. The controller's bridges carry no timing that matters at the picosecond level, so the loop decks set `xtrtol=7` to keep the normal tolerance. Whether this setting plays a part in the settling run's collapsed steps is open; see the loop-settle-time-step note.
