# Random jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient, so we estimate the random jitter at the 800 MHz point in pieces. The ring's own phase noise comes from its impulse sensitivity function (ISF), measured with charge kicks in a transient, and from `.noise` of one stage held at points of its cycle. The DAC and bias reach the ring through two static nodes, vtail and vbp, whose noise `.noise` gives directly. The loop's transfers then turn both into jitter. Every figure on this page is such an estimate, and the reference is taken as ideal. `rakkel/noise.py` does all of it and prints the CPU time it used.

## Ring

The ring runs on its DAC and bias exactly as in the ringdac bench, at the band and code that ringdac's band search picks for 800 MHz from its tuning table. One transient carries 37 kicks on stage 2, each a triangular current pulse of 1 fC and 10 ps: twelve phases of the cycle on each of three kinds of node (an output, the pair's common source `tail` and the cascode's source `ctail`), and one repeat of the first kick at 2 fC. A second transient has the same sources at zero current, so both runs share their breakpoints. The kicks are placed from the period and the ck edge FIRST_EDGE + 4 (the 24th) of a shorter run with the same sources at zero current, because the breakpoints alone move the ring's numerical period by about 0.05 %. The phases step by the golden section of a cycle, which keeps them spread if the period is slightly off, and the first kick and its repeat sit 0.45 of a cycle after a ck edge, where the output's ISF is flat at typ. Kicks are nine cycles apart, and a kick's lasting shift is the change in the mean offset between the two runs' ck edges over the four edges from five cycles after it to the next kick, counting ck edges from the 20th as ringdac does. That gives dφ/dq at each phase, and Γ is dφ/dq times the node's q_max, the node's capacitance (from a 100 MHz AC run of the held deck below) times its swing.

For the device noise, the unkicked run's waveforms give the voltage of every node of stages 2 and 3 at 16 instants of one cycle. A separate deck holds those nodes with ideal sources and puts a 0 V ammeter in the drain of each transistor of stage 2, so `.noise` of each ammeter (through a 1 ohm current-controlled source) is that device's short-circuit noise current at that instant. Each spectrum from 1 kHz to 1 GHz is fitted as white plus flicker (S = a + b/f). A device between nodes d and s sees Γ_d − Γ_s, with the supplies, vtail, vcas and vbp at zero. The other output of the stage takes the measured output's ISF half a cycle later. Then, with g = dφ/dq,

| part | coefficient | phase noise |
|---|---|---|
| white | W = 3 · Σ over devices of mean(g² · a) | L(f) = W / (8π² f²) |
| flicker | F = 3 · Σ over devices of mean(g · √b)² | L(f) = F / (8π² f³) |

which is the relation of Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators) with cyclostationary sources, the flicker part going through the ISF's dc value. The factor 3 counts the stages, which we take as alike.

## DAC, bias and supply

With the ring held in reset, `.noise` gives the spectra of vtail (the DAC's master node, with its cap_cmim, so τ is already in it) and of vbp (the replica's output). The ring's gains to both come from pairs of short transients with 0.5 uA pushed into and out of each node, and the supply gain from two transients at ±2 % of VDD. vbp follows vtail through the replica (about −2 mV per mV), so a third `.noise` takes a behavioural source, the frequency change (∂F/∂vtail at fixed vbp) · v(vtail) + (∂F/∂vbp) · v(vbp), as its output. The noise that vtail and vbp share, mostly the bias core's, then adds or cancels with its true sign. vtail alone, with the gain that includes the replica's response, is printed as a check.

The static supply gain is only the low-frequency end of the supply's path. A supply step on the ring on its DAC (the ring_supply bench, see the ring's page) shows a kick in the first nanoseconds and a slower overshoot that comes from the DAC, and `rakkel/supply.py` keeps their fitted amplitudes and time constants for each corner. `supply_jitter` puts the static gain measured here under those terms, so the supply reaches the ring through H(s) = static + Σ a·sτ/(1 + sτ).

## Jitter by source

`jitter_by_source(inputs, error_transfer, vco_transfer, f_low=10e3, f_high=25e6)` integrates from 10 kHz to 25 MHz. The ring's phase noise goes through error_transfer, 1/(1 + L), and the DAC and bias through vco_transfer, the output timing per unit of fractional frequency at vtail, both from the linear part of the model (rakkel/model.py). The total is the root-sum-square of the two. The supply figure is the jitter for 1 mV rms of white supply noise spread over the same band, through H(s) and vco_transfer, so a regulator can be sized from it. `write_csv` writes phase noise by source, free-running and in the loop, and doc/plots/phase_noise.py plots it.

## Results

Runs of `python3 -m rakkel.noise --tuning <ringdac run>/tuning.csv`, with the tuning tables of ringdac bench runs at the same corner (two workers, run folders ringdac_typ, ringdac_slow and ringdac_fast next to the noise runs typ, slow and fast under /work/runs/noise). Jitter is at the ring's frequency with the model's linear part at its nominal parameters (2.02 MHz bandwidth). The first-order rows use a first-order loop of 2 MHz instead.

| figure | typ | slow | fast |
|---|---|---|---|
| band, code | 6, 52 | 7, 41 | 5, 48 |
| ring frequency (MHz) | 800.17 | 801.36 | 801.33 |
| ring L(1 MHz) (dBc/Hz) | −84.7 | −92.8 | −84.3 |
| ring L(1 MHz), white part only | −90.2 | −96.3 | −88.6 |
| Γ rms / dc, output | 1.162 / 0.614 | 0.754 / 0.183 | 1.110 / 0.560 |
| Γ rms / dc, tail | 0.244 / 0.118 | 0.106 / 0.011 | 0.217 / 0.123 |
| Γ rms / dc, ctail | 0.0091 / 0.0048 | 0.0209 / 0.0016 | 0.0063 / 0.0034 |
| q_max output / tail / ctail (fC) | 73.7 / 17.7 / 0.78 | 114.0 / 25.8 / 5.50 | 50.5 / 11.9 / 0.38 |
| kick linearity, 2 fC against 1 fC | 0.5 % | −0.4 % | −1.5 % |
| vtail noise at 10 kHz / 1 MHz (nV/√Hz) | 216 / 60 | 281 / 71 | 169 / 48 |
| vbp noise at 10 kHz / 1 MHz (nV/√Hz) | 441 / 116 | 442 / 102 | 383 / 100 |
| gain to vtail / vbp (MHz/mV) | 8.17 / −8.79 | 3.64 / −2.84 | 11.01 / −11.07 |
| DAC and bias L(1 MHz), free-running (dBc/Hz) | −66.8 | −75.0 | −66.5 |
| supply gain (MHz/V) | 107 | 339 | −90 |
| ring jitter (ps rms) | 24.8 | 9.3 | 25.4 |
| DAC and bias jitter (ps rms) | 159.9 | 60.4 | 166.4 |
| vtail alone (ps rms) | 108.4 | 58.4 | 115.6 |
| total (ps rms) | 161.8 | 61.1 | 168.4 |
| ring / DAC and bias, first-order loop (ps rms) | 17.6 / 108.8 | 6.6 / 41.0 | 18.0 / 113.6 |
| supply (ps rms per mV rms) | 5.30 | 16.78 | 4.46 |
| CPU (s) | 226 | 223 | 225 |

The supply row predates the supply transfer and takes the static gain alone.

Both sources miss their budgets (ring 5.5 ps with L(1 MHz) ≤ −98 dBc/Hz, DAC 2 ps) at every corner, and the total misses the 15 ps row by a factor of 4 to 11. The slow corner is the quietest. There the ring runs with its pair clipped (see the ring-slow-corner note), the output's ISF has a much smaller dc value (0.18 against 0.61), and the ring's gains to vtail and vbp are less than half of those at typ. The noise-ring-phase-noise and noise-dac-bias notes give the causes and the changes that would fix them.

![Phase noise by source at typ](../plots/phase_noise.png)

The plot in the datasheet is made from the phase_noise.csv that the model bench wrote at typ in the `.ci/run` of commit 29762f7, where the model's fitted linear part gives the loop's transfers. Dashed lines are free-running, solid lines in the loop of the model's linear part, and the shaded band is the jitter integration band.

## Caveats

- At some phases an output kick's shift decays by about a third over six cycles before it settles, so the window catches all but a few percent of it, and the linearity check compares the first five cycles after each of the two kicks instead.
- Twelve phases resolve the ISF only roughly. Five typ runs that differed in where the kicks fell or in the time step (100 or 200 steps a cycle) gave L(1 MHz) from −84.0 to −85.2 dBc/Hz and Γ rms of the output from 1.06 to 1.28.
- The ISF is the shift five to nine cycles after a kick. A kick on tail or ctail also disturbs vcas, vbp and vtail, and in a single-kick run about 15 % of a tail kick's shift came back over the following 15 cycles. The tail and ctail terms may therefore be high by that much below about 10 MHz.
- The integrator at 100 steps a cycle moves single ck edges by about ±150 fs against each other, a pattern that comes from the time grid. Averaging over four edges leaves up to about ±100 fs, some 3 % of a typical 3 ps shift. The step is kept off a whole fraction of the period, because a step commensurate with the period locks the ring to the grid.
- Stage 2 stands for all three stages. Stage 3 also drives the buffer and stage 1 carries the reset device. The second output's ISF comes from half-cycle symmetry, which holds to 4.5 mV of a 0.36 V swing at typ.
- vcas noise, the buffer, divider and tile load, and the reference are not in the estimate. The replica's amplifier is, through vbp.
- The supply transfer's terms are typed in from hand runs of the ring_supply bench, so they must be measured again whenever the ring, DAC or bias changes. Its three terms miss the shape of the kick's first few nanoseconds, which lie above the band.
- vco_transfer carries the replica pole of vtail's path (90 MHz in the nominal model), which the supply's own path does not have. It lowers the supply's path by 4 % at 25 MHz and by less below.
- Where L(f) is above about −30 dBc/Hz (free-running, below about 20 kHz) the small-angle form is not valid. The loop suppresses that region, and only the loop's curves are integrated.
