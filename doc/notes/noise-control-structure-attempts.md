# Jitter attempts on the ring's control structure

With symmetric loads the ring slows as its tail current rises at a fixed vbp, so the replica must move vbp by about 2.9 times the intended step, and its load, tail, amplifier and reference count two to three times on the frequency. The three earlier attempts (see Jitter reduction attempts) sized the control and reached 85 ps in a copy. The three attempts here change its structure. Each was built in a copy of the leaf netlists, run through the ringdac bench and `python3 -m rakkel.noise` at typ on the schematic, and none is in the design. Every jitter figure is an estimate from .noise and the impulse sensitivity function, through the model's linear part at its nominal parameters (2.02 MHz), with the reference taken as ideal.

## The structure tried

The biased half of each load becomes a current source. vbp is the gate of a PMOS diode of the loads' length, fed by three master copies under a cascode, and each biased load is 0.8 of that diode's width. So each load's source carries 0.8 of half the tail current as a device ratio of the master, at once, with no amplifier, swing resistor or swing mirror. The diode half of the load carries the rest and sets the swing, which is about one V_SG of the diode. At a fixed vbp a larger tail current now speeds the ring up, because the extra current goes into the diode and the swing grows only as its overdrive. This is the second structure of the plan's noise section, a stage whose frequency rises with tail current at a fixed vbp, and its vbp also follows the master at once, as the first structure asks.

| attempt | change | ring range at typ (MHz) | band overlap | jitter at typ, ring / DAC and bias / total (ps) | ring L(1 MHz) |
|---|---|---|---|---|---|
| landed | replica with amplifier, swing resistor and trim | 306.3 to 908.6 | 5.29 % | 18.8 / 108.0 / 109.7 at 800 MHz | -84.7 dBc/Hz |
| 1 | current-source loads mirrored from the master, stage sizes kept | 344.0 to 696.3 | 3.70 % | 12.1 / 65.3 / 66.4 at 696 MHz (band 7 code 63) | -91.8 dBc/Hz |
| 2 | as 1, with a diode of 24u instead of 8u and no output capacitor | 474.3 to 963.1 | 3.75 % | see below | |
| 3 | as 1, with the band DAC's reference behind a 6.8 kHz low-pass (rppd 0.5u by 3000u, cap_cmim 100u by 100u) | as 1 | as 1 | 12.0 / 36.7 / 38.6 at 696 MHz | -91.8 dBc/Hz |

Run folders are under `/work/runs/screen` (a1_typ, a1_noise, a2_typ, a2_noise, a3_noise), and the netlists were written by `/work/runs/screen/variant.py`, kept outside the project.

## What they show

The replica's multiplier is gone. With the ring's own control only a mirror, the gain to vtail fell from 8.17 to 3.89 MHz per mV and the noise on vbp no longer counts separately. The DAC and bias part fell from 108 to 65 ps with nothing else changed. The ring's own phase noise fell by 7 dB, because the current-source loads put a smaller dc value in the output's ISF (-0.44 against 0.61).

The tuning law is the price. The frequency now goes as about the 0.65 power of the tail current (the range spans 2.0 times where the DAC's currents span 2.9), so the band ratio in frequency falls to about 1.09 and the overlap to 3.7 %, and 800 MHz is out of reach at typ. The stage gain stayed above 3.7. A wider diode (attempt 2) moved the whole range up but did not change its span, because the swing is one V_SG of the diode, mostly its threshold, at every current. Pushing rose to 0.79 %/% over the three points in range (attempt 1), which was not traced.

What is left is the vtail path. Attempt 3 filters only the band DAC's reference, and the DAC and bias part halves again, to 36.7 ps. The rest is the band mirrors after the filter, the master and the fine DAC, which the ring copies through its tails at the master's gm/I.

## What would remove the floor

The structure of attempts 1 and 3 is the one to build on, and meeting 15 ps with it needs all of these together:
- a DAC that spans about 1.5 times more current in log terms (a band ratio near 1.23 and a fine span near 35 %), or a slow servo that holds the swing to an rppd reference so that the static law returns to the tail current's while the fast path stays a mirror; the proportional branch must grow with the fast path's lower gain, which the model's feed-forward sweep now checks;
- every static reference behind its few-kHz low-pass with the controller's bypasses, and the master and the ring tails at lower gm/I with rppd degeneration, for the vtail path's 5 ps;
- loads of about four times the gate area at twice the minimum length or more, for the ring's 8 ps from its 12 ps here;
- the swing of one V_SG checked for headroom at slow and 1.14 V, where the pair and the cascoded tail must still fit under it.

Scaling the measured parts by these means puts the total near 15 to 20 ps at typ, so the row stays listed with its best figure, 38.6 ps (attempt 3, in a copy). The landed design keeps the replica with its amplifier and adds the 7 kHz filters on the band DAC's reference and on the swing mirror, with the controller's bypass. Its estimate at typ is 99.1 ps (ring 21.8, DAC, bias and replica 96.7), against 135.2 ps for the same ring without the filters and 109.7 ps with the old rhigh trim (`python3 -m rakkel.noise` by hand, folders `/work/runs/filt/noise_typ` and `/work/runs/n13/noise_typ`).
