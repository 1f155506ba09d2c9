# Jitter reduction attempts

The random jitter estimate (see Random jitter estimate) gave 161.8 ps rms at 800 MHz at typ, 160 ps of it from the DAC and bias. Three circuit changes were tried against that figure, each on top of the one before, in the dac_band and ring_replica leaf cells only. Every jitter figure below comes from `python3 -m rakkel.noise` with a ringdac tuning table from the same netlists, and the loop is the model's linear part at its nominal parameters (2.02 MHz). The best state reaches 85.0 ps at typ and 36.5 ps at slow, so the 15 ps row is still missed by a factor of 5.7, and the ring alone gives 23.6 ps.

The changes were made and measured in a copy of the project and are not in the design. The best state still misses the row by a factor of five, it adds 19 % of peaking to the replica's response at slow and stretches the start-up of the master to 77 of the 128 settle cycles, and the loop bench was not run on it, so it was not taken into the netlists that CI judges. The attempts count as the row's first three, and the analysis at the end says what the next one has to change.

## The three changes

**1. Bias filters.** The reference currents into the DAC and the replica are static, so their mirror gates now sit behind an RC low-pass. In dac_band, R2 (rhigh, 0.5u by 1000u, about 3 MΩ) and C1 (cap_cmim, 100u by 100u, about 15 pF) sit between the input diode M1 and the gates of M2 and M4, a corner of about 3.5 kHz. In ring_replica the diode Mref stays on iref_sw, and every other iref_sw gate moves to iref_quiet behind Rfilter and Cfilter of the same size. Such a filter would take milliseconds to charge at power-up, so a transmission gate shorts each resistor until a timer has run. The timer node is held at VDD by a cap to VDD (C2, Ctimer) and pulled down by a small NMOS copy of the reference current (M25, Mtimer), so it starts only once the bias runs. Two kit inverters turn it into the gate drive. At typ the bypasses open about 5 us (dac) and 9 us (replica) after the supply is up, and the gates then stay where the bias put them.

**2. Quieter replica.** The replica was scaled to four times a half stage (tail m = 12, with the cascode, pair and loads scaled alike), the amplifier's mirror went from 4u by 1u to 8u by 2u, and the swing reference reaches the amplifier through a second filter (Rreference, Creference, same sizes as above, with the cap to VDD because vref hangs from VDD). The best state keeps all of this but scales the replica to twice a half stage (tail m = 6, cascode 40u, pair 60u, loads 16u and 24u) and shrinks Ccomp from 18u by 18u to 15u by 15u, which keeps the replica about as fast as it was.

**3. Band mirrors at lower gm/I.** The stage A PMOS (M8, M9, M10, M22) go from 4u to 8u long and the input NMOS (M1, M2, M4) from 2u to 4u, at the same widths and finger counts. This lowers gm/I and doubles the gate area of the mirrors that carry the band current.

| attempt | change | jitter at typ, ring / DAC and bias / total (ps) | ring L(1 MHz) | side effects at typ |
|---|---|---|---|---|
| none | design before the changes | 24.8 / 159.9 / 161.8 | −84.7 dBc/Hz | |
| 1 | bias filters with start-up bypass | 23.3 / 112.4 / 114.8 | −85.1 dBc/Hz | f_low 310.2 MHz, f_high 960.7 MHz, overlap 5.54 %, pushing 0.246 %/%, dnl −0.040 LSB, tau 27.5 / 13.5 ns, replica pole 83 MHz (was 88), bias bench 18.3 cycles, start-up 69 cycles |
| 2 | replica at four times a half stage, larger amplifier mirror, reference filter | 23.5 / 79.3 / 82.7 | −85.1 dBc/Hz | f_low 309.9 MHz, f_high 961.0 MHz, overlap 5.56 %, pushing 0.252 %/%, replica pole 62 MHz, replica settling 20 ns (was 8.4), α pulse 0.284 cycles (was 0.323), power 2.84 mW (was 2.29) |
| 3 | longer band mirrors | 23.5 / 74.8 / 78.4 | −85.1 dBc/Hz | f_low 312.9 MHz, f_high 972.1 MHz, overlap 5.53 %, pushing 0.244 %/%, dnl −0.008 LSB, worst of 8 mismatch samples −0.155 LSB (−0.206 before), tau 27.3 / 13.5 ns |
| best | 3 with the replica at twice a half stage and Ccomp 15u | 23.6 / 81.7 / 85.0 | −85.1 dBc/Hz | see below |

Attempt 1 ran at the tuning point of the unchanged design (band 6, code 52), where it ran at 807.7 MHz. The gate leakage of the iref_quiet mirrors through 3 MΩ holds that node 1.2 mV below iref_sw at typ and 2.4 mV at slow, which moves the ring by about 1 % at a fixed code. The tuning absorbs it. A ringdac run made afterwards puts 800 MHz at code 49 of band 6 and gives f_low 310.2 MHz, f_high 960.7 MHz, overlap 5.54 % and pushing 0.246 %/%. Attempt 2 with four times a half stage slows the replica, so the α kick of ring_step dropped to 0.284, 0.128 and 0.191 cycles at typ, slow and fast, against 0.323, 0.174 and 0.254 before. That would lower the loop's proportional gain by up to 26 %, so the best state keeps the replica at twice a half stage and trims Ccomp, at a cost of 6.6 ps. The trimmed Ccomp leaves 19 % of peaking in the replica's response at slow, where there was none before, so the replica loop's margin should be checked before these netlists are frozen.

## Best state at the three corners

| figure | typ | slow | fast |
|---|---|---|---|
| band, code at 800 MHz | 6, 45 | 7, 39 | 5, 40 |
| ring frequency (MHz) | 799.3 | 801.2 | 801.4 |
| ring L(1 MHz) (dBc/Hz) | −85.1 | −92.7 | −84.4 |
| DAC and bias L(1 MHz), free-running (dBc/Hz) | −73.3 | −80.4 | −72.5 |
| ring / DAC and bias / total jitter (ps rms) | 23.6 / 81.7 / 85.0 | 9.4 / 35.2 / 36.5 | 25.1 / 89.5 / 93.0 |
| total before the changes (ps rms) | 161.8 | 61.1 | 168.4 |
| f_low, f_high (MHz) | 312.9, 972.0 | 362.4, 842.9 | 337.9, 1119.8 |
| overlap_min_pct | 5.52 | 4.53 (4.53 before) | 6.24 |
| pushing (%/%) | 0.243 | 0.503 (0.494 before) | 0.187 |
| code_800_band7, code_400_band0 | 2.8, 63 | 38.6, 41.1 | 0, 49.8 |
| power at 800 MHz (mW) | 2.47 | 3.19 | 2.03 |
| dnl_min_lsb | −0.008 | −0.016 | −0.009 |
| tau, band 0 / band 7 (ns) | 27.3 / 13.5 | 31.0 / 16.5 | 23.5 / 11.5 |
| band ratio, min / max | 1.134 / 1.141 | 1.130 / 1.140 | 1.134 / 1.139 |
| replica pole (MHz) | 82.0 | 73.1 | 82.5 |
| replica peaking in ring_step's AC run | 2.2 % | 19.3 % | 1.1 % |
| α pulse (cycles), before in brackets | 0.336 (0.323) | 0.165 (0.174) | 0.240 (0.254) |
| bias bench settling (cycles) | 18.3 | 22.4 | 13.3 |
| start-up, master copy within 2 % / vbp within 1.8 mV (cycles after VDD at 95 %, 1 us ramp) | 77 / 72 | 78 / 95 | 71 / 71 |

The start-up figures come from a deck of the bias, DAC and ring held in reset with the supply ramped in 1 us and in 10 us. With the 10 us ramp both nodes settle within 24 cycles at every corner. The mismatch figure is from `signoff sim` with 8 samples at typ. The slow corner already missed overlap and pushing before these changes (see the ring-swing-clipping note), and the changes leave both where they were.

## Failures met on the way

- A first replica with larger level shifters (16u by 2u) and amplifier inputs (32u by 2u) raised the amplifier's tail node by 150 mV, because the longer devices have a lower threshold. At band 7 the input on the vbp side then left saturation, the replica stopped tracking (18 mV of error) and overlap fell to 4.87 % and pushing rose to 0.407. The shifters and inputs were put back to their old sizes.
- An NMOS-only bypass did not conduct at the slow corner, where iref_sw sits at 0.69 V, and the filtered node froze 10 % low. The bypasses are transmission gates now. Attempts 1 and 2 were measured with the NMOS-only bypass, which is off in every run but the start-up deck, so their noise figures do not depend on it.
- With the reference filter's cap to VSS, a 10 us supply ramp at the fast corner left vref_quiet at the value of 98 % of VDD, 10 mV off. The cap goes to VDD now, and the replica's timer cap is 45u by 45u so that it opens after the supply has settled.
- Stage B and C NMOS at 16u long (instead of 8u) squeezed the band 1 mirror at the slow corner, and the band ratios went to 1.061 and 1.284. The tail's PMOS mirror at 2u long raised tau at band 0 to 31 ns at typ. Both were put back.
- While the filters were being sized, the dac bench showed single-code DNL of −0.42 LSB at typ, −1.64 and −1.03 LSB at fast and −0.77 LSB in one mismatch sample, each at a code without a carry. These are not in the circuit. At reltol 1e-5 the same operating points give regular steps, and the error sits in the tail's mirror node, which the default reltol of 1e-3 lets stop 0.3 mV short. The final netlists pass, but a glitch comes and goes with the solver's path, so the dac bench's DC run would be safer with a tighter reltol.

## What is left

A per-device `.noise` of the ring frequency, weighted by the loop's transfer, reproduces the 81.7 ps of the best state at typ and splits it as follows (root-sum-square shares).

| part | jitter (ps) | largest devices |
|---|---|---|
| replica | 59.5 | load 39.0, tail 24.4, level shifter 21.4, amplifier 29 together |
| DAC tail | 37.3 | master 25.5, PMOS mirror 23.4 together |
| DAC band mirrors | 38.0 | stage A diode 21.0, M2 17.7, M9 16.4, stage B diode 13.7 |
| fine DAC | 14.1 | reference diode and main leg |
| bias core | 8.1 | what the filters leave of M5, M1 and M3 |

Two floors now set the figure. The ring alone gives 23.6 ps at typ (flicker of its load PMOS through the output ISF's dc value), more than the whole 15 ps row, so nothing on the DAC side can meet it. On the DAC side the largest terms are devices that the ring copies (the replica's load and tail are replicas of the stage devices, and the master is what the ring tails mirror), and their noise sets the frequency through the ring's 1 % per mV sensitivity to vtail. Scaling the replica further gains little (78.4 ps at four times a half stage) and slows the α kick.

Reaching 15 ps would take all of the following. The ring's load devices need about four times the area and a smaller ISF dc value, as the ring phase noise note describes, to bring the ring to its 5.5 ps budget. The master and the ring tails need a lower gm/I together (longer devices at the same ratio, or rppd degeneration in every tail), with the master's cap resized to keep tau, which lowers both their noise and the sensitivity to vtail. Finally the static part of the tail current should be filtered at a few kHz while the α kick stays fast, for example by feeding the band and fine current through a filtered master and the α step through separate tail devices in each stage. The DAC and bias need about 15 dB less frequency noise in the loop band than the best state for a 14 ps share.

The model bench was run on both netlists at typ and slow (table below). Its fitted α holds the proportional step for 80 ns, so the slightly slower replica does not show there, and the loop figures barely move. With the fitted loop of the 800 MHz point, the model bench's own jitter figure for the best state is 75.1 ps at typ (ring 20.7 ps, DAC and bias 72.2 ps). The longer relock at typ is probably from the stored presets, which were written for the old tuning and now sit a few codes off (800 MHz moved from code 52 to code 45 of band 6). This was not checked, and tests/cases/model_presets.toml would be rewritten with `--presets-out` if the change lands. The loop bench was not run, and the detector bench was not rerun because none of its cells changed.

| model bench | typ, before | typ, best | slow, before | slow, best |
|---|---|---|---|---|
| bw_min_mhz, bw_max_mhz | 2.003, 2.388 | 2.018, 2.370 | 1.339, 1.633 | 1.355, 1.630 |
| pm_min_deg | 70.1 | 70.1 | 70.4 | 70.5 |
| alpha | 0.185 | 0.186 | 0.136 | 0.136 |
| relock_max_us | 0.34 | 0.68 | 0.34 | 0.38 |
| limit_cycle_jitter_pp_ps (all points) | 5.64 (9.92) | 5.81 (10.22) | 3.93 | 4.00 |
| jitter_rms_ps (ring, DAC and bias) | 146.0 (22.2, 144.3) | 75.1 (20.7, 72.2) | | |

