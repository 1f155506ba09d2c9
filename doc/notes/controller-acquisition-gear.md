# Acquisition gear

A relock from a preset far from the lock spent most of its time walking the code at P = 4. At the fast corner the typ preset of N = 12 (band 4 code 50) lies 48 codes above the lock, and the move from N = 8 took 3.16 us to stay within 0.5 %, against the 3 us limit (see the note on relock from typ presets). The controller now has an acquisition gear. While the loop acquires, a code that keeps stepping one way at the detector's top rate is read as a frequency error, and the prescaler drops to P = 1 (psel 00) until the code turns back. The model's Sequencer does the same on the same edges.

## How it works

At P = 4 the code steps once every two REF periods only while the detector gives two MODIFY pulses a period, that is while the phase error is longer than one gate period (T_g plus the dead zone, about 10 ns). The proportional path then already works at half its reach, and the integral path is too slow for the frequency error it has to remove. A phase error inside one gate period gives one pulse a period and a step every four periods.

The gear counts code steps in one direction, each no more than two periods after the one before, and engages on the third. It releases on the first step the other way, when the agreed code is 0 or 63, or after 64 periods, and it engages at most once after each release of the loop. Lock sets P in lock on the lock edge as before, and a failed lock leaves P at 4.

| parameter | value | meaning |
|---|---|---|
| `GEAR_STEPS` | 3 | steps one way that engage the gear |
| `GEAR_GAP` | 2 | most periods from one step to the next within a run |
| `GEAR_LIMIT` | 64 | most periods at P = 1 |
| `GEAR_STEP_MAX` | 2 | largest difference of two samples that counts as a step |

A step is the difference of two successive code samples, not of two agreed codes, because at P = 1 the code moves every period and no two samples agree. The counter moves at most two codes a period (two pulses at P = 1), so a larger difference is a sample taken during a count and is ignored. A sample taken during a count that still looks like a step of one or two codes can at worst end the gear early, which leaves the loop at P = 4 as before.

Saturation and failed lock still count agreed samples only, so they behave as before in cycles. The gear only brings the code to 0 or 63 sooner when the band cannot reach the target, and it drops there, so the 16 agreed cycles of grace and the 32 of a failed lock run at P = 4.

## Why three steps two periods apart

A run of K agreed steps one way was tried first. Two things went wrong.

At P = 1 no two samples agree, so `code_seen` froze as soon as the gear engaged and no reversal was ever seen. The gear stayed until its limit, and at P = 1 the loop swung the code over ten codes (8 to 18 in the fast move from N = 10 to 8). Steps are therefore taken from raw samples.

A run of agreed steps also does not tell a far preset from a near one. Relocks from presets up to four codes from the lock with the first FB edge up to 5 ns late or early ring by three or four codes, and run up to 8 steps one way at fast and typ and 9 at slow. K would have to be 10, and the gear then engaged late on far presets. It also engaged on moves whose P = 4 walk keeps within 0.5 %, where it made the relock figure worse, because the code at P = 1 runs ahead of the phase and the frequency leaves the 0.5 % band until the walk ends. Counting only steps two periods apart separates the cases: in the same near relocks (offsets of −4, 0 and 4 codes, FB 0, 3 and 5 ns late and early, every operating point, the fitted sets below) no two such steps came in a row at any corner, so three leaves one step of margin.

The relock sweep of the model bench, run from a scratch script on the fitted sets tests/cases/model_typ.toml, model_slow.toml and model_fast.toml with the typ presets, gave these values of `relock_max_us` (model):

| rule | typ | slow | fast |
|---|---|---|---|
| no gear | 0.34 | 0.34 | 3.10 |
| 5 agreed steps one way (at P = 1 nothing agrees, so in effect a release at the limit) | not run | not run | 1.92 |
| 5 raw steps one way | 0.34 | 1.14 | 1.16 |
| 10 raw steps one way | 0.34 | 1.44 | 1.40 |
| 3 raw steps one way, each two periods apart (kept) | 0.34 | 0.34 | 1.12 |

## Results

The model bench was run once at each corner with the gear (`RAKKEL_CORNER=<corner> python3 benches/model.py`, model, each fitted in its own run). The values before come from the project's previous Sequencer, run from a scratch script on the same fitted sets.

| figure | typ before, with the gear | slow before, with the gear | fast before, with the gear |
|---|---|---|---|
| relock_max_us (limit 3, stretch 1.5), worst move | 0.34, 0.34 (N 14 to 8) | 0.34, 0.34 (N 12 to 10) | 3.16 (N 8 to 12), 1.12 (N 8 to 16) |
| relock_fb_max_us | 0.22, 0.20 | 2.00, 2.00 | 3.02, 1.24 |
| relock_preset_off_max_us | 1.78, 1.78 | 1.44, 1.44 | 3.68, 2.24 |
| relock_preset_off_fb_max_us | 1.70, 1.70 | 2.84, 2.04 | 3.46, 2.12 |
| relock_own_max_us | 0.34, 0.34 | 0.36, 0.36 | 0.30, 0.30 |
| CPU of the run (fit, total) | 594 s, 877 s with the noise estimate | 547 s, 568 s | 579 s, 597 s |

Bandwidth, phase margin and the limit-cycle sweep do not use the gear and were unchanged on each fitted set (bw_min_mhz 2.00, 1.34 and 2.26, pm_min_deg 70.1, 70.4 and 68.0, limit_cycle_jitter_pp_all_ps 9.65, 8.01 and 12.93, code span 1). At typ no move of the sweep engages the gear, because every walk keeps its phase error within one gate period. At slow it engages in the eight moves to N = 10 with the preset 10 or 20 codes above, which shortens the longest time to FB within 1 ns with the presets off from 2.84 to 2.04 us. The small change of relock_fb_max_us at typ comes from the Sequencer, which now acts on the code one period later, as the controller does.

In the move from N = 8 to 12 at fast the gear engages on edge 16, with the code at 46, and walks the code at two and then one code a period. The walk passes the lock near code 5 and reaches 0, where the gear drops on edge 53, and the frequency stays within 0.5 % from 1.10 us against 3.16 us without the gear. The model's test checks these edges on the fitted set in tests/cases/model_fast.toml, where the move takes 1.08 us.

The logic bench (RTL on Icarus around the model plant, all 53 cases pass, 65 to 68 s of CPU) has two cases for the gear on the fast-spread plant at N = 12. From a preset 48 codes above the lock (band 4 code 56, lock near 8) P = 1 runs from edge 16 to 55 after the write, the frequency is within 0.5 % after 1.16 us and lock is declared after 2.40 us. From 48 codes below (band 3 code 3, lock near 51) the figures are edges 18 to 56, 1.16 us and 2.28 us. Presets four codes either side of the lock with FB 3 ns late and early never engage the gear and lock within 1.36 to 1.56 us, and neither does any of the 800 relocks of the two target sweeps (FB 5 ns late and early). In both cases a model Sequencer on a copy of the plant gives the same controls and lock as the RTL on every edge.

The gear changed three other cases of the logic bench. The failed locks beyond the end bands reach saturation sooner, so `cal_fail` now comes after 845 instead of 919 cycles 1 % above band 7 and after 284 and 282 instead of 362 and 357 cycles below band 0. Every other case printed the same result as the bench before the change (run once for this comparison, 72 s of CPU): the point stored at code 54 with the ring 5 % slow (C1) still fails its first lock by saturation and locks in band 5 after 287 cycles, the code at 62.25 of band 7 (L8) still locks and holds with code 63 in 167 of 600 cycles, and the calibrations, moves and target sweeps give the same cycles and times.

## Left open

The relock from a far preset still takes about 1.1 us to settle in frequency and 2.3 to 2.4 us to declare lock, most of it in the walk at P = 1 and in the ring-down after the walk overshoots the lock by about five codes. A release before the lock would need the phase error, which the controller does not see.
