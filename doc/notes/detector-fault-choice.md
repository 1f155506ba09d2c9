# Planted fault for the dead-zone row

The fault run of signoff needs a slip in the detector that a designer could make and that turns the dead-zone row (60 ps at every corner) from passing to failing, while the detector bench still finishes. A crash is no catch.

The first candidate removed the PFD's reset delay (the dlygate4sd1 between the and2 and the nor2 in det_pfd), so that the flip-flops are cleared through the and2 and the nor2 alone once both edges are in. That does not move the row far enough. The dead zone is set where the catch flip-flops sample, three inverters after their own side's Q_N, against the other side's Q_N, and the reset only ends the caught pulse later. The delay cell adds only about 0.11 ns to the reset at typ. Without it, a 45 ps error at typ gives a caught pulse (err_up, the DIR set input) of 0.14 ns instead of 0.29 ns, which still sets the DIR latch and the MODIFY ring's gate latch, so the dead zone grew by only 9 to 15 ps.

| detector bench | typ | slow | fast |
|---|---|---|---|
| design as is | 31 ps | 41 ps | 22 ps |
| reset delay removed | 40 ps | 56 ps | 30 ps |
| sample delay of five inverters | 83 ps | 113 ps | 60 ps |

The fault that is planted instead (`tests/faults/detector_long_sample_delay.patch`) adds two inverters to each catch clock chain in det_dirlatch, as a designer might do to keep both catch flip-flops from firing near zero error (the slip the dead-zone note describes) and overdo it. The sample then comes two inverter delays later, and the row fails at typ and slow. The slow figure stays 15 ps inside the bench's 128 ps bisection bracket, so the bench still finishes and prints its figure. `signoff sim signoff/rakkel.toml detector --corner slow` on a patched copy gave the same 113 ps and reported the row missed. Its mismatch samples are another matter: three of the eight at slow went past the bracket and stopped the bench, so this patch suits the dead_zone row and not dead_zone_mismatch. In the three runs with the long sample delay, the MODIFY period, pulse count, DIR and hold checks were as in the design.

These are schematic figures from `benches/detector.py` at each corner, run on copies of the repository with each patch applied and `make netlists` rerun. The bench took 31 to 43 CPU seconds with the reset delay removed and 39 to 46 s with the long sample delay, against 35 to 45 s for the design as is.
