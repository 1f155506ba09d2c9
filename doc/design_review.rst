Design review
=============

The plan was reviewed before any circuit was drawn, and then again for four cases that a second reading found. Each row gives the failing case in short, how severe it is, what the design does about it, and the run or part that covers it. Runs named here are benches in ``benches/``; those that signoff runs print their figures under the bench's name. Where the part that covers a finding is not built yet, the row says so and the item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - With alpha 0.19, epsilon 0.35 % and one count a cycle, the limit cycle walked over codes 31 to 34 and the period jitter reached 18 to 22 ps.
     - high
     - Up/down pre-counter ahead of the code (P = 4 while acquiring, 16 in lock), about 25 ns on the tail master node, alpha 0.17 and an LSB of about 0.33 %. Alpha is now about 0.21 at typ (0.15 at slow), to hold the smallest bandwidth at slow, and the controller drops to P = 1 only while the code walks one way at the detector's top rate.
     - ``model`` sweeps the target over ten fractions of a code and three start states at each operating point, with P = 16, and prints the worst period jitter and code span: 5.7, 4.1 and 6.7 ps at 800 MHz and 9.7, 7.7 and 12.9 ps over all five points at typ, slow and fast in the ``.ci/run`` of commit c299fcc, always within two codes. The ``loop`` transistor run starts on the upper code of the limit cycle and shows a step each way at every corner; its period jitter was 12.75 and 30.66 ps at typ and fast until the fine DAC's off currents went to a dump node at the sum voltage, was 8.91, 8.72 and 11.81 ps with the dump node, and is 10.06, 8.89 and 8.12 ps in the ``.ci/run`` of commit c299fcc with the wider proportional branch and dummy switches on the DAC's sum node (see the code-step and dummy-switch notes).
   * - R2
     - A linear model and the count law differed by 62 % of a 1 ns phase step.
     - high
     - The model is the sampled count law, with the linear part used only for bandwidth and phase margin.
     - The model (``rakkel/model.py``) is the sampled count law with two fitted lags; bandwidth and phase margin come from its linear part. ``loop`` prints ``model_error_pct``, the model against the settling run's FB error on every REF cycle of the first 1.5 us after the loop closes, as a share of the 3 ns start error: 7.0, 14.3 and 4.5 % at typ, slow and fast in the ``.ci/run`` of commit c299fcc (see the note on model agreement at slow). The relock sweep of ``model`` repeats every move with presets 10 and 20 codes off, and ``relock_max_us`` is the worst of all of them.
   * - R3
     - FB sampled on REF aliases (53 MHz reads as 3 MHz), and the code moves just after the REF edge that samples it.
     - high
     - FB clocks a Gray counter that REF reads through two flops. Code and saturation are sampled on REF's falling edge and used only when two samples agree.
     - ``rtl/rakkel_ctrl.sv``; ``ctrl_smoke`` at typ, slow and fast, the ``loop`` settling run through d_cosim, and the ``logic`` cases with FB 0 to 150 ps from REF in both orders over 10,000 cycles (no loss of lock) and the band-search count with FB from 40 to 60 MHz. The ``flow`` bench times the crossing on the routed controller: FB at 6 ns, the Gray count into the first synchroniser flop bounded by one FB period, in the ``flow`` bench of the clean-clone ``.ci/run`` of commit 1221719, with no setup path between the clocks worse than the 2.63 ns of the half-period path inside REF at slow.
   * - R4
     - Band search at code 32 put a third of the targets beyond code 63.
     - medium
     - Nearest code-32 count, then a move of one band when the locked code is outside 9 to 54.
     - ``logic``: calibration at every N on the nominal, slow and fast plants, a target on a band boundary, and a sweep of log-spaced targets with ring scale 0.89 to 1.12 whose stored codes must lie within 9 to 54.
   * - R5
     - The divider held in reset missed FB edges and tripped loss of lock on every mode change.
     - medium
     - Loss of lock is blanked from hold until lock is declared.
     - ``logic``: all 20 ordered moves between the five points with the controller's own sequence, with no loss-of-lock event. ``model`` times the same 20 moves at each corner, from the presets stored at typ and from them 10 and 20 codes off (``relock_max_us``: 0.34, 1.30 and 1.26 us at typ, slow and fast in the ``.ci/run`` of commit c299fcc).
   * - R6
     - Band stepping wrapped from 7 to 0 and cal_fail had a blind zone.
     - medium
     - Bands stop at 0 and 7; a move past either end or two failed moves set cal_fail.
     - ``logic``: targets 0.5 % and 1 % above band 7 and below band 0 set cal_fail with no band wrap.
   * - R7
     - The replica loop sits in the frequency path; a 5 MHz replica pole cut the phase margin to 44 degrees.
     - medium
     - Replica pole above 30 MHz at every corner, 0.5 pF on vbp against peaking at slow.
     - ``ring_step``: a 2 ns alpha pulse and a 20 ns tail step give a replica pole of 88, 98 and 89 MHz and a settling of 8.4, 9.5 and 8.6 ns at typ, slow and fast. ``model`` fits the tail path as two lags and the replica pole from an AC run, and carries both in its bandwidth and phase margin.
   * - R8
     - DIR and the first MODIFY edge raced, so the first count could take a stale direction.
     - medium
     - The catch flip-flop that sees the leading edge both sets DIR and starts the MODIFY ring, and the counter counts on MODIFY's falling edge.
     - ``detector_counter`` at slow: errors of alternating sign at t_dz + 10 ps and t_dz + 100 ps with P = 1 moved the code 32 to 33 and back on every cycle.
   * - R9
     - The band plan had no allowance for extraction.
     - medium
     - Coverage is to be budgeted on the extracted ring.
     - Not built yet: the ring is not drawn (pending: ring layout). The ``ringdac`` rows are judged on the schematic until then.
   * - R10
     - Kit gates are 1.4 to 1.5 times slower at slow, so 40 ps at typ becomes 56 to 60 ps.
     - medium
     - The leading error edge is caught by a flip-flop clocked from its own side, so the dead zone is about 31 ps at typ and 43 ps at slow.
     - ``detector`` at typ, slow and fast for both signs, and on eight fixed-seed mismatch samples at typ.
   * - R11
     - CI time did not close, and ten reference cycles are shorter than a limit cycle.
     - medium
     - CPU time is measured for every bench, and the transistor run starts where a code change comes first.
     - Each bench prints ``cpu_s``, and the datasheet records them by corner. The first whole CI run took 2,332 s on 8 cores. After the repairs of the first loop's review it took 840 s, with 5,123 CPU seconds in the benches and about 1,200 in the loop bench at each corner.
   * - R12
     - The ring's phase noise was optimistic for the 10 ps stretch row.
     - low
     - Twice minimum length in the pair and loads, light starving.
     - ``model`` at typ runs the estimate of ``rakkel/noise.py`` from .noise and the impulse sensitivity function. The ring gives L(1 MHz) of -84.7 dBc/Hz against -98 and 22 ps in the loop against 5.5 ps, and the DAC and bias give 144 ps against 2 ps, so the row fails (pending: jitter_rms). The causes and the attempts are in the noise notes.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - C1
     - A stored point at code 54 reloads after the supply fell from 1.26 to 1.14 V. The code runs to 63 and stays saturated, lock is never declared and loss of lock is still blanked, so the controller stays busy with no cal_fail.
     - medium
     - The controller must blank only the FB-count test before lock, and must treat saturation that lasts a set number of cycles, or an acquisition timeout, as a failed lock that moves the band in the saturated direction.
     - ``logic``: a stored point whose code saturates before lock moves one band in the saturated direction and locks there.
   * - C2
     - At the fast corner the loop locks at 400 MHz in band 0 near code 6. The centring move has no band below, so the move past the end sets cal_fail although the loop had locked.
     - medium
     - The centring move is skipped, and the lock kept, when no band exists in that direction.
     - ``logic``: band 0 at 392 MHz and N = 8 keeps its lock in band 0 at code 7, with no cal_fail.
   * - C3
     - A transistor run of ten cycles sees one code change and prints about half of the limit cycle's peak-to-peak period jitter.
     - medium
     - A second short run that starts just before the opposite code change, with the figure taken over both runs.
     - The counter's state is now set by .ic on its latches with load low, so the ``loop`` transistor run starts above the lock with an empty pre-counter and shows a step each way inside its ten cycles at every corner (``transistor_code_up`` and ``transistor_code_down``).
   * - C4
     - No bench showed that the constant-gm bias starts, or that it settles within the 128-cycle reset (now 256 cycles).
     - medium
     - A start-up circuit that releases once the loop runs; the bias settles in 18, 22 and 13 reference cycles at typ, slow and fast, and 19 at slow and cold.
     - ``bias``: VDD ramps from zero in 1 us with the real DAC input and diode loads, and the bench fails unless all three currents settle.

Findings of the review of the first loop
----------------------------------------

The landed first loop was read and run again in a clean clone. Its findings are repairs to the loop bench, the controller's sequence and the set-up. Figures named here come from the ``loop`` bench at typ on the schematic, in the run recorded in the datasheet's loop table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - L1
     - The fit timed ring edges 4 to 12 after reset, while the ring's frequency still moved by 1 % for about 40 cycles, so the fit ran 1.0 % fast and the transistor run ended 0.9 % slow.
     - high
     - Every ring frequency in ``ringdac`` and in the loop's fit comes from rising edges 40 and later, and the fit averages vtail over the same edges. The fit's circuit carries the PLL's own ck load (tile buffer, 100 fF, wire and the divider held in reset), and codes next to the lock are measured as well, because an 8-code chord was 0.06 % off. The settling run's loads on vtail and iref_sw are the real ring, held in reset.
     - ``loop`` prints ``fit_error_pct``, the transistor run's own ring with hold high against the fit at the same vtail. The 0.141 % at fast came from the fit's coarser time step, and one deck at the transistor run's step now scales the fit table (see the fit time-step note). ``ringdac`` times edges 40 to 48.
   * - L2
     - The transistor run judged a ring just out of reset, whose first FB edge could fall anywhere in an output period.
     - high
     - The run starts from a snapshot of the ring on its DAC at the start code (every ring node and vtail at a rising ck edge after edge 48, as .ic), the ring runs 16 cycles with hold high, and the divider is released halfway between two known ck edges. REF is placed so that the first FB edge lands on the planned error.
     - ``loop`` measures the detector's own skew between REF and the divider's FB edge in a short deck and plans the first error 60 ps past the detector's zero; it prints ``transistor_first_error_ps`` against ``transistor_first_error_planned_ps``.
   * - L3
     - The settling run stopped on a collapsed time step at the MODIFY ring's slow threshold crossings.
     - high
     - Schmitt triggers of kit-sized transistors end both ramps of the MODIFY ring. They did not by themselves stop the collapses: the detector's decks step at most 0.2 ns, and the settling run steps at most 100 ps with rshunt=1e12, the only form of those tried (gear, damped trap, more iterations, 200 ps) that reached its end at every corner.
     - ``detector`` runs at trtol=1 with no retry. The ``loop`` bench fails when the settling run does not reach its end. The attempts are in the settling-run time-step note.
   * - L4
     - A healthy limit cycle missed the 0.05 % frequency window over 20 cycles.
     - medium
     - The settling run is judged over its last 40 cycles (every FB edge within 1 ns, mean frequency within 0.05 %). The ten-cycle transistor run is judged on every FB edge within 1 ns, N ck edges between FB edges and the direction of every counted pulse.
     - ``loop``: ``settle_locked``, ``transistor_locked``, ``transistor_count_ok`` and ``transistor_correction_ok``.
   * - L5
     - The period jitter of the first loop included the ring's start and a two-code pull-in.
     - medium
     - The run starts on the upper code with a cleared pre-counter, 60 ps past the dead zone on the DN side, and prints its code steps in each direction. Period jitter is taken over the whole judged window.
     - ``loop`` prints ``transistor_code_up`` and ``transistor_code_down``, and both are 1 at typ, slow and fast.
   * - L6
     - Chaining the runs took the loop bench to about an hour a corner.
     - medium
     - The transistor run goes beside the settling run. The loop bench's controller settles in 32 cycles, and the settling run stops 120 REF cycles after the loop closes. KLU is used in both transients.
     - ``loop`` prints the CPU time of each run (``fit_cpu_s``, ``model_fit_cpu_s``, ``settle_cpu_s``, ``snapshot_cpu_s``, ``detector_skew_cpu_s``, ``transistor_cpu_s``), about 30 CPU minutes a corner with the model's fit. The datasheet records them by corner.
   * - L7
     - At slow the ring's f_high is 6 % above 800 MHz, and overlap and pushing miss because the replica amplifier runs out of headroom.
     - medium
     - Belongs to the ring's layout: the ring is resized from its extracted gain with replica headroom at slow as a sizing condition.
     - A first cut of the present ring is drawn (``signoff/ring.toml``: zero DRC errors, LVS match). Its extracted frequency is 0.83 to 0.87 of the schematic's, and ``ring`` gives an f_high of 713.6 MHz at slow, so the resize is still to come (pending: ring layout, ring range high, band overlap, pushing).
   * - L8
     - A code at 63 or 0 counted as saturation in a healthy lock at slow, so lock was never declared.
     - medium
     - Saturation only after 16 agreed cycles at either end, and a band plan that puts 800 MHz at code 54 or below in band 7 and 400 MHz at code 9 or above in band 0.
     - ``ringdac`` prints ``code_800_band7`` and ``code_400_band0``. ``logic`` runs a target at code 62.25 in band 7, which locks with code 63 in 167 of 600 cycles and no loss of lock.
   * - L9
     - The fitted oscillator's FB edge fell on the solver's grid, so phase errors below about 40 ps were not resolved.
     - high
     - The fitted ring is an XSPICE oscillator with a ripple counter of T flip-flops, and fb_raw rises in 16 segments of 10 ps, each ending on a breakpoint, into the kit buffer.
     - ``test_fitted_oscillator_follows_its_table`` runs the settling deck's oscillator with vtail fixed and REF beating against it: FB periods within 0.5 ps of N/f (0.08 ps when written).
   * - L10
     - The loop closed one REF edge after the divider's release, so the detector's first comparison had the wrong sign.
     - high
     - The controller drops div_rst, load and hold on the same REF edge.
     - ``ctrl_smoke`` checks the three edges at 132, and ``logic`` checks the mode change's edges 1 and 5 after go against the model's sequence. ``loop`` prints ``settle_first_error_ps`` and ``settle_first_direction_ok``.
   * - L11
     - ``make test`` stopped on a fresh machine for want of pytest and scipy.
     - low
     - ``make test`` and ``make loop`` install requirements.txt behind a stamp, and .ci/run calls ``make test``.
     - .ci/run in a clean clone with an empty HOME.

Findings of the review of the loop at its corners
-------------------------------------------------

The loop with its first drawn ring was read and run again in a clean clone, with one noise and operating-point run of the ringdac circuit at typ and at slow transistors, 1.14 V and -40 C. Figures named "by hand" come from the benches run on the schematic outside CI, in the run folders that the notes name.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - N1
     - The random jitter estimate at typ is 138 to 162 ps, almost all of it from the ring's control (the replica 95 ps, the bias and DAC most of the rest), because every change of frequency goes through the replica.
     - high
     - Open, with the ring's own part and the replica's now within their budgets. The ring runs on current-source loads whose gate, vbp, is a diode fed by master copies, so the replica's amplifier is gone and vbp counts 1.0 ps at typ; the loads at twice the minimum length and four times the first cut's area take the ring's own part to 7.0 ps (note on the ring on current-source loads). The fine DAC's band reference sits behind a 7 kHz low-pass with its own bypass, and the master is two units. By hand at typ the stand-alone estimate went from 99.1 ps to 41.1, 26.9 and 22.3 ps over these three attempts, and the model bench of the clean-clone ``.ci/run`` of commit f4f20aa gives 19.8 ps at typ (ring 6.3, vtail path 18.7, replica and vbp 1.0), against 82.8 ps in that of commit ca3526d. What is left is the DAC tail's master, PMOS mirror and sum diode, after every filter, which need a lower gm/I than the headroom at slow now allows. The earlier attempts are in the notes on the control structure attempts and on the sizing attempt.
     - ``model`` prints the jitter by source (ring, vtail path, replica and vbp, bias core) at typ, and at slow and fast for information. ``jitter_rms`` stands in ``signoff/pending``.
   * - N2
     - At ss, 1.14 V and -40 C the 0.5u by 0.5u swing mirror passed 0.6 of its reference, the swing reference fell to 59 mV, the stage gain to 1.82 at band 7, and the ring stopped above band 1.
     - high
     - The swing mirror is a 4u by 4u device matched to its reference, and the stage gain at band 7 code 63 must be at least 2.5. By hand it is 4.31, 3.88 and 5.03 at typ, slow and fast, 5.02 at slow_cold and 4.03 at fast_hot, and the ring oscillates over every band at every point.
     - ``ringdac`` prints ``stage_gain_min`` at every corner and at both crossing rows (note on the ring's stage gain).
   * - N3
     - The frequency at one band and code spread by 2.24 over the crossings, against the 1.36 of the range plan.
     - high
     - Half of the bias core's resistor is rsil and the swing mirror is matched, which flattened the bias current over the signoff corners (20.4, 22.1 and 20.7 uA at typ, slow and fast) and brought the spread at band 7 code 63 to 1.74. It is not fixed. The diode loads clamp the swing at about 0.4 V, so the frequency follows the tail current and its 1/R squared corner, not the replica's swing reference. Three recorded attempts are in the note on the ring's frequency at the crossings, and the fix belongs with the replica's redesign.
     - The crossing rows of ``ringdac`` at slow_cold and fast_hot. ``range_high_slow_cold``, ``range_low_fast_hot`` and ``band_overlap_fast_hot`` stand in ``signoff/pending`` with their figures.
   * - N4
     - The bias core's PMOS mirrors had a V_SD of 0.153 V against a V_DSsat of 0.165 V at typ.
     - medium
     - The cascode-bias diode XM8 is four times longer, so the mirrors keep 233, 217 and 228 mV of margin at typ, slow and fast and 137 mV at slow_cold, by hand.
     - ``bias`` prints ``mirror_triode_margin_mv`` and the device that sets it (note on the bias mirrors' triode margin).
   * - N5
     - The first drawn ring runs at 0.83 to 0.87 of its schematic, and misses 800 MHz at slow extracted.
     - medium
     - Open until the next drawing. The loop's benches use the resized schematic, and the drawn first cut is checked in ``signoff/ring.toml`` against the replica it was drawn from (``layout/first_cut``). The band plan does not cover the extraction factor yet, because the corner spread alone uses up the range (N3).
     - ``signoff/ring.toml``; ``ring_layout`` and ``ring:spec:ring_range_high`` stand in ``signoff/pending``.
   * - N6
     - A band change disturbs the DAC for about 200 ns at slow, which the model did not hold.
     - medium
     - Measured on the ringdac circuit at slow with the band stepped at code 32: the frequency stays at the old band for about 80 ns and then settles with about 124 ns, and only band0's share of the step is slow (note on the DAC's band-change lag). The model's plant carries it as a band-change lag of band0's share with 200 ns, and the model bench's relock sweep runs every move again with it at every corner. By hand the longest relock to 0.5 % then rises from 0.36, 1.26 and 0.32 us to 1.04, 1.42 and 1.18 us at typ, slow and fast, within the 3 us row. Which node of the DAC holds the step back is not isolated.
     - ``model`` prints ``relock_band_lag_max_us`` at every corner.
   * - N7
     - The model and fit wrote their own golden-section search, root finding and trapezoidal integrals.
     - low
     - Root finding for bandwidth, crossover and code uses ``scipy.optimize.brentq``, the fit's search ``minimize_scalar`` and the integrals ``scipy.integrate``. The plant's edge search keeps its Newton step, which was twice as fast for the same edges (note on the model's SciPy routines).
     - ``tests/test_model.py`` and ``tests/test_noise.py`` unchanged, ``tests/test_numerics.py``. Figures moved by at most 3e-13 relative.
   * - N8
     - CI took 212 CPU minutes, the loop bench fitted its blocks twice, and a loaded run timed out ringdac and model.
     - medium
     - The loop bench's model fit takes the block fit's ring and divider runs (note on the shared block runs), and is made in the fit's band alone, so it runs no ring deck of its own (483 to 104 CPU s at typ, same figures). Each bench sizes its own parallel runs from the core count, CI runs ``signoff run -j`` on the core count, and every bench's minutes is at least three times a loaded wall time (note on the benches' parallel runs). The block fits' ring sweeps take one inverter for the held divider (a deck 69 to 31 CPU s). The loop's runs lead (other benches at niceness 10), and the model fit runs four decks at once. The ring runs start from the ring's balanced point and time edges 20 on instead of 40 after a reset release, and the loop bench's controller closes the loop on REF edge 12 (notes on the balanced start and on the short settle). Open: the targets. The ``.ci/run`` of c3c18ed took 3,136 s and 335 CPU minutes (9412c61: 3,101 s and 331; 191f32e: 558 on a slower host), against 45 minutes and 200; runs whose work had not changed took 17 to 38 % more CPU time in it, and scaled by them the work fell by about a fifth (note on CI's CPU time). Listed in ``signoff/pending`` as ``ci_time``.
     - ``.ci/run`` prints its CPU time, and the datasheet gives each bench's, from CI and from hand runs.
   * - N9
     - The model fixtures in ``tests/cases`` were from the first fits.
     - low
     - Regenerated by the model bench from the current netlists, each file saying so in its first line.
     - ``tests/cases/model_typ.toml``, ``model_slow.toml``, ``model_fast.toml`` and ``model_presets.toml``.
   * - N10
     - With auto band on, loss of lock can move the band back and forth for ever.
     - medium
     - Moves on a loss of lock or a failed lock are counted until a lock holds for 1024 cycles (20.5 us) or a go, and the request for a third move sets ``cal_fail`` in the band in use, where the controller stops until the next go (``BAND_MOVE_LIMIT`` 2, ``LOCK_HOLD_CYCLES`` 1024).
     - In the ``.ci/run`` of commit 1221719, ``logic`` cases ``loss_in_both_bands`` (the ring 10 % slow and 6 % fast in turn, 200 cycles into every lock: bands 4, 5, 4, then ``cal_fail`` in band 4 with no move for 400 cycles) and ``loss_after_held_locks`` (the same 1100 cycles into every lock: three moves, no ``cal_fail``). The controller before this change fails the first (bands 4, 5, 4, 5 and no ``cal_fail``).
   * - N11
     - The register port has no synchroniser and assumes a host on REF.
     - low
     - The datasheet's port table and register section say that the host must run on REF, with the port's timing from the routed controller: inputs stable 2.75 ns before REF, no hold, ``reg_read_data`` changing 0.15 to 0.46 ns after REF, counted from REF's mean arrival at the registers over the slow and fast corners.
     - The ``flow`` bench prints ``register_setup_ns``, ``register_hold_ns``, ``register_out_max_ns`` and ``register_out_min_ns``; the figures are those of the ``.ci/run`` of commit 1221719.
   * - N12
     - The bandwidth rows were met with under 2 % of margin, because the fitted alpha spread from 0.15 at slow to 0.21.
     - medium
     - The flatter bias current and the matched swing mirror narrow the ring's gain spread (gain per code 2.66, 2.07 and 2.38 MHz at typ, slow and fast, against a ratio slow to typ of 0.71 before). The model figures are in the datasheet.
     - ``model`` at every corner.
   * - N13
     - A fast supply step kicks the ring's frequency by more than thirty times its static change.
     - high
     - vbp is now the gate of a PMOS diode on VDD, matched to the loads' current sources, so it follows a fast supply step with the loads' sources and no capacitor is needed. A step of the ring, DAC and bias supply at the 800 MHz point at typ moves the frequency in its first nanoseconds by +0.105 %/%, 1.17 times its static 0.089 %/%, and settles in 243 ns; with the old replica the kick was -0.45 %/% against a static 0.28 %/%, and before Ccomp went to VDD +5.0 %/% (note on the supply kick, hand run `/work/runs/p3/supply_typ`). The transfer measured by that bench is fitted as a static gain with fast terms, and the supply figure of the jitter estimate goes through it: 4.59 ps per mV at typ against 12.14 before.
     - ``ring_supply`` by hand at each corner; the model bench's supply figure at typ.
   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - A slow replica servo with a feed-forward of the alpha step alone sends each code step the wrong way first, and the limit cycle visits 6 to 15 codes.
     - high
     - The stage's frequency now rises with its tail current at a fixed vbp, and vbp follows every change of the master current at once as a device ratio (a diode fed by three master copies), with no servo. The model bench's held-vbp fit gives a direct term of +0.77, +0.43 and +0.90 at typ, slow and fast (-0.51 at typ before), and its limit-cycle sweep spans one code at every corner (clean-clone ``.ci/run`` of commit f4f20aa). The model's plant and linear part keep the direct term, feed-forward and optional servo, and a model test still shows the failure of a wrong-sign direct term with a slow servo.
     - ``tests/test_model.py``; ``model`` prints ``ring_direct`` at every corner; the loop's transistor run shows the code steps each way.
   * - D2
     - The proportional step rests on a matched feed-forward, and the bandwidth row holds only for a gain of 0.99 to 1.08.
     - high
     - The model bench sweeps the feed-forward ratio to 0.95 and 1.05 with the fitted direct term and prints bandwidth and phase margin for each: 1.82 to 2.68 MHz and at least 62.9 degrees over the three corners in the clean-clone ``.ci/run`` of commit f4f20aa, on the current-source loads. ring_step prints the time after a tail step until the ring's frequency keeps the right sign: 0 output periods at typ, slow and fast, against 2.5, 3.1 and 1.9 with the old replica, because the stage's own answer now has the right sign.
     - ``model`` prints ``bw_min_ff_mhz``, ``bw_max_ff_mhz`` and ``pm_min_ff_deg`` at every corner; ``ring_step`` prints ``right_sign_periods``.
   * - D3
     - The plan's jitter allowance used the first-order formula, 1.4 times loose in rms.
     - medium
     - Allowances are taken through the model's L(s), as ``rakkel/noise.py`` already integrates.
     - ``model`` jitter by source at typ.
   * - D4
     - A few-kHz filter is not charged when band search starts, so every power-up would end in cal_fail.
     - high
     - The band DAC's reference and the replica's swing mirror sit behind 7 kHz low-passes of rppd and cap_cmim, shorted by transmission gates on ref_bypass. The controller drives bypass_static high from reset until three REF edges after ring_rst falls, 11 cycles before band search counts, and bypass_band through band search, band moves and mode changes. bypass_band shorts the 7 kHz low-pass on the fine DAC's band reference, which moves with the band, through the DAC's band_bypass input; the replica's swing mirror and its filter are gone with the replica's amplifier. At typ the bias bench releases both bypasses together and vtail moves by 43.0 uV after a 1 us supply ramp and 5.2 uV after a 10 us ramp, against 88 uV, a quarter of an LSB (hand run of the note on the ring on current-source loads); with the band bypass at 2u the band filter had not followed the band when released and vtail moved by 153 uV. The model's cold start carries a filtered reference with its bypass, and finds the wrong band or no lock when the bypass is released too early.
     - ``bias`` prints ``release_vtail_uv``; the logic bench's cases ``bypass_cold_start``, ``bypass_band_move`` and ``bypass_mode_change``, and the check in every case that both bypasses are low in lock; ``tests/test_model.py`` cold-start cases.
   * - D5
     - The CPU budget did not close, and the loop bench fitted its blocks twice.
     - medium
     - As N8.
     - As N8.
   * - D6
     - Codes 9 to 54 span 1.159 at a fine span of 23 %, so a band ratio of 1.16 puts a centring move outside the window.
     - low
     - The band DAC's steps are 1.154, 1.166 and 1.152 in current (measured about 1.13 to 1.14 in frequency) and the fine span 23.5 % in current, so a centring move lands inside the window. The plan's condition of 800 MHz at code 54 or below in band 7 and 400 MHz at code 9 or above in band 0 holds at typ, slow and fast (codes 22, 40 and 11; 400 MHz lies above band 0) but not at the crossings (N3).
     - ``ringdac`` prints ``code_800_band7`` and ``code_400_band0``. The logic bench's centring cases are those of the landed band plan, which this change keeps.
   * - D7
     - The fine LSB rises at low codes, to 0.353 % at code 9.
     - low
     - The model's limit-cycle sweep covers codes 9 and 54 as well as the lock codes. At typ the worst is 10.91 ps at N = 8 and code 9 (6.66 ps at 800 MHz), above the plan's 10 ps gate for freezing sizes, so the sizes are not frozen.
     - ``model`` prints ``limit_cycle_jitter_pp_code9_ps`` and ``limit_cycle_jitter_pp_code54_ps`` at every corner (note on the limit cycle at the window ends).

Findings of the review of the tracking bias
-------------------------------------------

The plan's section on swing and the crossings was rewritten around a reference current that follows 1/R of rppd, and reviewed again by reading, small scripts and single-device DC runs of the kit's models. The tracking reference is now built, and each row says what covers it and what is still missed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - E1
     - A V_SG/R reference falls when hot, so the passive crossings (ss, bcs, -40 C and ff, wcs, 125 C, both at 1.14 V) spread iref_dac by 1.79 and band 0 code 0 by 1.43 to 1.69, against the 1.54 that the band plan covers.
     - high
     - The DAC's reference is V_SG/R of rppd (note on the V_SG/R reference). The band plan, 1.19 a band and 34 % of fine span in the master current, is derived from all seven points on the schematic with the drawing's wire estimates. Over the seven points band 7 code 63 spreads by 1.27 and band 0 code 0 by 1.72: at fast and hot the ring goes as the 0.57 power of its current at band 0, which one reference density cannot follow at both ends of the range. Every range and overlap row holds at the corners and crossing rows. fast_wcs_hot ends band 7 at 791.4 MHz, 1.1 % short, and keeps ``crossings_ring`` listed.
     - ``ringdac`` at the three corners and two crossing rows in CI; the ringdac runs by hand on the schematic with the drawing's wire estimates (crossings document, section on the V_SG/R reference), at the four passive crossings too.
   * - E2
     - rsil in the reference resistor adds about 0.1 to the five-point spread for every 10 % of the resistor, and the constant-gm core's half-and-half split would give 1.80.
     - medium
     - Done: the reference resistor Rref is rppd only (1u by 96u). The constant-gm core, which keeps half of its resistor in rsil, now sets only iref_sw and iref_mod.
     - ``bias`` prints iref_dac at every corner; the note on the V_SG/R reference gives it at the seven points and both other passive crossings (12.06 to 25.95 uA, 2.15 times, as V_SG/R must).
   * - E3
     - At ss, bcs, -40 C and 1.14 V, band 7 code 63 with alpha up, the stage's cascode keeps -22 to +9 mV against its V_DSsat under the new reference.
     - medium
     - vcas is a wide-swing bias that follows the cascode's V_GS at the stages' own current and no longer iref_sw alone (note on the ring's room and pushing). The 50 mV aim is not met: at band 7 code 63 with up on, the stage's cascode sits 76 mV below saturation at slow_cold and 99 mV at slow_bcs_cold. There T, under the pair, is 0.17 to 0.18 V, less than two V_DSsat.
     - ``ringdac``'s stack print (``stack_margin_min_mv``, ``stack_margin_stage_mv`` and their devices) at every corner and crossing row; the ringdac runs by hand on the schematic with the drawing's wire estimates (crossings document, section on the V_SG/R reference).

Findings of the review of the swing and crossings change
--------------------------------------------------------

The landed tree with the matched swing mirror was read again, and its whole CI run once in a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - T1
     - The pushing trim was a 0.5u by 100u rhigh from vref to VSS, and the specification allows rppd, rsil and cap_cmim only.
     - medium
     - The trim is gone and the swing resistor is 32.5u of rppd (28.5u with the trim), which keeps the ring's range within 1 % of the trimmed design. Pushing rose to 0.340, 0.455 and 0.153 %/% at typ, slow and fast (0.261, 0.379 and 0.093 with the trim), and stays listed. Pushing must now be met by a swing that does not follow the supply and a DAC whose output does not, with the ring's control redesign.
     - ``ringdac`` by hand at typ, slow and fast (run folders ``r325_*`` of the note on the removed trim); ``pushing`` stands in ``signoff/pending``. No leaf cell holds rhigh.
   * - T2
     - The frequency follows the tail current and the tail current follows the constant-gm core's 1/(mu R^2), so band 7 code 63 gives 665 MHz at the slow and cold crossing and band 0 code 0 528 MHz at the fast and hot one.
     - high
     - Done in part: the V_SG/R reference (E1). range_high_slow_cold (822.3 MHz), range_low_fast_hot (393.0 MHz) and band_overlap_fast_hot (5.74 %) are met on the schematic with the drawing's wire estimates.
     - The crossing rows of ``ringdac`` in CI; the ringdac runs by hand on the schematic with the drawing's wire estimates (crossings document, section on the V_SG/R reference).
   * - T3
     - Pushing at the crossings was judged on the operating points in range, so pushing_slow_cold was met at 0.114 %/% over 400 to 600 MHz while its worst point, 800 MHz, was left out.
     - medium
     - ``ringdac`` prints ``pushing_pct_per_pct`` only when all five operating points lie in the range, and otherwise prints the worst of the points it could measure as ``pushing_in_range_pct_per_pct`` with ``pushing_points``. At both crossing rows two points lie outside the range, so ``pushing_slow_cold`` and ``pushing_fast_hot`` now fail and stand in ``signoff/pending``.
     - Tests of the point selection with every target in range and with one outside, in ``tests/test_bench_ringdac.py``; ``ringdac`` at the crossing rows.
   * - T4
     - The clean-clone CI took 3,211 s and 341 CPU minutes, against 45 minutes and 200, and the loop bench alone was 46 % of it.
     - medium
     - Open. The quiet, fast-settling ring that would shorten every ring run is not built (its three attempts are in the note on the control structure attempts), and the model fault on the jitter row waits for that row to be met. This change adds the noise estimate at slow and fast to the model bench and two short fits. Listed as ``ci_time``.
     - ``.ci/run`` prints its CPU time; the datasheet gives each bench's.
   * - T5
     - No bench gave ck's duty cycle or edges at the tile load, which a tile that clocks both edges needs.
     - medium
     - ``ringdac`` prints ``duty_400_pct``, ``duty_800_pct`` and the 10 to 90 % rise and fall times at both points, from the nominal runs it already makes. By hand every duty cycle lies within 45 to 55 % at typ, slow, fast and both crossings (45.7 % at fast and 400 MHz is the least margin), with the rise 8 to 22 ps slower than the fall.
     - ``ringdac`` at every corner; tests of the measurement with a 40 % clock and its inverse in ``tests/test_bench_ringdac.py``; the datasheet's port table.
   * - T6
     - The swing change landed at 23 of 32 rows met, with five ring rows still listed that share one cause (T2).
     - low
     - The tracking change takes the six ring rows together. All six are met on the schematic with the drawing's wire estimates (range at both crossings, overlap at fast_hot, pushing at every corner and both crossings). Still listed: ``jitter_rms``, ``crossings_ring`` (fast_wcs_hot) and the first cut's rows.
     - ``signoff/pending`` and the README's table, from the clean-clone CI.

Findings of the review of the quiet-control change
--------------------------------------------------

The ring on current-source loads was read again with its whole CI run once in a clean clone, and the plan's section "Room and wiring at 1.14 V" that followed was reviewed before it was filed. The change on the ring's bias, wiring and stacks answers Q1, Q3, Q4, F2, F4 and F5, in full or with the misses that each row gives. Q2, Q5, Q6, Q7, F1 and F3 wait on the vtail path, the drawn ring and the release, and each row says what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - Q1
     - At slow, band 7 code 63, the stage tail runs at a V_DS of 0.267 V against a V_DSAT of 0.271 V, which gives 0.424 %/% of pushing at 800 MHz, and the degeneration that took jitter to 14.0 ps put it further into triode.
     - high
     - Room was sought in the stack, and pushing traced to its cause (note on the ring's room and pushing). The stage's tail current, not its loads or capacitances, carried the ring's pushing. vcas moved by 0.30 of any supply change, because its 4u by 4u mirror sat in triode. The kept design runs the tails and the master at a quarter of their density, widens the cascode to 120u by 0.26u and biases it from a wide-swing diode fed by an eighth-size copy of the vbp diode. The ring's own pushing on an ideal vtail is now 0.090 and 0.104 %/% at typ and slow, and ``pushing`` is met at every corner and crossing. The 50 mV aim is not met: the stage's column is 58 mV short at slow and 76 to 99 mV short at the cold points. dac_tail's PMOS mirror and proportional cascodes are 20 to 154 mV short. Seven recorded attempts are in the note.
     - ``ringdac``'s stack print at every corner and crossing row, and its pushing with the DAC's own share beside it; the ringdac runs by hand on the schematic with the drawing's wire estimates (crossings document, section on the V_SG/R reference).
   * - Q2
     - Three current-mirror stages after the band filter (sum diode, PMOS mirror, master), each near a gm/I of 9 /V, give 17.6 of the vtail path's 18.7 ps at typ.
     - high
     - Open, for the change on the vtail path, which removes stages (the alpha share split inside each fine-DAC cell, which then sources the master) before it quietens what remains.
     - ``model``'s jitter by device at typ; ``jitter_rms`` stands in ``signoff/pending``.
   * - Q3
     - The schematic's wire estimates on the ring (4 to 15 fF) are a tenth of the drawn first cut's measured 33.5 to 53.6 fF.
     - medium
     - Done: spice/ring.spice and the three ring leaf cells carry the first cut's extracted wiring on every net, scaled by drain or gate fingers where the devices grew (stage nodes 67 to 91 fF, vbp 214 fF; table on the ring page). The output cap_cmim is gone, and the range is set by devices and wiring, with the tail current raised to suit.
     - ``ringdac``, ``model`` and the jitter estimate on that schematic; the drawn ring must keep each net within its estimate (F3).
   * - Q4
     - The README still described the old ring with its replica's amplifier and swing mirror, and gave no transistor counts for the bias, DAC and ring.
     - medium
     - Done: the ring page says how the V_SG/R reference and the vbp diode make the replica bias. The current follows V_SG of a diode of the loads' length over rppd, and the swing is one V_SG of the load diode, so the frequency follows 1/(R·C). The README's block table gives the landed cells and their transistor counts.
     - Reading the ring page and the README against the leaf cells.
   * - Q5
     - ck's duty cycle is 44.4 % at 800 MHz at the fast and hot crossing.
     - medium
     - Open, for the drawn ring, whose buffer is sized for 45 to 55 % at every corner and crossing (T5).
     - ``ringdac``'s duty-cycle figures at every corner and crossing row.
   * - Q6
     - The review's clean-clone CI took 4,741 s and 509 CPU minutes on its host.
     - low
     - Open, as T4 and ``ci_time``. The clean-clone ``.ci/run`` of commit 1221719, with the ``flow`` bench added (423 CPU s), took 2,520 s and 276 CPU minutes alone on 8 cores: under 45 minutes, over 200 CPU minutes.
     - ``.ci/run`` prints its wall and CPU time; the datasheet gives each bench's.
   * - Q7
     - The model's supply transfer is fitted to one step and checked nowhere at tens of megahertz.
     - medium
     - Open, for the change on the vtail path: ``ring_supply`` with small supply sinusoids at 1 to 50 MHz as well as the step, and the model's transfer fitted to both.
     - ``ring_supply`` at typ, slow and fast, to come.
   * - F1
     - Fine-DAC outputs moved onto vtail leave their NMOS switches no room at slow.
     - high
     - Open, for the change on the vtail path: fine cells that source the master steer on their PMOS side with the cascode as the output device.
     - ``ringdac``'s margin print over the fine cells; ``dac``'s DNL at every corner.
   * - F2
     - An uncascoded ring tail would add about 0.27 %/% of pushing at typ.
     - high
     - The tail's cascode stays. The room came from a quarter of the tails' and master's density, a wider cascode and a wide-swing vcas. Pushing is 0.167 and 0.139 %/% at typ and fast (0.200 at slow), and the DAC's tau at band 0 code 0 is 27.2 ns at typ on the new plan (dac bench by hand).
     - ``ringdac``'s pushing at every corner and crossing row; ``dac``'s tau; the ringdac runs by hand on the schematic with the drawing's wire estimates (crossings document, section on the V_SG/R reference).
   * - F3
     - A drawing 3 % slower than the schematic would end band 7 near 793.5 MHz and a lock at 800 MHz would end in ``cal_fail``.
     - high
     - Open, for the wiring estimate of Q3 and the drawn ring, which must lie within 2 % of the schematic at band 7 code 63 and band 0 code 0 at every point, or the band plan is re-cut on its figures.
     - ``ringdac`` on the extracted ring at every corner and crossing, to come.
   * - F4
     - 50 mV of margin does not hold the degeneration that the jitter step needs.
     - medium
     - Not met. Even without the resistors, the stage's column and dac_tail's mirror lack the 50 mV at slow and the cold points, so the 120 mV for degeneration is not there either (note on the ring's room and pushing).
     - ``ringdac``'s stack print.
   * - F5
     - The band cells are on no margin list, and the band-1 switch dropped 0.46 V at ss, bcs, 125 C.
     - medium
     - Done: the band cells are on ringdac's stack list, and the band-1 switch is a transmission gate (M11 with the PMOS M24). It drops at most 11.1 mV at the seven points, where the old 1u NMOS dropped 526 mV at slow_cold. The stage C cascodes have a bias of their own. The band cells keep 50 mV or more at typ, slow, slow_cold and slow_bcs_cold, and fall to -16 mV at slow_bcs_rc and -13 mV at fast_wcs_hot.
     - ``ringdac``'s stack print (``stack_margin_band_mv``); the dac bench's band steps by hand at typ, slow, fast, slow_bcs_rc and slow_bcs_cold (doc on the DAC); the ringdac runs by hand on the schematic with the drawing's wire estimates (crossings document, section on the V_SG/R reference).

Findings after the tracking change
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - G1
     - Gate current across the fine DAC's band filter settled it 23 mV off; 400 MHz ended in cal_fail at fast and hot.
     - high
     - 195 kOhm filter, dump leg ahead of it, band plan re-cut.
     - ``ringdac``'s ``band_search`` rows.
   * - G2
     - Period-jitter figures named no P in lock (P = 4 fails at 800 MHz) and claimed a margin from one lock position.
     - medium
     - Figures name P = 16; the margin holds in these runs only.
     - ``loop`` transistor run.
   * - G3
     - Lock kept the pre-counter, so the first turn at P = 16 took up to 15 pulses: 14.6 ps period jitter at fast.
     - high
     - Lock loads the upper code, pre-counter cleared.
     - ``make lock-turn``; logic bench.
