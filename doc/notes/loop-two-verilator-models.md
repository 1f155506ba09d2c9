# Two Verilator models in one ngspice run

The first settling deck loaded the controller and a Verilog divider-by-16 as two d_cosim libraries built by vlnggen. ngspice crashed with a segmentation fault right after loading the second one, while each library on its own ran. Both libraries carry the same generated class and runtime names, so the second one clashes with the first in the same process. The fitted divider is now part of the fitted oscillator in plain ngspice sources, and the controller is the only d_cosim model in a deck.
