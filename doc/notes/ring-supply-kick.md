# Ring frequency kick on a supply step

A +1 % step of the ring, DAC and bias supply, with the logic and tile supplies held, made the ring on its DAC jump by 31 times its final change at typ. At the 800 MHz point (band 7 code 22 in that circuit) the frequency rose by 5.0 % within 2 ns for a 0.16 % final change, fell back below its start by 8 ns, and settled only after 385 ns. Those 6 ns moved the ring's edges by 141 ps.

## Cause

Each load is a PMOS diode beside a PMOS whose gate is vbp, with both sources on VDD. The replica's compensation capacitor Ccomp (0.5 pF) went from vbp to VSS, so a fast supply step raised V_SG of every biased load by the whole step while vbp held. The loads then carried more current at the same tail current, the swing shrank, and the ring ran fast until the replica's amplifier pulled vbp up, which its loop of about 88 MHz did within a few nanoseconds, with an undershoot near 8 ns.

## Fix

Ccomp now goes from vbp to VDD, so vbp follows a fast supply change and the load's gate drive holds. The capacitor keeps its size, because it still sets the replica loop's dominant pole. The rhigh trim that raised the swing drop with VDD was removed in the same change, and the swing resistor went from 28.5u to 34u to keep the balance drop.

## Figures

The ring_supply bench at typ, schematic, by hand (`/work/runs/supply/typ_old` for the old replica, run in a scratch checkout of the commit before the change, and `/work/runs/supply/typ`):

| figure | Ccomp to VSS | Ccomp to VDD |
|---|---|---|
| 800 MHz point | band 7 code 22 | band 7 code 35 |
| kick within 5 ns | +5.01 %/% | −0.45 %/% |
| static change | 0.161 %/% (107.3 MHz/V) | 0.280 %/% (186.8 MHz/V) |
| kick over static | +31.1 | −1.61 |
| settling to 10 % | 385 ns | 333 ns |
| edge shift in the first 6 ns | +141 ps | −14 ps |
| supply figure from the record, model's nominal loop | 12.67 ps per mV | 12.18 ps per mV |
| supply figure from the static gain alone | 5.32 ps per mV | 9.25 ps per mV |

The kick is eleven times smaller and has turned negative, but the settling is not much shorter and the in-band supply figure hardly moved. Both come from a slower part that the two circuits share. After a dip of about 13 ns the frequency rises through its final change to an overshoot of 40 % near 150 ns, and is within 10 % of its final change only at 333 ns. It comes from the DAC. In probes of the new replica at typ, with the bias on a held supply (`/work/runs/supply/probe/biasheld`) the overshoot stays, and with the bias and DAC both on a held supply (`probe/dacheld`) the ring settles within 51 ns to 0.212 %/% with a dip of −0.49 %/% and no overshoot, and its supply figure from the record is 8.39 ps per mV. The old kick lay mostly above the 25 MHz band, which is why fixing it moved the in-band figure so little.

Removing the trim raised the static change, which is the pushing at this point: 0.280 %/% at typ and 0.427 %/% at slow for this step. The ring also runs about 4 % slower at a given band and code (band 7 code 63 at typ, 870.3 MHz against 908.1 MHz), so 800 MHz is at band 7 code 56 at slow, where band 7 ends at 814.4 MHz. Neither the ringdac bench nor the model bench was run on the new replica here.

The DAC's slow supply response is not fixed. It needs the DAC to reject its supply over 50 to 300 ns, or the ring's local supply regulator that is planned after this release.
