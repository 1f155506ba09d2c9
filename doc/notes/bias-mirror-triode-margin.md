# Triode margin of the bias mirrors

The bias bench runs an operating point of the bias block with its real loads and prints the smallest V_SD less V_DSsat over the PMOS mirrors XM3 and XM5 of the core and XM12, XM14 and XM16 of the outputs, as `mirror_triode_margin_mv`, with the device that sets it. Both values come from the PSP model's own operating point (`@n.xbias.xcore.xm5.nsg13_lv_pmos[vds]` and `[vdss]`), which gives a PMOS's values as positive source-to-drain voltages. At typ the model's vds of XM5 and XM12 agreed with their node voltages to the last digit. The review of the loop at its corners asks for at least 50 mV at slow and at slow and -40 C.

| corner | margin | set by | V_SD | V_DSsat |
|---|---|---|---|---|
| typ | -12.7 mV | XM5 | 0.153 V | 0.165 V |
| slow | -8.4 mV | XM5 | 0.214 V | 0.222 V |
| slow_cold (ss, 1.14 V, -40 C, wcs) | -34.4 mV | XM5 | 0.089 V | 0.124 V |

Every mirror is in triode at all three corners, and the five margins lie within 3 mV of one another at each, since the mirrors share pbias and their cascodes share pcasc. The cold crossing is worst because V_SD falls by 64 mV from typ while V_DSsat falls by only 41 mV. These were run by hand on the schematic, at the corners of the table only.

## Longer cascode-bias diode

The mirrors' V_SD is the gap between the gate of the cascode-bias diode XM8 and the cascodes' own gate drive, so XM8 was made four times longer (1u by 8u instead of 1u by 2u). Its current stays at a quarter of the core's, and its gate now sits about 0.22 V further from VDD. The bias bench then gives the margins below (run by hand on the schematic, with half of the core resistor in rsil as in the bias page). The mirrors keep at least 137 mV at every corner and crossing, and the start-up settles within 24 reference cycles.

| corner | margin | set by | iref_dac | settle, 1 us ramp |
|---|---|---|---|---|
| typ | 232.8 mV | XM5 | 20.44 uA | 17.6 cycles |
| slow | 216.9 mV | XM5 | 22.07 uA | 23.1 cycles |
| fast | 227.9 mV | XM5 | 20.70 uA | 11.8 cycles |
| slow_cold (ss, 1.14 V, -40 C, wcs) | 136.9 mV | XM5 | 13.91 uA | 21.7 cycles |
| fast_hot (ff, 1.14 V, 125 C, bcs) | 182.4 mV | XM5 | 33.02 uA | 5.1 cycles |
