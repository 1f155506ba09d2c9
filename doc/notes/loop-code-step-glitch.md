# Code steps disturb the ring

At fast the ten-cycle transistor run gave 30.6 ps of period jitter against the 12 ps limit. The loop locks between codes 47 and 48 of band 5 there, so its limit cycle crosses 47/48 (101111 to 110000), where five bits of the fine DAC switch at once. Each crossing, in either direction, pulls the DAC's sum node down by 5 to 7 mV for about 100 ps, and the node takes about 10 ns to return. The tail master and vtail follow, the ck period grows from 1248 to 1272 ps, and FB falls about 280 ps behind in the next REF cycle. That is the +607 ps excursion of the first run. A static step of one code moves sum by only 0.2 mV.

The fault is in the fine DAC, not in the counter or the bench. The ring on its DAC with the code bits driven by ideal simultaneous edges (fast, 200 steps a ck cycle) gives the same dip:

| code step | sum dip | longest ck period after it |
|---|---|---|
| 48 to 47 | 6.5 mV | 1268.6 ps (1247.0 before) |
| 47 to 48 | 5.4 mV | 1267.3 ps |
| 48 to 49 (one bit) | 0.9 mV | 1249.2 ps |

In the transistor run the counter passes through 111111 for about 50 ps on the way from 48 to 47, but skewing the bits the other way in the ideal deck changed nothing, so the intermediate codes are not the cause. A bit that is switched off steers its current into ground, so its switch node sits at 0 V. When it is switched on, that node must rise to the sum voltage (0.33 V at fast), and the charge comes out of sum. At typ, where the lock now lies at 51.8, the run steps between 52 and 51 (110100 to 110011, three bits), and the period jitter is 12.75 ps, also over the limit. At slow the run steps between 41 and 40 (one bit) and gives 8.7 ps.

The fix belongs to the fine DAC. The off side of every bit should go to a dump node held near the sum voltage instead of ground, so that a switch node hardly moves when its bit changes. One trial with a diode-connected dump device (4u by 4u, two fingers) in a copy of the cell cut the dip on 48 to 47 from 6.5 to 0.4 mV and on 47 to 48 from 5.4 to 2.2 mV, and the longest period after the steps from 1268.6 to 1256.9 ps. The dump must track sum over the codes, for example as a scaled copy of the sum diode, so that the remaining dip shrinks at every code. The loop bench has not been run with a changed DAC, and period jitter at fast stays pending until it is.
