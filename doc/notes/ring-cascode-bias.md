# Slow cascode bias after reset release

With 20 uA in a 1u/4u diode, the cascode gate node (about 0.4 pF of cascode gates) recovered with a time constant near 5 ns. The tail edges kicked it by up to 0.15 V when ring_rst fell, and the ring ran 15 % fast for about 10 ns after release, and a tail step took 6 ns to reach 90 % of its frequency change. The bias now runs at 80 uA and the node carries a 1 pF cap_cmim, so the kick is a few millivolts and the frequency settles within two cycles of release.
