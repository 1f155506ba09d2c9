# DAC cascode gate bias

The cascode gates first came from a resistor tap above the input diode. The bias current rises with temperature and the rppd with the wcs models, so the tap went from 0.45 V at typ to 0.59 V at the slow corner, and stage C and the alpha legs left saturation at band 7 (alpha_up_b7 0.159, 0.58 %/% on VDD). Only the stage A cascodes stay on R1, where the current is constant. The other cascodes take their gate from two stacked weak-inversion diodes (M21, M23) fed from stage A, which give 0.56 to 0.61 V at every corner.
