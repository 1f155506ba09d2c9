# Transistor run at slow and fast

The ten-cycle transistor run of commit 5b492e9 locked at every corner, but two corners did not behave like typ. At slow the run started on code 41 with FB 68.5 and then 71.3 ps early, and neither comparison gave a MODIFY pulse, although the detector bench puts the dead zone at slow at 40 ps (REF leading) and 41 ps (FB leading). At fast the run stepped from 48 to 47 and back, the FB error then grew from -10 to +607 ps within three cycles, and the ck period moved by 30.6 ps peak to peak. Both causes are now known, and neither is in the bench.

## Slow: the detector's zero is not the pins' zero

FB comes straight from the divider's output flip-flop, whose edge at slow takes 252 ps from 10 to 90 % against 35 ps for REF. The PFD's FB flip-flop therefore switches 65 ps later after its pin crossing than the REF flip-flop does after its own, and an error of -69 ps at the pins is only 4 ps past the detector's zero. The note "FB reaches the detector late" has the figures at each corner. The transistor run now measures this skew in a short deck and places its first error 60 ps past the detector's zero.

## Fast: every code step disturbs the ring

At fast the lock lies between codes 47 and 48, where five bits of the fine DAC switch at once, and each step in either direction pulls the DAC's sum node down by 5 to 7 mV. The ring then runs up to 2 % slow for about 30 ns, which is the +607 ps excursion. The note "Code steps disturb the ring" shows that the same dip comes with ideal code edges, and gives the fix, which belongs to the fine DAC. At typ the fitted lock moved to 51.8 with the fit's step correction, so the run steps from 52 to 51 and back, three bits switch, and period jitter at typ is 12.75 ps, over the limit as well.

## Start state

The run starts on the code above the fitted lock with the pre-counter empty, both set by .ic on the counter's latches with load low, and FB 60 ps early from the detector's zero. The first pulse borrows, the code below runs slow, and the first UP pulse carries back. A start below the lock with a full pre-counter and FB late was tried at slow, where the lock lies at 40.005. The carry to 41 came at once, but the ring on 41, with the detector now comparing every cycle, ran at 1250.3 ps, as it had on 40 with hold high (1250.2 ps). On its DAC alone the same ring steps from 1250.0 to 1248.0 ps between these codes, so at slow the ring in the loop ran about one code slower than on its DAC. The cause has not been found. The UP and DN switches of the tail DAC, which switch at every comparison, are the first suspect, since at fast the tail mirror node moved by 2 mV at each comparison.

## Runs

Final loop bench of this session at each corner, schematic.

| figure | typ | slow | fast |
|---|---|---|---|
| fitted lock code | 51.81 | 40.01 | 47.24 |
| detector skew (deck, in the run) | 46.0, 46.3 ps | 64.8, 64.8 ps | 30.7, 31.0 ps |
| start code, first FB error (planned) | 52, -112.7 ps (-106.0) | 41, -133.4 ps (-124.8) | 48, -90.9 ps (-90.7) |
| code steps down and up | 1, 1 | 1, 1 | 1, 1 |
| worst FB error | 314 ps | 166 ps | 595 ps |
| period jitter | 12.75 ps | 8.71 ps | 30.66 ps |
| `fit_error_pct` | -0.0004 % | -0.006 % | 0.017 % |

Both directions now come inside the ten cycles at every corner. Period jitter still misses 12 ps at typ and fast, for the reason above.
