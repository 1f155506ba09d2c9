# Band moves on loss of lock had no bound

With auto band set, a loss of lock moved the band, the relock in the new band cleared `after_move` and `failed_once` on its lock edge, and a loss of lock there moved the band back. Nothing counted those moves, so a loop that loses lock in two neighbouring bands in turn relocked for ever and never told the host. The logic case `loss_in_both_bands` shows it: at 600 MHz the ring runs 10 % slow after the first lock (beyond code 63 of band 4) and 6 % fast after the relock (beyond code 0 of band 5), in turn, 200 cycles into every lock. The controller as it was locked in bands 4, 5, 4 and 5 and would have gone on, with `cal_fail` never set.

The controller now counts moves made on a loss of lock or a failed lock, and clears the count with a go or once a lock has held for 1024 cycles (20.5 us). A request for a third move before that sets `cal_fail` in the band in use, and the controller stops until the next go, as it does at the end bands. With the fix the same case locks in bands 4, 5 and 4, sets `cal_fail` on the third loss and keeps band 4 with no hold for 400 cycles. `loss_after_held_locks` gives the same steps 1100 cycles into every lock, and every one of its three losses still moves the band.

The first form of the case stepped the ring back to its nominal speed after the relock. Band 5 still reaches 600 MHz there, at code 10, and the plant's band node follows a step of the ring scale through its 50 us filter, so the loop walked the code down in lock and never lost it. The case now steps the ring beyond the reach of each band in turn. Moving the wait for the loss from 400 to 1000 cycles was needed too, because at P = 16 the code walks about eight cycles a code before it saturates.
