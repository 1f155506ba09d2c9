# DAC supply sensitivity

The first complete dac moved the master current by 0.16 % for 1 % of VDD at typ and by 0.26 % at band 7 at the slow corner, against a pushing budget of 0.15 %/% for the ring and DAC together. The largest share, 0.06 %, came from the PMOS mirror into the master, whose drain followed vtail. That mirror now has a cascode on both sides, biased from the fine DAC's cascode stack, and the NMOS cascodes of stage A and the alpha legs are 2u long. The figure is now 0.10 % at typ and 0.09 % at fast, but still 0.12 % at band 0 and 0.22 % at band 7 at the slow corner. There the bias contributes 0.06 % and stage C about 0.05 %, because its cascodes have less than 0.1 V across them at band 7 and cannot be made longer. This is not fixed, and the ring and DAC bench must show whether the pushing row holds.
