# The DAC's reference follows V_SG/R

The ring's swing is one V_SG of its load diode, and its frequency follows its tail current, so a DAC reference of the constant-gm core's 1/(µ·R²) spread the frequency at one band and code by 2.4 to 3.5 over the corners and crossings (“Review of the swing and crossings change”, T2). The DAC's reference iref_dac now comes from a V_SG/R source in bias_core, and the frequency goes as V_SG/(R·C·V_SG) = 1/(R·C). iref_sw and iref_mod still come from the constant-gm core.

## Design

| device | size | reason |
|---|---|---|
| Mref_diode | PMOS 20u by 0.26u | the ring loads' length; at 20 uA it runs at the band-0 load diode's density (about 1 uA/um), where the frequency spread was widest |
| Rref | rppd 1u by 96u | 19.5 uA at typ, which puts band 0 code 0 under 400 MHz at fast and hot; rppd only, since rsil's +3100 ppm/K pushes the current the wrong way (the plan’s “Review of the tracking bias”, E2) |
| Msink_d, Msink_x, Msink_out, Msink_diode | NMOS 4u by 2u | one size; d and x sit at the same level, so the two sinks need no cascode |
| Mamp_x, Mamp_d | NMOS 4u by 1u | amplifier pair that holds x at d |
| Mamp_load, Mamp_out | PMOS 4u by 1u | mirror load |
| Mamp_tail | NMOS 4u by 4u | tail at half the reference current, a copy of the sinks |
| Mshift | PMOS 16u by 1u | turns the amplifier's output o into the sinks' gate g, at four loads' width for four times their current |
| Camp | cap_cmim 80u by 80u | the loop's dominant pole on o |
| Mref_mirror, Mref_cascode | PMOS 24u by 2u (m=2), 8u by 0.5u (m=2) | the output diode, sized as M12 so that M12 copies it 1:1 into iref_dac |
| Mstart_pull, Mstart_sense, Mstart_kick | 0.15u by 40u, 0.4u by 2u, 1u by 1u | start-up: the kick pulls o down while the sinks' gate is low |

The amplifier's output drives the sinks through Mshift rather than directly. With the NMOS pair's output on the sinks' gate, the gate sat at about 0.35 V at fast and hot, under the pair's common source, so the pair ran in triode. x was then held 60 to 100 mV off d, 15 to 25 % of V_SG (first trial, folder /work/dev/ref).

## Failures on the way

| found | cause | fix |
|---|---|---|
| x 60 to 100 mV off d at fast_hot and fast_wcs_hot | the amplifier drove the sinks' gate directly, and that gate sat below the pair's source | Mshift and Msink_diode between the amplifier's output and the sinks |
| offset of 3 to 26 mV, which moved by 0.45 mV for 2 % of VDD (0.09 %/% of current at slow, 0.19 at fast_hot) | an rppd tail set the amplifier's current from the supply, so the loads' and Mshift's densities differed | the tail is a copy of the sinks, and Mshift is four loads wide: offset 0.0 to 1.5 mV, 0.008 to 0.055 %/% |
| the bias bench's currents still moving after 6 us at typ, slow_cold and slow_bcs_cold | the loop oscillated near 200 kHz, with x - d swinging by ±150 mV. A 10u by 10u Camp put the dominant pole near 0.5 MHz against a loop gain of about 500, above the poles at x and g | Camp of 80u by 80u (about 10 pF): the loop settles in under 2 us at every point |
| no current at all once the amplifier's tail was a copy of the sinks | a zero-current state: no sink current means no tail current | Mstart_pull, Mstart_sense and Mstart_kick, in the style of the core's M9 to M11 |

## Figures

Measured in this order: the reference alone, then the bias bench. The reference alone drives 0.55 V outputs, with one .op at 0.98, 1.00 and 1.02 times VDD (folder /work/dev/ref, file ref_psr_final.txt). The bias bench uses its 1 us ramp (folders /work/dev/runs/bias2_<point>). All figures are from the schematic.

| point | iref_dac | current for 1 % of VDD | x - d | settle, 1 us ramp |
|---|---|---|---|---|
| typ | 19.46 uA | 0.014 % | -0.25 mV | 9.5 cycles |
| slow | 16.33 uA | 0.036 % | -0.35 mV | 20.8 cycles |
| fast | 21.26 uA | 0.010 % | -0.30 mV | 4.5 cycles |
| slow_cold | 20.85 uA | 0.022 % | -0.02 mV | 13.8 cycles |
| fast_hot | 15.39 uA | 0.055 % | -1.17 mV | 24.4 cycles |
| slow_bcs_cold | 25.95 uA | 0.033 % | 0.28 mV | 11.0 cycles |
| fast_wcs_hot | 12.06 uA | 0.050 % | -1.50 mV | 30.5 cycles |
| slow_bcs_rc | 20.63 uA | 0.044 % | -0.14 mV | not run |
| fast_wcs_rc | 17.01 uA | 0.008 % | -0.35 mV | not run |

The settling times were measured with Rref at 94u (2.5 % more current); the other columns with the kept 96u. The current spreads by 2.15 over the seven points of the band plan. That is intended: the source follows V_SG/R, and the resistor's corner runs against the transistors' at the passive crossings, so the ring's frequency follows 1/(R·C) (see the crossings document). The bias bench's limit is 64 cycles.
