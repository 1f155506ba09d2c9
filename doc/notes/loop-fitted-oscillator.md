# Fitted oscillator in the settling run

The settling run replaces the ring and the divider by an oscillator fitted to the ring on its DAC at the same corner. It has been built three ways.

The first was an XSPICE d_osc at the ring's frequency with a divider behind it, driving fb through a single dac_bridge. In that deck the controller's start-up took 128 REF cycles and the solver stepped at every ck edge, so one microsecond took over ten minutes.

The second was a quadrature pair that turned at 2*pi*f(vtail)/16, with fb taken from tanh(2000*y). Its phase kept well enough over microseconds, but with trtol 7 the solver crossed each fb edge in one step of 35 to 40 ps, laid out the same way from every REF edge. The same FB-to-REF errors recurred to 0.1 ps and runs of FB periods read exactly 20.0000 ns, so phase errors below about 40 ps were not resolved. A known-answer deck with vtail fixed at 798 MHz gave FB periods up to 150 ps off N/f. A softer edge (tanh(50*y)) and a phase integrator in place of the pair still left errors of about 150 ps, because ngspice's truncation test at trtol 7 let the solver step across a 150 ps edge.

The oscillator is now d_osc again, at f(vtail), with a four-stage ripple counter of XSPICE T flip-flops. XSPICE schedules every edge as an event, so the counter's output falls at its own time. That output rises in 16 segments of 10 ps, each a dac_bridge behind its own d_buffer delay, and the segments are averaged into fb_raw ahead of the kit buffer. Each segment's end is a breakpoint, so the solver follows the whole edge into the buffer. The same known-answer deck now gives FB periods within 0.08 ps of N/f (6 segments of 25 ps gave 1.1 ps, 10 of 15 ps gave 1.06 ps). It is kept as the test `test_fitted_oscillator_follows_its_table`. The first build of the counter put its first edge 3 ns late, because d_tff's rise and fall delays default to 1 ns on top of clk_delay; every XSPICE model here now sets them. The counter is held at 8 while div_rst is high, so its first rising edge comes 16 ck edges after release. The release reaches it later by a delay that the bench sets so that the first FB edge comes 3 ns after its REF edge with the ring on the preset code. The first version of this delay added the 3 ns to the real divider's own first-edge offset (it counts 18 ck edges at typ, not 16), and the typ settling run started 6.1 ns late. The next version took the ring's phase at the release as unknown and counted 15.5 periods on average, so the first error could land half a ck period either side of 3 ns. The settling run now finds the ring's edges in a first pass of the same deck and sets the release and the ring's initial phase from them (see the note on model agreement at slow).

The cost is now small because the controller for the loop bench settles in 8 cycles instead of 128 (typ figures are in the datasheet).
