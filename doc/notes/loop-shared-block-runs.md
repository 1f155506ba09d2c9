# Block runs shared by the fit and the model

The loop bench runs its block fits first: the ring on its DAC in the band nearest 800 MHz, loaded as in the PLL, and the divider's count and delay. The model is then fitted at N = 16 beside the settling and transistor runs. It takes from the block fits every ring point that it would otherwise simulate again, and the divider's count and delay (`fit.BlockRuns`, passed to `fit.corner_parameters`). It still runs the detector, the replica step and the UP and DN step at the lock code. Since the note "CI's CPU time against its 200-minute target", the loop fits the model in the fit's band alone and the block fits also run that band's codes 0, 32 and 63, so the model runs no ring deck of its own (at typ its fit went from 483 to 104 CPU s with every figure unchanged). The model bench passes no block runs and fits all eight bands, so its decks are the same as before.

The fit hands over its raw frequencies, before the step correction, because the model's own table runs take the same ck edges (40 to 52) at about the same time step. At typ the model took these runs:

| run | model's own | from the fit |
|---|---|---|
| band 6 code 32 | 751.5524 MHz | 751.6047 MHz |
| band 6 code 63 | 827.4892 MHz | 827.5480 MHz |
| band 6 code 51 (next to the lock) | 798.0554 MHz | 798.1886 MHz |
| band 6 code 52 (next to the lock) | 800.5027 MHz | 800.6555 MHz |
| divider count and delay | 16, 314.49 ps | the same deck |

## Where the difference comes from

The fit's values are 0.007 to 0.019 % higher. The model's own circuit, run at codes 51 and 52 with the fit's time step, gave 798.1987 and 800.6469 MHz, within 0.001 % of the fit circuit. The difference is therefore the time step and not the divider load. Each deck sets its step from a frequency guess and a spread, about 60 steps a cycle in the fit's decks and 55 to 58 in the model's, and trap's truncation slows the coarser runs. The model's own table carries this much from its guesses alone.

The model's agreement with the settling run is sensitive to it. Scaling band 6 of the typ model by ±0.02 % moved `model_error_pct` from 7.02 to 6.47 and 7.59 %, about 0.28 points for each 0.01 %. With the runs taken from the fit it reads 7.44 % against 7.02 % from the model's own runs, and the agreement with the transistor run (not judged) 2.16 against 1.76 %. Both were computed from the same circuit runs with the two parameter sets.

## What it saves

Little of the two fits is common work. The fit's ring decks carried the divider held in reset, which cost about three times as much CPU per time step as the model's circuit in one standalone run; since the note on CI's CPU time they have the ringdac bench's one-inverter stand-in and the ck wire instead. The model's decks cover the other seven bands, the detector and the step run. In a standalone run at typ on a loaded machine, the runs that are no longer made took 116 of the model fit's 768 CPU seconds: the divider deck (31 s), the two decks of the codes next to the lock (47 s) and two of the 22 points of the table decks (about 38 s). The band search of the fit (code 32 of bands 4 to 7 from ck edge 8) is not shared, because those edges come 0.7 % fast, and measuring them from edge 40 would change which coarse codes the fit picks.

## Runs

The loop bench was run once at typ with `signoff sim` on a machine shared with other work (load average 5 to 11 on 8 cores). Every figure of the block fits, the settling run and the transistor run came out as in the datasheet's typ column, to the printed digit (lock, 10.06 ps of period jitter, 2.53 mW). `model_error_pct` was 7.44 % and `model_error_transistor_pct` 2.16 %. The printed CPU times (1,089 s for the block fits, 820 s for the model fit, 5,095 s for the bench) are inflated by the load and do not compare with a run on an idle machine. The slow and fast corners were not run.
