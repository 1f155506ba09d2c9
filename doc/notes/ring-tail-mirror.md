# Tail mirror error and supply sensitivity

With the tail as a plain mirror of the DAC master (L = 0.5u), the tail's drain sat about 0.3 V above the master's, and the stage current was 24 % above the master ratio and rose with the supply through channel-length modulation. Each stage tail now has a cascode (40u/0.5u) whose gate comes from a diode biased from iref_sw, which holds the tail's drain near 0.35 V. The mirror that feeds the swing resistor had the same fault and moved the swing reference by 1 % for 4 % of supply, so the iref_sw mirrors are 4u/4u.
