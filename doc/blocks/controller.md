# Controller

The controller in `rtl/rakkel_ctrl.sv` runs on REF with an asynchronous active-low reset, which a two-flop synchroniser releases. After reset it holds the ring while the bias settles, then runs one operating point: it loads N, band and preset, releases the divider and closes the loop on one REF edge, and declares lock when the code stays put. While the code walks one way at the detector's top rate it drops the prescaler to P = 1 to slew faster. A calibration first searches for the band with the counter held at code 32, and stores the locked band and code in the point. In lock it watches the code and the FB count, and on loss of lock it moves the band and relocks, up to two moves before a lock that holds. It also drives the bypasses of the low-pass filters on the ring's references. Five operating points, a control word and a status word sit in a register block on REF.

## Ports

| port | direction | meaning |
|---|---|---|
| ref_clock | in | REF, 50 MHz (`ref` is a SystemVerilog keyword) |
| rst_n | in | asynchronous reset, active low |
| fb | in | divider output; clocks the FB Gray counter |
| code[5:0], sat_hi, sat_lo | in | counter code and flags, sampled on the falling edge of REF |
| reg_address[3:0], reg_write_data[11:0], reg_write | in | register port, taken on the REF rising edge |
| reg_read_data[11:0] | out | register port, registered |
| strap_n[2:0], strap_band[2:0], strap_preset[5:0] | in | OP0 after reset |
| strap_p_lock[1:0], strap_auto_band, strap_calibrate | in | CTRL after reset |
| band[2:0], preset[5:0], load, psel[1:0], hold, msel[2:0], ring_rst, div_rst | out | to the DAC, counter, detector, ring and divider |
| bypass_static | out | bypass of the filters on static references, high (bypassed) from reset until three edges after `ring_rst` falls |
| bypass_band | out | bypass of the filters on nodes that move with the band, high from reset, and from each hold until eight edges after the loop closes |
| locked | out | lock declared (STATUS bit 0) |
| status[7:0] | out | the STATUS register |
| code_seen[5:0] | out | last agreed code |
| fb_active | out | FB count moved within the last four REF cycles |

Every output is a flop on REF or on its falling edge (`code_seen`), so it changes just after the edge that sets it.

## Registers

A write is taken on the REF edge at which `reg_write` is high. Reads are registered: `reg_read_data` shows the addressed register after the next REF edge, as it was before any write on that edge. Addresses 7 to 15 read 0 and ignore writes.

The register map is in the datasheet's Registers section.

A write with go starts the selected point. With calibrate set in the same write it runs the band search first and stores the locked band and code in that point. Auto band allows the controller to move the band by itself (centring, failed lock and loss of lock). A go written during the settle after reset is taken by the start-up, which runs the point then selected. A go is taken in any other state, and restarts the sequence.

## Sequence

Edges are REF rising edges. For start-up they are counted from the first one after `rst_n` rises, for a mode change from the edge that takes the write of go (edge 0).

| step | edge | ring_rst | hold | load | div_rst | psel | band, preset, msel | bypass_static | bypass_band |
|---|---|---|---|---|---|---|---|---|---|
| reset | `rst_n` low | 1 | 1 | 1 | 1 | 01 | 0 | 1 | 1 |
| settle | 3 | 1 | 1 | 1 | 1 | 01 | follow the selected point | 1 | 1 |
| start | 256 | 0 | 1 | 1 | 1 | 01 | frozen | 1 | 1 |
| static release | 259 | 0 | 1 | 1 | 1 | 01 | frozen | 0 | 1 |
| acquire | 260 | 0 | 0 | 0 | 0 | 01, 00 in gear | frozen | 0 | 1 |
| band release | 268 | 0 | 0 | 0 | 0 | 01, 00 in gear | frozen | 0 | 0 |
| lock | 292 or later | 0 | 0 | 1 for this edge | 0 | P in lock | preset of the upper code | 0 | 0 |
| go taken | 1 | 0 | 1 | 1 | 1 | 01 | the new point | 0 | 1 |
| acquire | 5 | 0 | 0 | 0 | 0 | 01, 00 in gear | frozen | 0 | 1 |
| band release | 13 | 0 | 0 | 0 | 0 | 01, 00 in gear | frozen | 0 | 0 |
| lock | 37 or later | 0 | 0 | 1 for this edge | 0 | P in lock | preset of the upper code | 0 | 0 |

The synchroniser releases the internal reset after edge 2, so these two edges count towards the 256. The straps are loaded on edge 3. Every band move and relock uses the same hold and release as a mode change, starting on the edge that decides it.

The divider is released and the loop closed on the same edge. The first FB edge comes N output cycles after the release, next to the next REF edge, and that REF edge is also the first one that the detector sees, so the first comparison pairs the right edges and has the sign and size of the real start error. If hold fell one edge after the release, the detector would miss that REF edge, take the first FB edge as leading and pull the ring the wrong way for most of a REF cycle.

## Filter bypasses

The DAC's static reference and its band reference sit behind low-pass filters, which keep their noise out of the loop band and have τ of about 50 and 10 us. The 256-cycle settle is only 5.12 us, so a filter left to charge by itself would still be far from its value when the band search counts, and a power-up could end in `cal_fail`. The controller therefore shorts the filters while it holds the ring and releases them just before they are needed.

`bypass_static` is high from reset and falls `STATIC_RELEASE` edges (3) after `ring_rst`, on edge 259. By then the bias has settled (in 18 to 23 cycles) and vtail is within a quarter of an LSB of its final value at every corner and at slow process and −40 C (bias bench, by hand). The hold was 128 cycles before, which at slow left the fine DAC's reference diode still settling at the release (see the note on the start-up hold). The release waits these three cycles so that the references take the step of the ring's starting current while they are still bypassed, and recover from it at once. The release comes before the band search's first count in a calibration, and before the loop closes on edge 260 in a start without one. It rises again only with the next reset.

`bypass_band` serves filtered nodes that move with the band: the fine DAC's band reference, through the analog core's band_bypass. Such a node would take tens of microseconds to follow a band change, while a relock must finish within 3 us. The bypass is high from reset through the settle and the band search, and rises again on the edge that raises hold for every go, band move (centring, failed lock and loss of lock) and relock. It falls `BAND_RELEASE` edges (8) after the loop closes, so the loop is already acquiring when the node goes back behind its filter, and it is always low in lock, since lock takes at least 32 cycles from the release. A `cal_fail` also clears it.

Releasing a bypass moves the ring in two ways. The switch's charge steps it at once, by at most 24 uV on vtail, about a quarter of an LSB (bias bench by hand at typ, slow and fast). The gate current of the fine DAC's mirrors then flows through the band filter's resistor, so the released ring settles 0.23 to 0.80 % (0.65 to 3.2 LSB) slower than on the shorted filter, with a time constant of about 10 us, most at fast transistors and 125 C (ringdac's `release_shift_lsb` by hand at the corners and crossings, note on the band filter's offset). The search and the first lock therefore run on the faster, shorted ring, and the loop tracks the drift after the release. ringdac checks that the band that the search takes reaches 400 and 800 MHz on both. The band search's count starts 16 edges after the ring and reads FB two edges late, so 11 cycles (220 ns) lie between the static release and the count. The ring answers the release's step through the master's τ of about 28 ns, well within that time. Elaboration fails if `STATIC_RELEASE` leaves less than 8 cycles here, or if `BAND_RELEASE` is not between 1 and `LOCK_CYCLES` − 1.

| parameter | value | meaning |
|---|---|---|
| `STATIC_RELEASE` | 3 | edges from the fall of `ring_rst` to the fall of `bypass_static` |
| `BAND_RELEASE` | 8 | edges from the loop's release to the fall of `bypass_band` |

## Start-up straps

The straps give the controller a point to run without any register write. OP0 takes `strap_n`, `strap_band` and `strap_preset`, and CTRL takes P in lock, auto band and calibrate, with select 0. With `strap_calibrate` high the start-up runs the band search for OP0 in place of its band and preset. In the d_cosim wrapper auto band and calibrate are tied low, so the loop bench's controller runs OP0 straight away, never moves the band and keeps the edges of the table (ring_rst at 128, or 8 in its short-settle build, and the release four edges later). The wrapper brings both bypasses out for the run from power-up, and the loop bench's runs leave them unused.

## Band search

The counter is held at code 32 (load high, preset 32) with hold high, and the divider runs at the point's N from the edge after the search starts. For each band from 0 up, the band current settles for 16 cycles and FB is then counted over 64 REF cycles. The count is taken from the FB Gray counter, which REF reads through two flops. At the target the ring runs at N·50 MHz, so FB gives 64 edges (64·N ring cycles) in the window.

The band whose count is nearest 64 is kept, and on a tie the lower band wins. Bands run faster as they rise, so the search stops after the first band whose count reaches 64, or after band 7. It then holds the divider in reset with preset 32 in the chosen band and releases it four edges later, as in a mode change. Each band searched takes 80 cycles (1.6 us).

A count at code 32 cannot tell whether a target lies within band 7's fine span, so `cal_fail` for a target above band 7 at code 63, or below band 0 at code 0, comes from the lock attempt in the end band and not from the count. The code runs to 63 (or 0) and stays, the failed lock asks for a move past the end, and the controller sets `cal_fail` and stops.

## Lock

The code and both saturation flags are sampled together on the falling edge of REF, when nothing moves in lock. A sample is used only when it equals the one before it, and `code_seen` holds the last agreed code.

From the release, a 32-cycle window collects the lowest and highest agreed code. An agreed cycle that would take the spread past 4 (a code outside ±2 of the window's middle), or that has counted saturation, restarts the window at that code. A cycle whose samples disagree neither counts nor restarts it. When 32 agreed cycles fit, lock is declared and `psel` switches to P in lock on the same edge. With a steady code this is 32 cycles after the release.

The same edge raises `load` for one cycle with `preset` set to the upper code of the limit cycle, which clears the pre-counter. With P = 16 the code steps only at the pre-counter's 4-bit boundary, and the acquisition at P = 4 leaves the pre-counter anywhere, so without the load the first turn after lock could need up to 15 MODIFY pulses one way, one a REF cycle, while the phase error runs out to the proportional path's balance point. A cleared pre-counter is the state just after a step up, where the next pulse down steps at once. We take the last step seen as the side of the limit cycle: after a step up the agreed code is the upper code and is loaded as it is, and after a step down the code above it is loaded, which is the step that the loop would take next. With no step since the release the agreed code is loaded. The counter ignores MODIFY while `load` is high, so one REF cycle's pulses are lost, and the proportional path keeps working.

A code at 63 or 0 counts as saturation only after 16 agreed cycles in a row, because a healthy limit cycle next to either end visits it.

Before lock only the FB-count test is blanked. A failed lock is either saturation that lasts 32 agreed cycles (16 counted), or no lock within 512 cycles of the release. It moves the band towards the saturated end, or after a timeout towards the half of the code range that the code is in.

## Acquisition gear

While the loop acquires, a far preset leaves a frequency error that the proportional path cannot hold. The phase error then stays longer than one gate period (T_g plus the dead zone, about 10 ns), the detector gives two MODIFY pulses a period, and at P = 4 the code steps once every two periods. A phase error inside one gate period gives one pulse a period and a step every four periods. The controller reads the first kind of walk as a frequency error and drops `psel` to 00 (P = 1), so that the code walks up to four times faster.

A step is the difference of two successive samples, taken on the same falling edge as the agreed code. It is not taken from agreed codes, because at P = 1 the code moves every period and no two samples agree. Only a difference of one or two codes counts, since the counter cannot move further in a period and a larger one is a sample taken during a count.

| parameter | value | meaning |
|---|---|---|
| `GEAR_STEPS` | 3 | steps one way that engage the gear |
| `GEAR_GAP` | 2 | most periods from one step to the next within a run |
| `GEAR_LIMIT` | 64 | most periods at P = 1 |
| `GEAR_STEP_MAX` | 2 | largest sample difference that counts as a step |

The gear engages on the third step one way, each no more than two periods after the one before, unless the agreed code is 0 or 63. It releases on the first step the other way, at an agreed code of 0 or 63, or after 64 periods, and it engages at most once from each release of the loop. `psel` follows on the same edge. For example, in the logic bench's relock from a preset 48 codes above the lock on the fast plant, P = 1 runs from edge 16 to edge 55 after the write. Relocks from a preset up to four codes from the lock with a start error of up to 5 ns never give two such steps in a row in the model at any corner, so three leave one step of margin (see the note on the acquisition gear).

Lock sets `psel` to P in lock as before, and a failed lock sets it back to 01. The lock window, saturation and failed lock still count agreed cycles only, so the gear brings the code to 0 or 63 sooner when the band cannot reach the target but leaves the grace and failure counts as they were, and these run at P = 4 because the gear drops at a saturated code.

## Loss of lock

In lock FB is counted in windows of 32 REF cycles from the lock edge. Loss of lock is raised by counted saturation that lasts four more agreed cycles (20 in a row at 63 or 0), or by a window count that misses 32 by two or more (30 or less, 34 or more). It sets the loss-of-lock bit, which stays until the next go, and moves the band by one towards the saturated end, or up when FB runs short and down when it runs long. Without auto band the controller relocks in the same band from the same preset.

## Band moves and cal_fail

A move changes the band by one and re-presets the code to the frequency the ring had, so the relock starts next to the lock. With the band ratio g and the fine span F,

`code' = code/g − 63(g − 1)/(g·F)` moving up, `code' = g·code + 63(g − 1)/F` moving down,

rounded and held to 0..63. The RTL computes both in 1/256 of a code from `BAND_RATIO_MILLI` (1140) and `FINE_SPAN_MILLI` (200), the band plan's g = 1.14 and F = 20 %. For example, a move up from code 63 presets 17 and from 56 presets 11, and a move down from 0 presets 44 and from 8 presets 53.

Bands stop at 0 and 7. A move past either end sets `cal_fail`, and so does a failed lock after a move that itself followed a failed lock (two failed moves). The controller then stops: busy falls, the loop stays as it is and nothing moves until the next go. Without auto band a failed lock sets `cal_fail` at once.

Moves on a loss of lock or a failed lock are also counted, and the count is cleared by a go or by a lock that has held for `LOCK_HOLD_CYCLES` (1024 cycles, 20.5 us). A request that would make a third such move before that sets `cal_fail` in the band in use and stops as above. Without this bound a loop that loses lock in two neighbouring bands in turn, for example near a band edge under a slow disturbance, would move back and forth for ever, because every lock in between cleared the earlier rules' memory. A centring move follows a lock and is bounded by its own flag, so it does not count. Two moves cover the cases that recover: a single jump beyond the band, and a failed lock after it. Elaboration fails if `LOCK_HOLD_CYCLES` is shorter than two FB windows.

| parameter | value | meaning |
|---|---|---|
| `BAND_MOVE_LIMIT` | 2 | moves on loss of lock or failed lock without a lock that held |
| `LOCK_HOLD_CYCLES` | 1024 | cycles in lock that clear the count |

## Centring

When a calibration's lock window completes with auto band set, a code below 9 or above 54 moves the band once (down or up) in place of declaring lock, so that the stored preset keeps room for drift. The move re-presets the code as above and relocks. Where no band lies that way (band 0 with a low code, band 7 with a high one) the move is skipped and lock is declared. A calibration stores the code of the lock that is finally declared.

Other locks are never centred. A stored code of 9 or 54 lies at the edge of the range, and a relock from it that ends its window one code beyond would otherwise move the band and take twice as long.

## FB

FB clocks an 8-bit Gray counter, which REF reads through two flops and turns back into binary. The band search and the loss-of-lock test take differences of that count. `fb_active` is high while the count has moved within the last four REF cycles.

## Implementation

The controller goes through the kit's stock OpenROAD flow on the ihp-sg13g2 platform (`make flow`, or the `flow` bench under signoff). The project gives only `flow/config.mk`, the SDC `flow/constraint.sdc` and three short Tcl hooks: the routing tracks on the cells' grid, the global router's layers, and timing repair after the clock tree. `benches/flow.py` runs the flow's `finish` target with `DESIGN_CONFIG` and `WORK_HOME` on every call, so nothing is written under `$FLOW_HOME`, and then `flow/corners.tcl` through the flow's own `run` target. That script loads the routed design at the slow and fast corners, extracts its parasitics once with the platform's RCX rules, which have one nominal corner, and writes the reports that the bench reads.

### Constraints

| clock or port | constraint | reason |
|---|---|---|
| REF on `ref_clock` | 20 ns, created first | 50 MHz; the platform takes its synthesis target from the first period |
| FB on `fb` | 6 ns | band 7 code 63 divided by 8 is 109.5 MHz at the fast corner and 155.6 MHz at the fast and hot crossing (ringdac on the schematic), so 166.7 MHz leaves 7 % over the highest |
| FB to REF | `set_max_delay` 6 ns, no hold check | the Gray count into the first synchroniser flop, the only crossing |
| `rst_n` to the FB counter | `set_max_delay` 20 ns, no hold check | the release reaches the FB counter while FB is stopped, because the divider is held until 256 REF cycles later |
| inputs on REF | 6.0 ns late, 0 early | register port, code and flags, straps and reset, 30 % of REF from a launch on REF's rising edge |
| outputs | 6.0 ns late, 0 early | to the analog core and the host |
| drivers and loads | `sg13g2_buf_4` on every input, 10 fF on every output | |
| derate | 5 % late and early, cells and nets | |

The port budgets count from REF's mean arrival at the registers (`at_mean_arrival` of signoff's SDC helper), so the SDC is read again after the clock tree is built (`flow/post_cts.tcl`), and timing is repaired there with `SKIP_CTS_REPAIR_TIMING` set. The flow repairs at both corners (`CORNERS = slow fast`) with 0.1 ns of setup and hold margin. The code is sampled on REF's falling edge, so the path from those flops into the rest of the logic has half a period, and it is the worst setup path at both corners.

### Results

The slow corner is the kit's slow Liberty at 1.08 V and 125 C, and the fast corner its fast Liberty at 1.32 V and −40 C, both with the nominal RCX extraction. The figures below come from the `flow` bench of the clean-clone `.ci/run` of commit 1221719, and a hand run of `make flow` on the same change gave the same figures to the last digit.

| figure | value |
|---|---|
| cells (fill excluded) | 2,356 |
| cell area | 34,860 um² |
| die | 91,428 um² (302 um square), utilization 0.49 |
| routing violations after detailed routing, antenna nets | 0, 0 |
| worst setup slack, slow and fast | +2.629 ns, +3.738 ns |
| worst hold slack, slow and fast | +0.240 ns, +0.097 ns |
| register inputs: setup before REF, hold after REF | 2.75 ns, −0.15 ns (none) |
| `reg_read_data` after REF, latest and earliest | 0.46 ns, 0.15 ns |
| check_setup warnings (unconstrained endpoints, missing clocks) | 0 |

The register port's figures count from REF's mean arrival at the controller's registers, over both corners. A host on that tree launches on REF's rising edge and must have address, data and `reg_write` stable 2.75 ns before the next one. `reg_read_data` changes between 0.15 and 0.46 ns after the edge that updates it.

## Logic bench

`benches/logic.py` builds the controller for Icarus and runs the cocotb module `tests/logic/cases.py`, which closes the controller around the time-domain plant of `rakkel.model` one REF period at a time. After each REF edge the bench reads the controller's outputs, advances the plant by one period with them as its controls, drives the plant's FB edges at the times it gives, and drives code, sat_hi and sat_lo 1 ns after the edge. The register port is driven on the falling edge before the edge that takes it. A second Icarus run, `tests/logic/reset_tb.sv`, holds the counter's code and flags and the divider's FB unknown until the controller loads and resets them, and counts any X or Z on any output from 1 ns into reset to 300 cycles after each of two resets (the second asserted while the loop runs).

Two cases disturb the loop on purpose. In the target sweep each relock from a stored point starts with a set error: `Plant.set_start_error` moves the divider's target phase as the plant releases the divider, so that the first FB edge comes 5 ns after or before the next REF edge. The band-search count case drives FB itself and reads the controller's FB count and search step. Where an FB edge lies within 3 ps of a REF edge, the bench then overwrites the first synchroniser flop and leaves each bit that was changing at its old or new value at random, as a real flop can settle either way. A Gray count changes one bit an edge, so the count can then be off by one. A binary count or a single flop was run as a check in place of the controller's (not kept) and failed the case with 23 and 85 wrong counts.

The plant of the bench (`tests/logic/filters.py`) adds two filtered nodes to the model's ring. The static node carries the bias reference, which rises from power-up with τ of 200 ns, and scales the ring's frequency. The band node carries the level of the band in use, and the ring runs off by the node's distance from that level, so after a band change a lagging node keeps the ring near the old band's frequency. A bypassed node follows at once. A released node follows with τ of 47 us on the static node and 10 us on the band node, and each release steps the ring by −0.05 % (0.17 LSB at code 32). The plant's tables are those of the settled filters, so a bypassed band node runs the ring 0.8 % faster, and a released one drifts back to the table, the largest shift that ringdac measured. The search and lock therefore see the shorted ring, as in the circuit, and the judge of every calibration takes the nearest band on it. The cold-start case runs its plant's ring at 0.985 of the nominal tables, so that its lock lies near code 57 of band 5 and a centring move follows. Every case also fails if either bypass is high on an edge in lock.

Three scratch copies of the controller with a wrong sequence were run as a check (not kept). With `bypass_band` falling with `ring_rst`, so that the search counts on a lagging node, the bench reported 11 failures of 56 (at N = 8 the search took band 7 instead of 1). With `bypass_band` not raised for a go or a band move, it reported 39, among them 18 of the 20 moves between points with no lock within 400 cycles. With `bypass_static` falling three edges after the reset synchroniser, before the bias had settled, it reported 48.

The plants are in `tests/cases/logic_*.toml`: the architecture's budgets (310 MHz at band 0 code 0, g = 1.14, F = 20 %), and the same table scaled by 0.89 and by 1.12 with bands 0 and 7 moved 2 % towards each other. The cases are listed in `tests/cases/logic_cases.toml`. The bench prints one line for each case, with a line under a sweep's case for each target that fails, and then `failures`, `cases`, `relock_worst_us`, `restart_relock_worst_us`, the gear cases' worst lock and 0.5 % settling times (`gear_far_preset_lock_worst_us` and so on) and `cpu_s`. It exits non-zero when a simulator does not run or a case has no result, and a failing case counts in `failures`.

The gear cases also check the model against the RTL. On the edge that takes the go write, the bench copies the plant and starts a `Sequencer` of `rakkel.model` on the copy. Given the same controls the copy moves exactly as the plant does, so the Sequencer's controls and lock flag must equal the controller's on every edge until lock. A Sequencer that engaged on the fourth step in place of the third, run once as a check (not kept), failed the far-preset case on three edges of each relock.

| case | plant | checks | result |
|---|---|---|---|
| calibration at N = 8 to 16 | each of the three | search took the nearest code-32 band, lock, no cal_fail, stored band and code equal those in use, code within 9 to 54 unless no band lies beyond, 64 cycles of lock at N·50 MHz within 0.1 % | 15 pass; the centring move was taken at N = 14 and 16 on the nominal plant and N = 14 on the slow one, and skipped at N = 16 on the slow one (band 7, code 57) |
| ordered moves between the five points | nominal | relock within 3 us, no loss of lock, no band move, 64 cycles of lock | 20 pass, relock 0.82 to 0.92 us |
| 0.5 % and 1 % above band 7 at code 63 (N = 16) | nominal, scaled | cal_fail, not locked, ends and stays in band 7, no step between 0 and 7 after the loop closes | pass, after 851 and 844 cycles |
| 0.5 % and 1 % below band 0 at code 0 (N = 8) | nominal, scaled | as above in band 0 | pass, after 285 and 281 cycles |
| 600 MHz midway between the code-32 points of bands 4 and 5 | nominal, scaled | a calibration that searched band 4 or 5 | pass: band 4, centred to band 5 code 11 |
| ring 10 % slow after lock at 600 MHz | nominal | loss of lock, band up, relock at 600 MHz | pass: loss of lock 208 cycles after the jump, relock in band 5 2.6 us later |
| point stored at code 54, ring then 5 % slow (C1) | nominal, scaled | failed lock by saturation, band up, lock, no cal_fail | pass: band 5 after 288 cycles |
| band 0 code 0 at 392 MHz, N = 8 (C2) | nominal, scaled | lock kept in band 0 below code 9, no move, no cal_fail | pass: band 0 code 8 |
| 800 MHz at code 62.25 of band 7 (L8) | nominal, scaled | lock, no loss of lock over 600 cycles | pass: code 63 in 313 of the 600 cycles |
| FB 0 to 150 ps from REF, after, before and alternating (R3) | nominal | no loss of lock and no drop of lock over 10,000 cycles | pass |
| band-search count, FB 40 to 60 MHz (R3) | nominal, with FB from the bench | 101 frequencies in steps of 0.2 MHz with a random start phase (seed 3), and the 25 that fit a whole number of FB periods into the window with an FB edge within 3 ps of its first and last REF edge. Each 64-cycle count must equal the FB edges driven between the two REF edges it was read on, or lie within one of it where an FB edge is within 3 ps of either, and lie less than 2 from f·1.28 us | pass: 533 windows, 103 with an FB edge next to a window edge, 16 counts one short and 12 one over |
| 200 targets over the bands' range (R4) | nominal, and the scaled plants' band gains | band-table frequencies log-spaced from 357 to 899 MHz (400 MHz on a ring scaled 1.12 to 800 MHz on one scaled 0.89), each run at an N that puts its ring scale within 0.89 to 1.12. Each is calibrated with the checks of the calibration row, with no loss of lock, then relocked twice from its stored point with FB 5 ns late and 5 ns early at the first comparison: lock within 3 us in the stored band, no loss of lock, no P = 1, 64 cycles at the target within 0.1 % | pass on both. Stored codes 9 to 54, and 10 to 57 with the spread (band 7 above 54 three times), after 18 and 15 centring moves. Relock 0.86 to 1.66 us, over 1.5 us in 78 and 72 of the 400 relocks |
| relock to a preset 48 codes above and 48 below the lock at N = 12 | fast | one stretch of P = 1 that starts after the release and ends before the edge ahead of lock, within 0.5 % and locked within 3 us, no band move, no loss of lock, 64 cycles of lock, the model Sequencer equal on every edge | pass: P = 1 on edges 18 to 55 and 16 to 55, within 0.5 % after 1.14 us, lock after 2.40 and 2.26 us |
| relock to presets 4 codes either side of the lock at N = 12, FB 3 ns late and early | fast | no P = 1, lock, no band move, no loss of lock, the model Sequencer equal on every edge | pass: lock after 1.32 to 1.52 us |
| register read-back | nominal | straps, OP1 to OP4, CTRL, STATUS and an unmapped address read back, no write without go moves the loop | pass, 11 reads |
| sequence | nominal | ring_rst at 256, release at 260, then a go: hold, load and div_rst rise on edge 1 with the new point and P = 4, fall together on edge 5, lock 32 or more cycles later with the code within ±2, psel to P in lock on the lock edge, as in `SEQUENCE` | pass, lock 46 edges after the write |
| calibration at N = 14 from reset, through the filtered nodes | nominal | the calibration row's checks with one centring move, `bypass_static` high to edge 258 and low from edge 259 (before the search's first count), `bypass_band` high with hold and for 8 edges after each release, the static release moving the ring by less than a quarter LSB | pass: search took band 5, centred to band 6 code 9, static release −0.17 LSB |
| ring 10 % slow after lock at 600 MHz, through the filtered nodes | nominal | loss of lock, one band move up, lock within 3 us of the move, 64 cycles at 600 MHz within 0.1 %, both bypass checks | pass: band 4 to 5, `bypass_band` on edges 0 to 11 of the move, lock 2.58 us after it |
| mode changes from N = 8 to 16 and back, through the filtered nodes | nominal | `bypass_band` high on edges 1 to 12 after the write and low from edge 13, lock within 3 us in the point's band, no band move, 64 cycles of lock, both bypass checks | pass: bands 1 and 6, lock after 0.92 us each way |
| ring 10 % slow after lock at 600 MHz, then 6 % fast after the relock, in turn, 200 cycles into every lock (N10) | nominal | locks in band 4, 5 and 4, then `cal_fail` in band 4 on the third loss; for 400 cycles after it `cal_fail` and loss of lock stay set, busy and lock low, no hold and no band move | pass |
| the same steps 1100 cycles into every lock (N10) | nominal | each of three losses moves the band (4, 5, 4, 5), no `cal_fail`, 64 cycles of lock at 600 MHz within 0.1 % | pass |
| reset | none | no X or Z on any output | pass, 0 in 608 checked cycles |

The controller before the bound on band moves fails the first of the two N10 cases (bands 4, 5, 4 and 5 with no `cal_fail`, run as a check with the earlier RTL) and passes the second.

In the `.ci/run` of commit 1221719 all 58 cases passed in 144 CPU s, and the inverted band search failed 38 of them. The whole bench (56 cases at the time) took 125 to 127 s of CPU time in three runs by hand on a loaded machine, nearly all of it in the two sweeps, where the bench before the bypasses (53 cases) took 118 s alongside them. With the band search's comparison inverted (`tests/faults/logic_band_search_inverted.patch`) the bench reported 38 failures of 56, with 192 and 193 of the 200 targets failing in the two sweeps.
