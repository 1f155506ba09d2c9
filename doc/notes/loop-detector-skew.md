# FB reaches the detector late

In the PLL, fb comes straight from the divider's output flip-flop. That flip-flop also drives the fb wire, the controller's input and the PFD's clock, so at slow its edge takes 252 ps from 10 to 90 %, against 35 ps for REF from its kit buffer. The PFD's FB flip-flop then switches later after its pin crossing than the REF flip-flop does after its own. The detector's zero therefore lies with FB early at the pins, by this skew:

| corner | skew, short deck | skew in the transistor run |
|---|---|---|
| typ | 46.0 ps | 46.3 ps |
| slow | 64.8 ps | 64.7 ps |
| fast | 30.7 ps | 31.0 ps |

The dead zone that the detector bench finds (31 to 41 ps) is centred on the detector's zero, because that bench drives REF and FB through the same kit buffer. At the pins of the loop it is shifted by the skew. At slow the transistor run started with FB 69 and then 71 ps early, which is only 4 to 7 ps past the detector's zero, so neither comparison gave a MODIFY pulse. The first pulse came at an error of -9 ps, as an UP pulse. A scan at slow with FB from the divider's own output stage gave UP pulses for pin errors from -17 ps upward and none at -27 and -37 ps, which puts the UP side of the dead zone 40 to 48 ps from the detector's zero, as in the detector bench.

In lock the loop settles where the detector sees zero, so the skew is only a static phase offset of the PLL. It matters to the loop bench in two places. The transistor run must place its first error from the detector's zero, and the settling run's fitted divider drives fb through a kit buffer, so the settling run and the model do not carry the skew at all.

The bench now measures the skew in a short deck (the divider released on an ideal ck, the core's detector, the PLL's fb wire and the controller's input, REF through the transistor run's buffer), which costs about 40 CPU seconds. The transistor run plans its first error 60 ps past the detector's zero on the FB side, and the run checks the skew again from the PFD's own edges. In the circuit, a kit buffer between the divider's output and fb, like REF's, would bring the two edges and the detector's zero together. That change belongs to the top level and has not been made.
