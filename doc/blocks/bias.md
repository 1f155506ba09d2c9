# Bias

The bias block is one leaf cell, `bias_core`, with two references. iref_dac comes from a V_SG/R source: a PMOS diode of the ring loads' length (Mref_diode, 20u by 0.26u) and an rppd (Rref, 1u by 96u) carry the same current, and an amplifier holds the resistor's node at the diode's, so the current is V_SG/R, 19.5 uA at typ. With the ring's swing one V_SG of its load diode, the frequency at one band and code then follows 1/(R·C) (note on the V_SG/R reference, and the crossings document). The amplifier drives the sinks' common gate through Mshift, its tail is a copy of the sinks, and a start-up kicks its output while the sinks are off. The output diode Mref_mirror is copied 1:1 into iref_dac by M12 and M13.

iref_sw and iref_mod come from a constant-gm core. M1 and the four-times-wider M2 share their gate, and the resistor in the source of M2 sets the core current to 10 uA at typ. Half of that resistor is rppd (R1, 1u by 16.5u) and half rsil (R2, 0.5u by 305u); rsil rises by about 3100 ppm/K, which holds the current down when hot. The PMOS mirror above is a low-voltage cascode whose gate, pcasc, comes from the narrow diode M8, made 8u long so that the mirrors keep at least 137 mV of V_SD over V_DSsat at every corner and crossing (note on the bias mirrors' triode margin). The drain of M2 is held near the drain of M1 by the NMOS cascode M18, whose gate comes from the narrow diode M20. iref_sw sets the floor of the ring's cascode bias, and iref_mod sets the detector's MODIFY period, which the model checks at every corner.

The outputs are cascoded PMOS copies, each sourcing into a grounded NMOS diode in the block that uses it.

| port | direction | nominal at typ |
|---|---|---|
| iref_dac | out | 19.5 uA into the dac input, V_SG/R |
| iref_sw | out | 20 uA into the ring's replica input |
| iref_mod | out | 10 uA into the detector's MODIFY oscillator |
| VDD, VSS | supply | 1.2 V |

The constant-gm loop has a second stable state with no current, and its start-up circuit is the only way out of it. M9 is a weak pull-up on the startup node, and M11 then pulls pbias down and nbias up. M10 is one tenth of M1, so it takes startup low only after the core carries about 1 uA, and from then on M11 has a negative Vgs. With M11 disconnected the start-up bench stays at 0.5 nA and fails, as it must.

The V_SG/R source has a zero-current state too (no sink current, so no amplifier tail), and Mstart_pull, Mstart_sense and Mstart_kick take it out in the same way.

## Results

`benches/bias.py` ramps VDD from zero with the dac input and two NMOS diodes (4u by 1u) as loads. The table below was measured on the constant-gm iref_dac; the V_SG/R source's figures at the seven points of the band plan are in the note on it, and the clean-clone CI's in the datasheet. The settling time counts from VDD at 95 % until all three currents stay within 2 % of their final values, in 20 ns reference cycles. The limit is 64 cycles.

| corner | settle, 1 us ramp | settle, 10 us ramp | iref_dac | iref_sw | iref_mod | CPU |
|---|---|---|---|---|---|---|
| typ | 18.2 cycles | 0 | 20.06 uA | 20.07 uA | 10.04 uA | 15 s |
| slow | 22.4 cycles | 0 | 27.53 uA | 27.55 uA | 13.78 uA | 13 s |
| fast | 13.1 cycles | 0 | 16.89 uA | 16.89 uA | 8.45 uA | 14 s |

With the 10 us ramp the currents are settled before VDD reaches 95 %. The crossings are in the bias-crossings note. The output current moves by 0.04 % for 1 % of VDD at typ.
