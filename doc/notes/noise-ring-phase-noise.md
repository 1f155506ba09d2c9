# Ring phase noise above its budget

The jitter estimate (ISF from charge kicks, `.noise` of a stage held at 16 points of its cycle) gives the ring on its DAC at 800 MHz an L(1 MHz) of −84.7 dBc/Hz at typ, against the −98 dBc/Hz that the jitter budget needs. In the loop of the model's linear part the ring alone gives 24.8 ps rms from 10 kHz to 25 MHz, against 5.5 ps. The white part by itself is −90.2 dBc/Hz, so both parts miss. The fast corner is alike (−84.3 dBc/Hz, 25.4 ps), and the slow corner, where the pair clips, is better but still short (−92.8 dBc/Hz, 9.3 ps).

Flicker leads at 1 MHz. The biased load PMOS (12u/0.26u) has a flicker corner near 10 MHz, and each of the two loads of a stage gives −89.6 dBc/Hz through the dc value of the output's ISF, which is 0.61 against an rms of 1.16 (q_max 74 fC). A charge on one output moves the common mode of the stage as well as the difference, which is likely why most phases shift the same way. The tail device adds −96.8 dBc/Hz of flicker. The white terms are the loads (−95.9 dBc/Hz each), the tail device (−97.8) and the pair (−99.3 and −99.7). They are large because the 0.36 V swing and about 0.2 pF per output give a small q_max for the 1 mA the ring draws.

This is not fixed. The flicker part needs load devices of several times the area (flicker falls with W·L, so four times the width and the length at the same W/L is about 12 dB) and a smaller ISF dc value, which a ring with less common-mode sensitivity in its edges would give. The white part needs about 8 dB, which at this swing means about six times the ring current and capacitance, beyond the power budget. A larger swing (the replica's 0.17 V drop sets it) is the cheaper step, so the swing and the load size should be revisited together, within the swing-clipping limit of the pair.
