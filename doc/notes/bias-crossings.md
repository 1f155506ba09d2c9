# Bias at the crossings

The start-up bench was run by hand at two crossings of the corner ranges, with the header changed to the process, temperature and supply in the table and the slow corner's resistor and capacitor models (wcs) for ss, bcs for ff. Both start and settle well inside the limit of 64 reference cycles.

| crossing | settle, 1 us ramp | settle, 10 us ramp | iref_dac | iref_sw | iref_mod |
|---|---|---|---|---|---|
| ss, -40 C, 1.14 V | 18.9 cycles | 0 | 12.04 uA | 12.05 uA | 6.03 uA |
| ff, 125 C, 1.14 V | 6.0 cycles | 0 | 38.03 uA | 38.05 uA | 19.03 uA |

The current spans 12 to 38 uA over these points, a factor of 3.2. The low end sets the longest tail time constant in the dac and the high end its headroom, see the dac-fast-hot note.
