# Phase-domain model

The loop is judged on bandwidth, phase margin, relock and limit cycle by a model rather than by transistors, because a full settle of the transistor loop takes far longer than CI allows. `rakkel/model.py` is that model. It follows the loop equations of the architecture: the sampled count law of the detector and counter, the proportional step switched by UP and DN, the lags of the tail path, and a divider that counts ring edges. `rakkel/fit.py` fits its parameters from block simulations at one corner, and `benches/model.py` runs the fit and the model's sweeps and prints the figures that signoff judges. The logic bench uses the same model as the plant around the controller, and the loop bench calls the fit.

## Time-domain model

The plant advances one REF period per call. Within a period the ring's frequency is the response of two first-order lags to a drive that is constant between events,

f_drive = f_table(band, code) · s · g_band · (1 + α_up·UP − α_dn·DN),

where f_table is the fitted band table, interpolated linearly between measured codes, s is the ring scale and g_band the band-gain spread that the logic bench sets to cover the corners. The drive passes through τ and then a second lag, so the ring's phase has a closed form between events, and each FB edge is found by root-finding on it. FB periods of a held code come out within 0.1 ps of N/f (the plant's test checks this), so the count law sees the true sub-picosecond errors near lock.

The events of one period are these:

| time in the period | event |
|---|---|
| 0 | REF rising edge, seen by the detector with the previous period's hold |
| 0.2 ns (control_delay) | the new controls take effect |
| T/2 | the code and the saturation flags are sampled (the Cycle's code) |
| any | FB edges, ends of UP and DN, MODIFY counts |

The detector pairs edges as a tri-state PFD. The first edge of a pair starts an error and latches DIR, and the second ends it. UP or DN is high for the whole error, whatever its size, and the error gives

pulses = 1 + floor((|e| − t_dz) / T_g) for |e| > t_dz, and none otherwise.

Pulse k is counted at start + t_first + k·T_g, where t_first is the delay from the error's start to the falling edge of the first MODIFY pulse. An error that outlasts a REF period keeps counting, so far from lock the detector acts as a frequency detector. hold clears the detector and any pending counts, and load holds the counter at the preset with its pre-counter cleared.

The counter is the one in the counter's page: four pre-counter bits modulo 16 below a 6-bit code, code = floor(count/P), P = 1, 4 or 16 by psel, and counts into 63 or 0 dropped while the pre-counter still moves. From a load, P up pulses give the first step up, but one down pulse gives the first step down.

The divider restarts on the fall of div_rst. Its first FB edge follows the N-th ring rising edge after the release by the divider's delay, and every later one follows N ring edges after the previous. ring_rst stops the ring's phase half a cycle before a rising edge.

### The ring's control

The ring does not follow its tail current directly. At a fixed load bias vbp it answers a fractional step u of the tail current with d·u, and the replica then moves vbp to bring the net to about +1. The plant carries this as

y(s) = [d + (1 − d)·g·F(s) + (1 − d)·(1 − g)·S(s)] · u,

after τ and the second lag, where g is the feed-forward ratio onto vbp, F(s) the feed-forward's own pole and S(s) a slow servo that trims the static error. It is computed in the form y = 1 + c_f·(F − 1) + c_s·(S − 1), with c_f = (1 − d)·g and c_s = (1 − d)·(1 − g), so a fast path without its own pole and g = 1 add nothing, and the plant gives exactly the fitted response. That is the default, because the fit measures the ring on its DAC with today's replica in place, and its second lag already holds the replica pole. A feed-forward pole is given only to study a slower path than the one measured (for example the 30 MHz of the design review), and a ratio g off 1 without a servo leaves the static error in place. Where the proportional step is fed forward apart from the code (`feed_forward_alpha`), the plant splits the drive into the code's and the step's shares by superposition on the same lags and gives each its own ratio.

With d = −1.9, the code's step not fed forward (g = 0), the α step fed forward and a 200 kHz servo, every code step first goes the wrong way for the servo's time constant, and the limit cycle of the nominal set at 800 MHz visits 15 codes (22 to 24 ps) against 1 with a fast feed-forward. A 500 kHz servo gives 5 to 7 codes. The typ set of tests/cases gives 17 to 18 codes, and still 14 to 16 with the fitted d of −0.39 and 11 to 13 with d = 0, because the code's step then waits for the servo whatever the sign of d. The model's test checks that such a structure visits at least ten codes, so the limit-cycle sweep would catch it.

Each band change can also leave part of its frequency step behind for a while (`band_lag`, `band_lag_time`, `band_lag_bits`). The plant then starts from the table of a band whose lagging bits are still at their old levels and decays to the new band with the given time constant, on top of τ and the second lag.

### Cold start and filtered references

`cold_start(params, n, reference, release)` runs the controller's start-up as the plant sees it: ring_rst and hold for 256 cycles, a band search at code 32 that counts FB over 64 cycles after 16 settling cycles in each band from 0 up and stops at the first count of 64 or more, and then a go into the nearest band from code 32 with the Sequencer's hold, release, gear and lock window. It has no centring move and no failed-lock handling.

The optional `ReferenceFilter` is a node in front of the drive that scales it by its level, discharged at power-up. Its time constant is `bypassed_tau` (100 ns) while its bypass is closed and `released_tau` (a 3.5 kHz low-pass, 45 µs) once it opens, and opening the bypass moves it by `release_step`, which the design keeps within a quarter of an LSB and the plant refuses above that. A band-dependent node keeps its old band's level when the band moves. `release` opens the bypass at power-up (never bypassed), as ring_rst falls before the band search, or as the loop closes after it. The design's sequence is the second for a static reference and the third for a band-dependent node, and both find the nearest band and lock at N = 8 and 16 with the nominal set. A static filter released from power-up is still below a third of its level at band 7, so no count reaches 64, the search takes band 7 and the loop does not lock. A band-dependent node released before the search holds each band near the one before it, and the search ends in a wrong band.

### Interface

| call or field | meaning |
|---|---|
| `Parameters.nominal()` | architecture budgets: 310 MHz at band 0 code 0, band ratio 1.14, fine span 20 %, α 0.17, T_g 10 ns, t_dz 40 ps, τ 27.5 ns |
| `Parameters.load(path)`, `save(path)` | TOML, SI units; fitted sets are in tests/cases/model_typ.toml, model_slow.toml and model_fast.toml |
| `Plant(params, seed=1)` | ring at band 0 code 32, divider held; the seed sets the ring's starting phase |
| `plant.advance(Controls(...))` | one REF period, returns a Cycle |
| `Controls` | band, preset, load, psel, hold, msel, ring_rst, div_rst, in the RTL's encodings |
| `Cycle.fb_edges` | FB rising edges in the period, seconds after its REF edge |
| `Cycle.code`, `sat_hi`, `sat_lo` | counter state at the REF falling edge |
| `Cycle.frequency` | mean ring frequency over the period |
| `Cycle.phase_error` | FB minus REF of the pair that contains this period's REF edge, NaN if there is none within the period |
| `SEQUENCE` | hold, load and div_rst rise on edge 1 after go and fall on edge 5; lock after 32 agreed cycles within a window of five codes |
| `GEAR` | the acquisition gear's constants: three steps one way, each at most two periods after the one before, engage P = 1 for at most 64 periods, where a step is a sample difference of one or two codes |
| `Sequencer(plant, p_lock, gear=True)` | the controller's mode change, acquisition gear and lock window, edge for edge; used by the model's own sweeps and checked against the RTL by the logic bench |
| `sequencer.gear_edges` | ("engage" or "release", edge after go) of the last go |
| `plant.set_start_error(phase, frequency=0)` | the first FB edge after the next divider release comes `phase` seconds after the following REF edge (negative: before it), and the ring runs the fraction `frequency` off its band table from now on |
| `Parameters.direct`, `feed_forward`, `feed_forward_alpha`, `feed_forward_pole`, `servo_pole` | d, g, the α step's own g (negative: the same g), F's pole and S's pole in Hz, 0 for none; defaults −0.39, 1, −1, 0, 0 |
| `Parameters.band_lag`, `band_lag_time`, `band_lag_bits` | share of a band change's step that lags, its time constant and the band bits it applies to; defaults 0, 200 ns, all bits |
| `cold_start(params, n, reference=None, release=None)` | start-up, band search and first lock; returns the band, the search counts, lock, lock edge, code and the mean frequency of the last 32 periods |
| `ReferenceFilter`, `plant.attach_filter(...)`, `plant.set_bypass(...)` | a filtered reference and its bypass, as above |

`plant.params.ring_scale` can be changed between calls to model a frequency jump.

The Sequencer samples the code in the middle of each period into two flops, as the controller does on REF's falling edge. A code counts once two samples in a row agree, so an edge acts on the agreed code of the period before last, and the gear's steps are differences of the same two samples. It follows the controller's acquisition gear (see the controller's page) with the same edges, so its relock times include the gear. An earlier Sequencer acted on samples one period younger than the controller's. Moving it to the controller's edge changed no figure of the fast corner's relock sweep.

## Linear part

Near lock the count law is bang-bang, but its small-signal average is

L(s) = (α/T) · (s + ω_z)/s² · e^(−sT/2) / ((1 + sτ)(1 + s/ω_2)), with ω_z = ε/(P·α·T_g).

The proportional term is α/T because an UP pulse of width e raises the frequency by α for e, which moves the next FB edge by α·e once a period. Each error gives e/T_g counts on average, and P counts move the frequency by ε, which gives the integral term. ω_2 is the fitted second lag of the proportional path. Bandwidth is the −3 dB point of L/(1 + L), and phase margin is 180° plus the phase of L where |L| = 1. A loop with α = 0.01 and neither zero nor lags is first order with a bandwidth of α/(2πT) = 79.6 kHz, which the model's test checks to 1 %.

The ring's control enters as R(s) = 1 + c_f·(F − 1) + c_s·(S − 1) on the integral path and R_α(s), the step's own, on the proportional path, so L(s) = (α/T)·(s·R_α + ω_z·R)/s² · e^(−sT/2)/((1 + sτ)(1 + s/ω_2)). Both are 1 for the fitted circuit. With g off 1 and no servo both paths scale by d + (1 − d)·g, so a ratio 5 % off moves α and ε by 5 %·(1 − d).

For the noise estimate the model gives two transfers, both functions of frequency in Hz: `error_transfer(f)` = 1/(1 + L), the output phase per unit of the free-running ring's phase, and `vco_transfer(f)`, the output timing in seconds per unit of fractional frequency modulation at vtail, which carries the replica pole but not τ, because noise taken at vtail already has the master's own filtering.

## Fit

`fit.corner_parameters(ctx)` runs every block simulation itself, with at most two ngspice runs at a time, in a folder `model_fit` below the bench's own.

| parameter | how it is fitted | run |
|---|---|---|
| t_dz | larger of the two dead zones, bisected to 1 ps as the detector bench does | detector decks |
| T_g, pulse gain | MODIFY period and pulse count in a 45 ns error | detector gain deck |
| t_first | first MODIFY falling edge after the error's start in the same run | detector gain deck |
| band table | ring on its DAC with the PLL's ck load, codes 0, 32 and 63 of every band, frequency from rising edges 20 to 32 after a kick from the balanced point | ringdac circuit |
| ε | the two codes either side of each operating point's lock, after a band search on the table (nearest code-32 point, then one move if the code is outside 9 to 54) | ringdac circuit |
| α_up, α_dn, τ, second lag | ring on its DAC at each lock code with UP held for 80 ns and then DN for 80 ns; each period's frequency is fitted by least squares to the period mean of two lags | ringdac circuit |
| replica pole, ring gain | AC of vbp against vtail, and the ring's frequency step for a 17 % step of the master | ring_step circuit |
| direct term d | the same step with vbp held by twenty 100u by 100u cap_cmim to VDD in a copy of the ring block, corrected for the little that vbp still moves (d + k·Δvbp solved against the free step) | ring_step circuit |
| divider delay | ck edge to FB at N = 16 after a release between two ck edges | loop bench's divider deck |

A single lag fitted the step badly. A hold of 400 ns at slow (N = 16), run once from a scratch script, showed the frequency still 1.5 % short of its final value after 80 ns, which a single τ of 21 ns read as an α 8 % too high. Two lags fitted to the 80 ns holds agree with the 400 ns hold to 2 %, and at 800 MHz the fitted pair is close to two equal lags of about 10 ns at every corner, rather than one lag of 25 ns. The plant and the linear part both use the pair.

## Sweeps of the model bench

The relock sweep runs all 20 ordered moves between N = 8, 10, 12, 14 and 16 with the controller's sequence, acquisition gear included. Each move starts from a lock at the first point and takes its time from the REF edge of the go write until every later REF period's mean frequency stays within 0.5 % of the target, and, separately, until every FB edge stays within 1 ns of its REF edge. Presets come from tests/cases/model_presets.toml, which the model bench writes at typ with `--presets-out` from a band search and lock of the fitted model. They are applied at every corner, except that a band that cannot reach its target at that corner is replaced by the corner's own band search and lock (`presets_replaced`). At slow and fast a typ preset can therefore sit tens of codes from the lock, which is harder than a chip calibrated at its own corner ever sees, so the bench also prints the worst move from the corner's own presets (`relock_own_max_us`). The sweep is repeated with every preset 10 and 20 codes off in both directions, so that the integral path has to do the work.

The bench also takes L(s) at every point and both P with the feed-forward ratio at 0.95 and 1.05 and the fitted d, and prints the range of bandwidth and the lowest phase margin at each (`bw_min_ff_low_mhz`, `bw_max_ff_low_mhz`, `pm_min_ff_low_deg` and the same for `high`) and over both (`bw_min_ff_mhz`, `bw_max_ff_mhz`, `pm_min_ff_deg`). The relock sweep is run a second time with the DAC's band-change lag measured at slow (band0's share of each band step, 200 ns), at every corner, and its worst move is `relock_band_lag_max_us` (`relock_band_lag_fb_max_us` to FB within 1 ns).

The limit-cycle sweep places the target at ten fractions of a code at each operating point, by the ring scale, and starts from the lower code, the upper code and the lower code with the pre-counter at half, with P = 16 from the release. After 150 cycles it takes the peak-to-peak period of every ring cycle over 300 REF cycles, and the code span over the same cycles. The jitter figure is that of the 800 MHz point, and the `_all` figures are the worst over the five points.

## Results

The figures below are from the model bench in the `.ci/run` of commit c299fcc, run "model" at each corner, with the proportional branch 10 % stronger than in the first runs of this bench and the acquisition gear in the controller and the Sequencer. The jitter figures come from the noise estimate at typ only.

| figure | typ | slow | fast |
|---|---|---|---|
| bw_min_mhz (limit ≥ 1.5) | 2.33 | 1.53 | 2.64 |
| bw_max_mhz (limit ≤ 3) | 2.77 | 1.87 | 2.94 |
| pm_min_deg (limit ≥ 50) | 68.7 | 69.4 | 66.5 |
| relock_max_us (limit ≤ 3, stretch 1.5), worst move over stored and offset presets | 0.34, N 14 to 8 | 1.30, N 14 to 10 | 1.26, N 8 to 16 |
| relock_stored_max_us, presets as stored | 0.34 | 0.34 | 1.18 |
| relock_fb_max_us | 0.22 | 1.98 | 2.68 |
| relock_preset_off_max_us | 0.32 | 1.30 | 1.26 |
| relock_preset_off_fb_max_us | 1.62 | 2.74 | 2.92 |
| relock_own_max_us | 0.32 | 0.34 | 0.30 |
| presets_replaced | 0 | 2 | 2 |
| limit_cycle_jitter_pp_ps at 800 MHz | 5.72 | 4.05 | 6.71 |
| limit_cycle_jitter_pp_all_ps | 9.75 | 7.70 | 12.91 |
| limit_cycle_code_span, all points | 1 | 1 | 1 |
| alpha_up / alpha_dn, mean | 0.212 / 0.200 | 0.148 / 0.153 | 0.222 / 0.216 |
| alpha over the points | 0.185 to 0.221 | 0.140 to 0.157 | 0.211 to 0.227 |
| epsilon, mean and range (%) | 0.306, 0.273 to 0.350 | 0.225, 0.219 to 0.235 | 0.323, 0.306 to 0.354 |
| t_dz_ps | 31 | 41 | 22 |
| t_g_ns | 10.10 | 9.18 | 9.98 |
| first_pulse_ns | 5.82 | 5.75 | 5.51 |
| tau, 400 to 800 MHz (ns) | 19.1 to 10.5 | 27.3 to 10.1 | 15.5 to 10.0 |
| replica_pole_mhz | 87.9 | 98.4 | 89.1 |
| ring_gain | 0.99 | 0.68 | 0.96 |
| divider_delay_ps | 314 | 438 | 227 |
| jitter_rms_ps (limit ≤ 15, typ only): ring, DAC | 138 (fails): 19.1, 136.8 | | |
| supply_ps_per_mv | 4.70 | | |
| CPU (fit, noise, total) | 611 s, 309 s, 938 s | 596 s, none, 615 s | 644 s, none, 664 s |

The fitted parameters in tests/cases/model_typ.toml, model_slow.toml and model_fast.toml were copied from the first runs of this bench, before the proportional branch was widened, and serve the logic bench and the tests as fixed inputs. Their alphas are about 10 % smaller than the figures above. The presets, stored at typ by the same first run, are

| N | 8 | 10 | 12 | 14 | 16 |
|---|---|---|---|---|---|
| band, preset (typ) | 1, 47 | 3, 34 | 4, 50 | 6, 11 | 6, 52 |

Only the jitter row fails. It is ten times its limit and is set by the DAC and bias noise through vtail, which the noise page covers. The slow corner's bandwidth had failed at 1.34 MHz because the ring's own gain at slow makes α about 25 % smaller than at typ (see the note on the proportional step at the slow corner), and the fast corner's relock had failed at 3.16 us with the typ presets, which lie up to 48 codes from the fast lock, until the acquisition gear (see the notes on relock from typ presets and on the acquisition gear). Every move declared lock, no move failed to settle within 500 cycles, and the limit cycle stays within two codes at every point and corner.

### The ring's control, by hand

The model bench was run by hand at typ on the schematic before and after the ring's control and the band lag went into the model (runs `/work/runs/model/before_typ` and `after_typ`). Every figure printed before is the same to its last digit after, so the plant and L(s) give the fitted response exactly with g = 1 and no feed-forward pole. The changed bench was also run at slow and fast (`after_slow`, `after_fast`). The new figures are these:

| figure | typ | slow | fast |
|---|---|---|---|
| ring_direct, d from the held-vbp step | −0.39 | −0.26 | −0.36 |
| bw_min_mhz / bw_max_mhz, g = 1 | 2.13 / 2.55 | 2.00 / 2.11 | 1.98 / 2.40 |
| bw_min_ff_low_mhz / bw_max_ff_low_mhz, g = 0.95 | 1.92 / 2.30 | 1.82 / 1.93 | 1.80 / 2.18 |
| bw_min_ff_high_mhz / bw_max_ff_high_mhz, g = 1.05 | 2.34 / 2.81 | 2.18 / 2.30 | 2.17 / 2.62 |
| pm_min_ff_low_deg / pm_min_ff_high_deg | 71.2 / 69.2 | 69.3 / 67.3 | 73.2 / 71.6 |
| relock_max_us, without the band lag | 0.36 | 1.26 | 0.32 |
| relock_band_lag_max_us | 1.04 | 1.42 | 1.18 |
| relock_band_lag_fb_max_us (relock_fb_max_us without the lag) | 2.62 (1.02) | 2.76 (2.68) | 2.42 (1.20) |

Every move of the lagging sweep locked and settled. The fit's d of −0.39 at typ is much smaller than the −1.9 that the architecture took for the first replica. The typ set of `after_typ` with d = −1.9 gives 1.71 to 3.11 MHz over the feed-forward sweep, so the bandwidth row would fail at g = 1.05.

## Planted fault

tests/faults/dac_tail_half_proportional.patch halves the proportional legs of dac_tail (4.4u in each of the up and dn legs instead of 8.8u, with the always-on leg made up to keep the DAC sum). In the `.ci/run` of commit c299fcc signoff applied it to a copy and the model bench gave bw_min_mhz = 0.95, 0.69 and 1.06 at typ, slow and fast, with a mean α of 0.103, 0.075 and 0.110, so `bandwidth_low` caught it at every corner.

## What the model leaves out

The plant has no noise, so its limit cycle is that of a noiseless loop. The PFD's reset pulse, the spread of the dead zone between UP and DN and the MODIFY ring's restart delay are not in it, and τ and the second lag are interpolated over the operating points by frequency rather than taken at each band and code. The Sequencer's lock window and gear match the controller edge for edge in the logic bench's gear cases, but the Sequencer has no failed lock, loss of lock or centring of its own, and only `cold_start` runs a band search. `vco_transfer` does not carry the ring's control paths, and the feed-forward sweep takes the fitted d with no servo, which leaves a static error of 5 %·(1 − d) on the integral path as well.
