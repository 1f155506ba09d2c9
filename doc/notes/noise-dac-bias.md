# DAC and bias noise in the loop band

At the 800 MHz point at typ, `.noise` gives vtail 216 nV/√Hz at 10 kHz and 60 nV/√Hz at 1 MHz, and vbp 441 and 116 nV/√Hz. The ring moves by 8.17 MHz per mV of vtail, about 1 % per mV because the master runs at a gm/I of about 10 per volt, and by −8.79 MHz per mV of vbp. The frequency that both set, from one `.noise` of their weighted sum, is 647 Hz/√Hz at 1 MHz, or −66.8 dBc/Hz of free-running phase noise. In the loop of the model's linear part that is 160 ps rms from 10 kHz to 25 MHz (108 ps from vtail alone), against 2 ps in the budget. The slow and fast corners give 60 and 166 ps.

The budget assumed that τ filters the DAC's noise. The master node's τ of 13 to 28 ns puts its pole at 6 to 12 MHz, and the vtail spectrum starts to fall only near 2 MHz, at the loop bandwidth. The loop suppresses frequency noise only well below its bandwidth, so the noise between about 100 kHz and 2 MHz reaches the output almost whole. At 1 MHz the largest terms are the bias core (its PMOS xm5 and xm3, the rppd resistor and xm1) and the band mirrors (xm8, xm2). Below 100 kHz the replica's own devices lead: its load, the 0.5u/0.5u swing mirror and its tail.

This is not fixed. The bias currents into the DAC and the replica are static, so an RC low-pass of a few kHz on iref_dac and iref_sw (for example at the gates of the first mirrors) would remove the bias core's share without touching the loop's path, which runs through the fine code and the α branch. The mirrors from the band stages to the master, and the replica's swing mirror and tail, need a lower gm/I (longer devices in strong inversion, or source degeneration), which lowers both their current noise and the ring's 1 % per mV sensitivity to vtail. A quieter replica amplifier with larger input devices lowers vbp's own part. The 2 ps budget needs about 38 dB less frequency noise in the band, so all three are needed.
