# First limit-cycle turn after lock

The controller now loads the upper code of the limit cycle, with the pre-counter cleared, on the edge that declares lock. Before, lock only switched psel from P = 4 to P in lock and kept the pre-counter as the acquisition had left it.

## What went wrong

With P = 16 the code steps only when the 4-bit pre-counter passes its boundary, all ones going up or all zeros going down. At P = 4 the code steps at the boundary of the two low bits, and the two high bits count those steps, so at the switch the pre-counter could hold any value. The first step at P = 16 could then need up to 15 MODIFY pulses one way. At the errors of a lock the detector gives one pulse a REF cycle, so the code stayed put for up to 15 cycles while the phase error ran out to the point where the proportional path balances one code's frequency error, about 300 ps at fast. The longest period came on the cycle after that first step, with FB still far early and a DN pulse of that width slowing the ring. Later turns start with the pre-counter at its boundary and reverse within a few pulses, so only the first turn after every lock (start-up, go, band move and relock) was affected.

The loop bench's transistor run could not show it. It covers ten REF cycles started in lock, with the pre-counter cleared by .ic and a first error past the detector's zero, so the first step comes at once.

## Fault shown

`make lock-turn` runs the whole PLL and the controller on transistors from power-up through lock and on past its first turns (datasheet, section on the run from power-up). At fast, before the repair (commit 0a23d7a, run folder `/work/dev/runs/turn_fault`, 6,151 CPU s), lock was declared 1.66 us after the release, with the code at 26 after a step up from 25. The acquisition at P = 4 had run a limit cycle over codes 24 to 26. After the switch to P = 16 the code stayed at 26 for 13 REF cycles while FB ran ahead to −288 ps, and the first step down, to 25, came 280 ns after the declaration with the longest period of the run (1259.3 ps) on the cycle after it. Over the 887 ck periods from the declaration to the end of the run (4.8 us) the period jitter was 14.57 ps against the 12 ps limit, at a mean of 800.02 MHz. From the second turn on, FB stayed within −126 and +43 ps.

## Repair

A cleared pre-counter is the state just after a step up: the next pulse down steps at once, and a step up needs 16. So the lock edge loads the upper code of the two that the limit cycle will use. The controller takes the last step it saw as the side it is on. After a step up the agreed code is the upper one and is loaded as it is. After a step down the code above it is loaded, which is the step up that the loop would take next, and the next pulse down then steps back with the pre-counter at all ones. With no step since the release the agreed code is loaded. `load` is high for one REF cycle, so the counter ignores that cycle's pulses, and the proportional path keeps working through it.

The model's Sequencer makes the same load on the same edge, the logic bench compares the two edge by edge and checks the loaded code in its sequence case, and ctrl_smoke checks the load's edges.

## Rules compared in the model

The model's Sequencer was run with each rule from a scratch script on the fitted sets of tests/cases (model_typ.toml, model_slow.toml and model_fast.toml), at N = 16 in the band of each set's point and also in band 6 at fast, from every third preset code that locked. The figure is the period jitter over the first 150 REF cycles from the lock edge less that over cycles 250 to 450, in ps (worst, and mean over the presets). It is model only, with the sets' own lock codes, and says nothing of the transistor figures.

| rule on the lock edge | typ | slow | fast | fast, band 6 |
|---|---|---|---|---|
| no load (before) | 2.74, 1.30 | 2.11, 0.93 | 1.67, 0.58 | 1.76, 0.41 |
| agreed code | 2.74, 1.03 | 2.17, 0.69 | 0.82, 0.56 | 1.41, 0.46 |
| agreed code, or the code above it after a step down (kept) | 1.28, 0.47 | 1.93, 0.38 | 0.82, 0.18 | 0.45, 0.22 |
| mean code of the lock window, rounded up | 1.53, 0.73 | 2.30, 0.56 | 4.13, 0.50 | 0.83, 0.30 |
| mean code of the lock window, rounded | 3.67, 1.39 | 2.70, 1.58 | 4.13, 1.20 | 1.39, 0.49 |

The mean of the window lags when lock is declared while the code still drifts, and the agreed code alone guesses the side wrong whenever the last step was down. None of the rules knows the side for certain, because the controller does not see the phase. The kept rule is wrong when a walk one way has not ended at lock, and then the first turn is as long as before.

## Settling run

The loop bench's settling run drives the band and preset lines from fixed sources from time 0, so that the DAC starts at the preset. With the load on the lock edge, its first pass at fast loaded that fixed preset (30) four codes above the lock, and the run failed its lock checks (worst FB error −913 ps over the last 80 cycles). The preset lines now pass through an sg13g2_mux2_1 ahead of their drivers, which selects the fixed level until the loop closes and the controller's output after it. The controller holds the same preset over the whole span, so the change of source moves nothing. Two other ways of changing source failed at slow, where the deck finds its operating point by a short transient. With XSPICE gates the run began with vtail at 0.206 V and the code at 8, and it never locked (code 63 at the end). With a behavioural source vtail began at 0.209 V, against the fit circuit's 0.364 V, and the start check refused both node sets. With the mux, vtail begins at 0.364 V as it does with the fixed sources (operating-point decks by hand at slow, `/work/dev/runs/optest`). The clean-clone `.ci/run` of commit 70badd0 then locked the settling run at typ, slow and fast, with a worst FB error over the last 80 cycles of −137, −71 and −127 ps and `model_error_pct` of 9.7, 9.9 and 7.1 % (5.6, 8.2 and 4.7 % before the load).
