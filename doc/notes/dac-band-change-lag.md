# Band changes at the slow corner

A band change reaches the ring's frequency only after about 80 ns at the slow corner, and the rest of the step then settles with a time constant of about 124 ns. The model's plant had only τ and the second lag (10 to 30 ns), so its relocks across bands were too quick at slow.

## Measurement

The ringdac circuit at slow (schematic) ran at code 32 with one band step through the kit buffers at 300 ns, and the ring's period-by-period frequency was compared with its final value 1.1 us later (hand runs `/work/runs/model/band_dip_slow_<from>_<to>`, about 250 s of CPU each). The table gives the part of the step that is still missing.

| time after the step | 6 to 7 | 7 to 6 | 3 to 4 (frequency against the end) |
|---|---|---|---|
| 20 ns | 1.00 | 1.00 | −11.6 % |
| 50 ns | 1.00 | 1.00 | −7.8 % |
| 100 ns | 0.92 | 0.91 | +4.7 % |
| 150 ns | 0.69 | 0.67 | +7.7 % |
| 200 ns | 0.45 | 0.44 | +6.4 % |
| 300 ns | 0.17 | 0.17 | +2.9 % |
| 400 ns | 0.07 | 0.07 | +1.2 % |
| 600 ns | 0.015 | 0.015 | +0.2 % |

The steps 6 to 7 and 7 to 6 (band0 alone, 672 and 754 MHz) are mirror images, with about 215 ns of area under the missing part. From 3 to 4 every band bit switches. The step first arrives in 50 to 100 ns, overshoots by 7.7 % and comes back with about 115 ns, so the band0 leg is the slow one and the other legs follow within about 100 ns. vtail and the DAC's cascode nodes (cascode_low, cascode_current) start to move only after about 50 ns and settle over the same 400 ns. Which node holds the step back has not been isolated.

## In the model

The plant takes a band-change lag: the ring starts from the band in which the lagging bits are still at their old levels and decays to the new band with `band_lag_time`. The model bench relocks a second time with band0 lagging by 200 ns, which has the measured area once the plant's own lags are added, and prints `relock_band_lag_max_us` at every corner. In the model bench run by hand (`/work/runs/model/after_<corner>`), the worst relock went from 1.26 to 1.42 us at slow, from 0.36 to 1.04 us at typ and from 0.32 to 1.18 us at fast, and to FB within 1 ns from 2.68 to 2.76 us at slow. The typ and fast corners take the slow corner's lag, which is pessimistic there. With every band bit lagging by 200 ns, a bound that the 3 to 4 step does not reach, the stored slow set of tests/cases with its own presets gave 1.14 us and 5.8 us to FB within 1 ns (0.40 and 1.72 us without a lag). The relock row is judged on the frequency figure, which stays within 3 us in every case here.

This is not fixed in the DAC. The ring's control redesign changes the DAC's bias path, and the lag must be measured again on it.
