# Time step in the loop deck

The loop settling deck slowed to thousands of time points a nanosecond after 10 ns and stopped with "timestep too small" near 20 ns. Part of this was the hold failure (see the note Hold and the MODIFY ring): the first REF edge at 10 ns comes before the controller raises hold at about 11.2 ns, so the detector starts a MODIFY pulse, which then ran to about 16 ns under hold. With hold clearing the gate latch that pulse ends at 11.9 ns, 0.7 ns after hold rises, and every ring node is static from 12 ns on, yet the deck still took 940 to 1,850 points a nanosecond up to 16.5 ns, with steps of 5 to 15 fs and sub-microvolt chatter on static nodes across the deck (fb driver, PFD fb flip-flop, counter, hold driver). That remainder came from the settling run's fitted oscillator, which then delayed fb and the divider release through ideal delay lines and switched its state with hard conditionals: trap rang on them. With fb driven from a plain pulse source the same 16 ns took 128 points against 7,703. The fitted oscillator now folds both delays into the angle at which its state is held, switches through tanh, and has no delay line.

On its own the ring is cheap: in the detector bench's 45 ns error a MODIFY period costs about 61 time points at typ and 55 at slow. Its threshold crossings are fragile, though. The detector and counter alternation deck at slow with trtol=1, rerun with the earlier dead zones (43 and 41 ps), finished with the original circuit but stopped with a 1.25e-21 s step for every version of the hold change tried, including the one kept, each time as the high-phase ramp reached its inverter's threshold at about 0.12 V/ns; the bench's own run, with dead zones of 40 and 41 ps, finished without a retry, and at the fast corner the first bisection run of the detector bench needed its trtol=2 retry. A regenerative threshold on both ramps should remove this, and it is not built yet.
