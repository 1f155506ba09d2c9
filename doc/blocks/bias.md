# Bias

The bias block is a constant-gm reference in one leaf cell, `bias_core`. M1 and the four-times-wider M2 share their gate, and the resistor in the source of M2 sets the core current to 10 uA at typ. Half of that resistor is rppd (R1, 1u by 16.5u) and half rsil (R2, 0.5u by 305u). rsil rises by about 3100 ppm/K, which holds the current down when hot, so the outputs give 20.4, 22.1 and 20.7 uA at typ, slow and fast instead of 20.1, 27.6 and 16.9 uA with rppd alone. The PMOS mirror above them is a low-voltage cascode whose gate, pcasc, comes from the narrow diode M8, made 8u long so that the mirrors keep at least 137 mV of V_SD over V_DSsat at every corner and crossing (note on the bias mirrors' triode margin). The drain of M2 is held near the drain of M1 by the NMOS cascode M18, whose gate comes from the narrow diode M20, because the drain of M2 would otherwise follow VDD.

The three outputs are copies of the core PMOS with their own cascodes. Each one sources into a grounded NMOS diode in the block that uses it. The drains of the output mirrors sit at 0.98 V at the slow corner, and the dac input takes 0.46 V at typ and 0.56 V at slow, so the output cascodes keep ample margin.

| port | direction | nominal at typ |
|---|---|---|
| iref_dac | out | 20 uA into the dac input |
| iref_sw | out | 20 uA into the ring's replica input |
| iref_mod | out | 10 uA into the detector's MODIFY oscillator |
| VDD, VSS | supply | 1.2 V |

The loop has a second stable state with no current, and the start-up circuit is the only way out of it. M9 is a weak pull-up on the startup node, and M11 then pulls pbias down and nbias up. M10 is one tenth of M1, so it takes startup low only after the core carries about 1 uA, and from then on M11 has a negative Vgs. With M11 disconnected the start-up bench stays at 0.5 nA and fails, as it must.

The current follows the constant-gm law, so it rises with temperature. The ring takes its swing from the same current through its replica resistor, so the frequency does not follow it, but headroom in the dac does.

## Results

`benches/bias.py` ramps VDD from zero with the dac input and two NMOS diodes (4u by 1u) as loads. The settling time counts from VDD at 95 % until all three currents stay within 2 % of their final values, in 20 ns reference cycles. The limit is 64 cycles.

| corner | settle, 1 us ramp | settle, 10 us ramp | iref_dac | iref_sw | iref_mod | CPU |
|---|---|---|---|---|---|---|
| typ | 18.2 cycles | 0 | 20.06 uA | 20.07 uA | 10.04 uA | 15 s |
| slow | 22.4 cycles | 0 | 27.53 uA | 27.55 uA | 13.78 uA | 13 s |
| fast | 13.1 cycles | 0 | 16.89 uA | 16.89 uA | 8.45 uA | 14 s |

With the 10 us ramp the currents are settled before VDD reaches 95 %. The crossings are in the bias-crossings note. The output current moves by 0.04 % for 1 % of VDD at typ.
