# Divider

The divider turns the ring clock `ck` into `fb`, one rising edge every N = 2M ck cycles with M = 4 + msel. A TSPC flip-flop with its output fed back divides by two, and a 3-bit down-counter of kit flip-flops divides the result by M.

## Ports

| port | direction | meaning |
|---|---|---|
| ck | in | ring clock, CMOS; about 8 um of gate in the prescaler |
| msel2..msel0 | in | M = 4 + msel for msel 0 to 4; codes 5, 6 and 7 give M = 5, 6 and 7 |
| div_rst | in | high holds the divider with fb low, asynchronous |
| fb | out | one rising edge every N ck cycles, high for two ck cycles |
| VDD, VSS | supply | |

## Cells

| cell | content | devices |
|---|---|---|
| div_tspc2 | TSPC divide-by-two with reset, inverter driving ck2 | 17 |
| div_count | down-counter, reload multiplexers, load value decode, fb register | 232 (4 sg13g2_dfrbp_1 and 12 gates) |

The counter counts down from K = M - 1 to 0 and reloads K on the ck2 edge that finds it at 0. The fb register samples "count is one", so fb rises on the edge that takes the count to 0. The reload path is a flip-flop output, nor3 and the mux select; the longest data path is or2, xnor2 and mux2. msel should change only while div_rst is high, because K is taken at every reload.

## Reset and first edge

While div_rst is high the prescaler holds its input node low, so ck2 stays high, the count is 0 and fb is low. The prescaler acts only on ck rising edges: whatever the phase of the release, its first action is at the first ck rising edge after div_rst falls, and ck2 first rises at the second one. The counter flip-flops therefore see their reset released at least one ck cycle before their first clock edge, and the first ck2 edge loads K.

The first fb rising edge follows the N-th ck rising edge after div_rst falls, by the ck-to-fb delay, and later edges follow every N ck cycles. A loop at the right frequency thus sees its first FB edge one reference period after the release, late by the part of a ck cycle between the release and the next ck edge plus the ck-to-fb delay. A release within the prescaler's recovery window just before a ck rising edge may or may not count that edge, as with any asynchronous release; the bench releases at 0.3 to 0.7 of the ck period and does not probe that window.

## Results

`benches/divider.py` runs each msel at 1.1 GHz and at 800 MHz, releasing div_rst at a different phase of the ck period for each msel, and checks the latency and three fb intervals in each case. It then raises the input frequency at N = 16 in steps of 0.5 GHz from 1.5 GHz until the division fails. The reload settle is the latest change of a counter flip-flop input after a ck2 rising edge at 1.1 GHz, against a ck2 period of 1818 ps. Power is the divider's supply alone, at 800 MHz and N = 16. The last two rows are crossings of the corners, run once with their own model header.

| corner | failures / checks | latency (ck cycles) | ck to fb (ps) | reload settle (ps) | highest input passed (GHz) | power (uW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ | 0 / 52 | N | 324 | 657 | 3.0, top of the search | 123 | 482 |
| slow | 0 / 52 | N | 449 | 910 | 2.0 | 109 | 378 |
| fast | 0 / 52 | N | 241 | 472 | 3.0, top of the search | 140 | 521 |
| ss, 1.14 V, -40 C | 0 / 52 | N | 443 | 921 | 2.0 | 106 | 512 |
| ff, 1.14 V, 125 C | 0 / 52 | N | 294 | 582 | 3.0, top of the search | 118 | 525 |

At the slow corner the 2.5 GHz run fails in the counter, not the prescaler: ck2 toggles with its 800 ps period, but the reload settle of about 900 ps no longer fits. The reload path thus has about twice the time it needs at 1.1 GHz.
