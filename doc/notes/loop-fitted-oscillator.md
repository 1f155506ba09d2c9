# Fitted oscillator in the settling run

The first fitted oscillator was an XSPICE d_osc at the ring's frequency with a divider behind it. d_osc asks the analog solver for a time point at every output edge, so the settling run stepped at 1.6 G points a second and needed over ten minutes for one microsecond. A phase integrator at 800 MHz would lose a whole cycle to ngspice's relative tolerance over a few microseconds. The oscillator and the divider are now one quadrature pair that turns at 2*pi*f(vtail)/16, with f(vtail) taken from transient runs of the ring on its DAC at the same corner, so the phase stays accurate and the solver only works at FB edges.
