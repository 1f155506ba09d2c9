# Counter

The counter is one synchronous up/down count of ten bits. The low four bits are the prescaler and the high six bits are the code. All ten bits are master-slave latches of our own (`cnt_bit`) and change on the falling edge of MODIFY. Each bit toggles when its carry is in, and the carries come from one Manchester chain of transmission gates (`cnt_carry`). A stage passes the carry when the bit equals DIR (all ones below it when counting up, all zeros when counting down) and kills it otherwise. Every stage ends in an inverter that restores the level and feeds the next stage, so the chain alternates polarity and odd stages kill to VDD.

The prescale ratio only picks where the code's carry comes from: VDD for P = 1, the carry out of prescaler bit 1 for P = 4, and the carry out of bit 3 for P = 16 (psel 11 also gives 16). The prescaler always counts all four bits modulo 16, so its state is the fractional part of the count and the code is floor(count / P). Saturation gates the code's carry input with `dir ? sat_hi : sat_lo`, so a count into 63 or 0 is dropped while the prescaler still moves.

Load opens both latches of every bit. While load is high the code bits follow preset and the prescaler bits follow zero, and MODIFY is ignored.

## Ports

| port | direction | meaning |
|---|---|---|
| modify | in | count on the falling edge |
| dir | in | 1 counts up; must be settled before modify falls (see timing) |
| psel1, psel0 | in | 00: P = 1, 01: P = 4, 10 and 11: P = 16 |
| preset5..0 | in | code loaded while load is high |
| load | in | level sensitive, code follows preset and the prescaler clears |
| code5..0 | out | drive the DAC switch gates |
| sat_hi, sat_lo | out | high while the code is 63 or 0 |

## Prescaler behaviour

Because the prescaler clears to zero, the first step after a load is asymmetric. From a load, P up pulses give the first step up, but a single down pulse gives a step down (the count goes from 0 to -1, and floor moves the code). After that, every P net pulses in either direction make one step, and P/2 up followed by P/2 down leave the code unchanged. A change of psel without a load keeps the prescaler state and only moves the tap. It should be made while MODIFY is low.

## Timing

The latches take data while MODIFY is high and show it after MODIFY falls. The figures below come from the schematic with estimated wire loads. The longest path is a change of DIR rippling through the prescaler, the select and all six code stages at P = 16. The bench reverses DIR on every pulse of a 50 % MODIFY train with the change a quarter period ahead of the rising edge, and lowers the period until a count is wrong.

| corner | checks | failures | modify fall to last code bit at half supply | shortest working period | bench CPU |
|---|---|---|---|---|---|
| typ | 77 | 0 | 0.43 ns | 2.0 ns (1.6 ns fails) | 223 s |
| slow | 77 | 0 | 0.57 ns | 3.0 ns (2.5 ns fails) | 199 s |
| fast | 77 | 0 | 0.31 ns | 1.6 ns (1.3 ns fails) | 242 s |

In the loop, DIR must be settled about 1.5 ns (typ) to 2.2 ns (slow) before MODIFY falls for the longest path, which a 5 ns MODIFY pulse with DIR latched ahead of it covers with margin. The preset inputs drive pass gates rather than gate inputs, so they need a CMOS driver such as a kit buffer. The latches power up in an unknown state, so every run must start with a load pulse.

## MODIFY source

The counter is clocked by the detector's MODIFY ring (`det_modosc`), which has no page of its own. Each half period is a 10 uA ramp on a cap_cmim (6.35 um square for the high phase, 6.4 um square for the low phase), reset from a rail by an unstarved device. Each ramp ends at a 6-transistor Schmitt trigger drawn in the cell, not at a kit inverter, so the output switches by its own feedback once the ramp reaches about 0.77 V (rising, high phase) or 0.51 V (falling, low phase) at typ. The detector bench gives these periods:

| corner | T_g | high / low phase |
|---|---|---|
| typ | 10.10 ns | 5.0 / 5.1 ns |
| slow | 9.18 ns | 4.65 / 4.5 ns |
| fast | 9.98 ns | 4.9 / 5.1 ns |

The thresholds and the supply still set T_g, as they did with the inverters. How the triggers were sized, and what they did and did not change in the simulator's time step, is in the note "Regenerative threshold on the MODIFY ramps".

## Device count

| part | instances | devices |
|---|---|---|
| cnt_bit (26 each) | 10 | 260 |
| cnt_carry (6 each) | 13 | 78 |
| kit gates (inputs, clock, flags) | 14 | 52 |
| total | | 390 |
