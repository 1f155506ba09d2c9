# Pushing trimmed by the swing mirror

With the swing mirror at 4u/4u the ring on the DAC pushed +0.34 %/% at typ, of which about 0.1 %/% is the DAC's own supply sensitivity and the rest the ring's, always with the frequency rising with the supply. The mirror that feeds the swing resistor is now two 0.5u/0.5u devices. Its drain follows VDD, so its output conductance raises the balance drop by about 0.2 % for 1 % of supply, which lowers the frequency and takes about 0.13 %/% off the pushing at typ and slow in the ring-only sweep. The resistor was shortened from 32u to 29u to keep the drop near 0.17 V. Note that this trim rests on the channel-length modulation of a short device and will move with the extracted layout, so it must be checked again on the extracted ring.
