# Ringdac frequencies after start-up

The ringdac bench used to time rising ck edges 4 to 12 after reset release. The ring's frequency still falls by about 1 % over the first 40 cycles (800.0 MHz over edges 4 to 12 and 792.0 MHz from edge 40, band 6 code 49, typ), so the tuning curves, range, overlap and pushing were start-up figures. Every transient of the bench now counts rising edges from release and times edges 40 to 48 for the curves and 40 to 50 for the operating points, with the stop time sized for those edges.

The runs are about four times longer, so each sweep is dealt out to three ngspice decks that run side by side, each on one thread. The bench also measures band 7 at codes 48 and 54, and prints the fractional code at which band 7 reaches 800 MHz and band 0 reaches 400 MHz. The band plan is to put these at code 54 or below and at code 9 or above at every corner, so that a lock needs no move at the ends of the code. A target outside its band is printed at code 0 or 63 with a line on stderr. Neither code gates anything yet.

Both columns are schematic figures at typ. Before is the signoff run of commit 0f83d33 in a clean clone. After is `RAKKEL_CORNER=typ python3 benches/ringdac.py` on commit ea6f373 with this change.

| figure | before, edges 4 to 12 | after, edges 40 and later |
|---|---|---|
| band 0 code 0 (f_low_mhz) | 310.5 MHz | 309.05 MHz |
| band 7 code 63 (f_high_mhz) | 956.7 MHz | 952.00 MHz |
| band overlap, smallest | 5.54 % | 5.51 % |
| pushing, worst of the five targets | 0.254 %/% | 0.263 %/% |
| code_800_band7 | not printed | 8.75 |
| code_400_band0 | not printed | 63, clamped (band 0 tops out at 368.2 MHz) |
| CPU | 340 s | 458 s |
| wall time | about 340 s, three decks in turn | 163 s on three cores |

At typ 400 MHz lies above band 0, and the bench picks band 1 at code 47 for it. The 800 MHz point lies at code 8.75 of band 7 and at code 52 of band 6. Band 7 is straight near its top. The chord from code 32 to 63 misses the measured frequency by less than 0.01 MHz at code 48 and by 0.09 MHz at code 54, which is 0.03 code, so interpolation over codes 0, 32 and 63 would have been fine at typ. The slow and fast corners were not run with this change.
