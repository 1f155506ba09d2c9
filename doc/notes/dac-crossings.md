# DAC at the crossings

The dac bench was run by hand at two crossings, with the header changed to the process, temperature and supply below and the wcs resistor and capacitor models for ss, bcs for ff. The bias current changes with them (12 uA and 38 uA at iref_dac), and the dac follows it.

| figure | ss, -40 C, 1.14 V | ff, 125 C, 1.14 V |
|---|---|---|
| dnl_min_lsb / dnl_max_lsb | -0.009 / 0.010 | -0.055 / 0.050 |
| fine span, band 0 / band 7 | 20.5 / 21.2 % | 20.1 / 19.2 % |
| band ratio, min / max | 1.136 / 1.141 | 1.109 / 1.151 |
| alpha_up / alpha_dn, band 0 | 0.174 / 0.176 | 0.172 / 0.173 |
| tau, band 0 / band 7 | 37.2 / 17.8 ns | 20.8 / 11.8 ns |
| imaster, b0 c0 / b7 c63 | 10.9 / 35.6 uA | 40.3 / 123 uA |
| I_m change for 1 % of VDD, b0 / b7 | 0.15 / 0.15 % | 0.10 / 0.19 % |
| CPU | 180 s | 78 s |

The slow and cold crossing works, with tau at band 0 above the 25 to 30 ns budget because the master current is only 10.9 uA. The fast and hot crossing misses the band plan at the top bands, where the master carries up to 123 uA. The smallest band step falls to 1.109 against the 1.13 of the plan, and the band 7 span to 19.2 %. In an earlier version of the same design the cascodes still had at least 0.16 V across them there, while the sum diode left weak inversion and its Vgs rose by 36 mV over the code range. That is the most likely cause, but it was not confirmed. It is not fixed. Running the dac's internal levels at half the current and scaling up in the master mirror would keep the sum diode in weak inversion.
