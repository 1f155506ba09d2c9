# Start of the loop bench's settling deck

The loop bench's settling deck starts the bias and DAC on the fit circuit's operating point: their node voltages go in as `.ic`, and ngspice finds the deck's operating point with those nodes held. In the clean-clone `.ci/run` of commit 8ffa121, after the band filter's repair, the loop bench at slow stopped before its settling run with "release delay -2.82e-09 s is too short for the planned start".

## Cause

At slow the deck's operating point did not converge (Newton, dynamic and true gmin stepping and source stepping all failed, with a singular matrix at the detector's qdn), and ngspice's transient operating point, which starts from the state that the failed attempts leave, does not hold `.ic` nodes. The deck began with vtail at 0.217 V instead of the fit circuit's 0.364 V, the band filter's node at 0.756 instead of 0.493 V and the band DAC's filtered input at 0.172 instead of 0.289 V. The fitted ring sat at the bottom of its table (618 MHz against 800), so the first pass's sixteenth ring edge came 6 ns late and the planned release fell before its REF edge. Typ and fast converged, or kept their held nodes, in the same run.

The V_SG/R reference's own nodes had been left out of the held set because, held, they had made typ's operating point fail. Held as well, they let slow's operating point keep every node (vtail 0.363738 V at time 0, equal to the fit circuit's), and its first pass then planned a release delay of 3.11 ns; at typ the same held set lost the start (vtail 0.232 V). Running the transient operating point straight from the held values (`optran 0 0 0`) left the bias loop unsettled after 40 ns at slow and fast and ended in NaN at typ. These runs are in `/work/dev/dbg_slow`, `dbg_typ` and `dbg_fast`, by hand on the decks of that run.

## Fix

Nothing checked that the deck began where the fit circuit stood, so a lost start showed only as an odd release. The bench now reads vtail at time 0 of both passes against the fit circuit's and fails a start more than 1 mV off. A lost start is run again with the V_SG/R reference's nodes held too. If neither node set keeps the start, the bench stops with that message. It prints which set it used as `settle_reference_held` (0 without the reference's nodes, 1 with them).
