# Transistor run at slow and fast

The ten-cycle transistor run locks at every corner, but two of its corners do not behave like typ. Both are open, and the figures below come from the loop bench in the `.ci/run` of commit 5b492e9 (schematic).

At slow the run starts on code 41 with FB 68.5 ps early, and the next comparison has FB 71.3 ps early. Neither gives a MODIFY pulse, although the detector bench puts the dead zone at slow at 40 ps (REF leading) and 41 ps (FB leading). The first pulse comes at the sixth REF edge, as an UP pulse, and the code does not move in the ten cycles. The detector bench drives REF and FB through kit buffers from ideal pulses, while in the loop FB comes from the divider's output flip-flop, so the in-loop dead zone may be wider than the bench's. This has not been measured yet. The next step is a detector bench case with FB from the divider's own output stage.

At fast the run starts on code 48 with FB 62.9 ps early, steps down to 47 at once and back up to 48 two cycles later, as planned. The FB error then grows from -10 ps to +607 ps within three cycles and decays over the rest of the run, and the ck period moves by 30.6 ps peak to peak. One LSB at fast is about 0.3 % of frequency, which cannot walk the phase by 283 ps in one reference cycle, so the code step itself seems to disturb the ring more than one LSB does. Candidates are a glitch through intermediate codes while the carry ripples from 47 to 48 (101111 to 110000), and charge injection of the fine DAC's switches into the tail master. Neither has been checked yet.
