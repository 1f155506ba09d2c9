# Bias supply rejection

The first core had the drain of M2 directly on pbias, which sits a PMOS Vgs below VDD. The DIBL of M2 then moved all three outputs by 0.47 % for 1 % of VDD, and a longer M2 (6u instead of 2u) did not help. The NMOS cascode M18 now holds the drain of M2 near the drain of M1, with its gate on the narrow diode M20, and the outputs move by 0.04 % for 1 % of VDD. M3 and M5 were widened to 24u so that pbias keeps the cascode in saturation at the slow corner.
