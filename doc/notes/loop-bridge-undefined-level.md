# Controller outputs at mid-rail before the first evaluation

The dac_bridge models put out their out_undef level of VDD/2 until d_cosim first evaluates the controller. div_rst, ring_rst and the other control lines then sat at the threshold of their kit buffers, whose outputs chattered around mid-rail and held the time step at its minimum. The bridges now give 0 for an unknown value; the controller drives every output from its asynchronous reset a few nanoseconds later.
