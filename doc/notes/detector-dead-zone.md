# Detector dead zone

The first error catch sampled "REF in, FB not yet" from a nor2b gate with a clock taken from OR(up, dn) through a buffer. The nor2b output rose through its inverted input and reached the catch flip-flop after its clock, so even a 300 ps error gave no MODIFY pulse. The catch flip-flops now take the other side's Q_N as data and a clock from their own side's Q_N, which switches about 50 ps before Q in sg13g2_dfrbp_1, so data is valid from reset and only the hold side of the sample sets the dead zone.

With one inverter from Q_N to the catch clock, both catch flip-flops fired for errors near zero, DIR ended low, and the bisection gave 24 ps for REF leading but 1 ps for FB leading. Three inverters in the clock path move the sample about 40 ps later, so only the leading side can catch and the dead zone is about 30 ps at typ for both signs.

At the slow corner the first error after hold measured 65 ps against 41 ps for later errors, because the bench sent the first REF edge 0.26 ns after the flip-flop reset was released and the PFD flip-flop was still recovering. The bench now releases hold 2 ns before the first edge; the loop must also leave that much time between hold falling and the next REF edge.
