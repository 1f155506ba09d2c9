# Rakkel

Rakkel is a per-tile clock generator for IHP SG13G2 with 1.2 V sg13_lv devices. It takes a shared 50 MHz reference and gives the tile 400 to 800 MHz (N = 8 to 16 in steps of 2). The loop is a pulse-stream coded PLL: a single phase-frequency detector gates a small ring oscillator, which sends MODIFY pulses with a DIRECTION while a phase error lasts. A 6-bit saturating up/down counter with a Manchester carry chain counts them through an up/down pre-counter, and its code sets a cascoded fine current DAC on top of a 3-bit geometric band DAC. The detector's UP and DN pulses also switch about 26 % of that current into the ring, which gives the stabilising zero without a charge pump or a loop-filter resistor. The ring is three source-coupled differential stages, each side loaded by a PMOS diode that sets the swing and a PMOS current source whose gate is a diode fed by master copies, so the ring's frequency rises with its tail current at once. A TSPC divide-by-two and a programmable down-counter close the loop, and a SystemVerilog controller sequences start-up, searches the band, declares and watches lock, and keeps five operating points in a register block.

```
 REF ─► detector ─ MODIFY, DIR ─► counter (÷P, 6 bit) ─ code ─► dac ─ vtail ─► ring ─► ck (tile)
   ▲        │ UP, DN ──────────────────────────────────────────►│ (±α)             │
   │        └─────────────────── FB ◄── divider (÷2, ÷M) ◄───────────────────────┘
 controller: band, preset, load, psel, hold, msel, ring_rst, div_rst; reads code, sat, FB
 bias: reference currents for dac, ring cascode bias and the MODIFY oscillator
```

## Results

Figures marked schematic come from transistors with junction areas and estimated wire loads. The ring has a first drawn cut, judged on its own (below), and every figure of this table comes from the schematic ring, resized since that cut. Figures marked model come from the phase-domain model fitted at that corner by its own block simulations. Random jitter is an estimate from .noise and the impulse sensitivity function, with the reference taken as ideal. Every figure comes from one `.ci/run` of commit ca3526d in a clean clone on 8 cores, whose `signoff run signoff/rakkel.toml` ended SIGNOFF OPEN with 21 of 32 items passed, every miss on the pending list and the 3 planted faults caught. It does not meet the same rows as that of commit c3c18ed. Pushing at the two crossings, met there before, is now not measured, because the ringdac bench prints that row only when all five targets lie within the range. Pushing at typ now misses too, so its row is pending at typ and slow instead of at slow alone. Every other status is unchanged. Between the two runs the ring's control changed (below). The highest frequency moved by -0.5 to +3.5 %, pushing rose at every corner, the loop bench's period jitter rose from 8.38 to 11.03 ps at typ, and the random jitter estimate fell. The full tables, with every corner and the CPU time of each run, are in the [datasheet](doc/datasheet.md).

| row | limit | typ | slow | fast | source, bench | status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 code 0 | at most 400 MHz | 307.0 | 323.1 | 326.1 | schematic, ringdac | met |
| highest frequency, band 7 code 63 | at least 800 MHz | 914.6 | 841.6 | 978.2 | schematic, ringdac | met |
| band overlap | at least 5 % | 5.31 | 4.90 | 5.40 | schematic, ringdac | pending at slow |
| pushing at a fixed code | at most 0.3 %/% | 0.338 | 0.459 | 0.159 | schematic, ringdac | pending at typ and slow |
| smallest bandwidth over the five points | at least 1.5 MHz | 2.21 | 2.06 | 2.06 | model, model | met |
| largest bandwidth over the five points | at most 3 MHz | 2.68 | 2.24 | 2.50 | model, model | met |
| smallest phase margin | at least 50 degrees | 69.8 | 67.9 | 72.0 | model, model | met |
| longest relock to 0.5 %, presets stored at typ and 10 and 20 codes off | at most 3 us (stretch 1.5) | 0.34 | 1.18 | 2.56 | model, model | met; stretch missed at fast |
| random jitter, 10 kHz to 25 MHz at 800 MHz | at most 15 ps rms (stretch 10) | 82.8 | | | model, estimate from .noise and the impulse sensitivity function | pending |
| dead zone, worse sign | at most 60 ps | 31 | 41 | 22 | schematic, detector | met |
| dead zone, 8 mismatch samples | at most 60 ps | 29 to 42 | | | schematic, detector | met |
| fine DAC step less one LSB, 8 mismatch samples | at least -0.5 LSB | -0.147 worst | | | schematic, dac | met |
| lock at 800 MHz, typ | locked = 1 | 1 | | | schematic, loop (settling and transistor runs) | met |
| lock at 800 MHz, every corner | locked = 1 | 1 | 1 | 1 | schematic, loop | met |
| period jitter, noiseless ten-cycle transistor run | at most 12 ps | 11.03 | 9.03 | 8.99 | schematic, loop transistor run | met |
| power at 800 MHz | at most 10 mW | 2.65 | | | schematic, loop transistor run | met |
| model against the settling run, share of the 3 ns step | at most 20 % | 7.8 | 8.9 | 5.7 | model and schematic, loop | met |
| failed cases of the controller bench and reset test | 0 | 0 | | | RTL in Icarus around the model, logic | met |
| cases run | at least 8 | 56 | | | RTL in Icarus around the model, logic | met |
| routing violations, setup and hold slack | | | | | OpenROAD flow, not built yet | pending |

The rows at the crossings of the specification's ranges run the ringdac and detector benches at the slow corner at -40 C and at the fast corner at 125 C and 1.14 V.

| row | limit | slow, -40 C | fast, 125 C, 1.14 V | source, bench | status |
|---|---|---|---|---|---|
| lowest frequency, band 0 code 0 | at most 400 MHz | 186.7 | 528.7 | schematic, ringdac | pending at fast |
| highest frequency, band 7 code 63 | at least 800 MHz | 667.4 | 1158.1 | schematic, ringdac | pending at slow |
| band overlap | at least 5 % | 6.32 | 3.64 | schematic, ringdac | pending at fast |
| pushing at a fixed code, over the five targets | at most 0.3 %/% | not printed | not printed | schematic, ringdac | not measured at either, pending |
| dead zone, worse sign | at most 60 ps | 46 | 29 | schematic, detector | met |

At each crossing two of the five targets lie outside the range (700 and 800 MHz when slow and cold, 400 and 500 MHz when fast and hot), so the ringdac bench prints no pushing for the row. Over the three targets within the range it gives 0.289 and 0.241 %/%, which no row judges. In the `.ci/run` of commit c3c18ed the row took those targets alone and was met, with the pushing trim since removed.

Three faults are planted in copies of the project by the same run, and each is caught. Detector catch flip-flops clocked two inverters later are caught by the dead zone, an inverted band-search comparison by the controller bench, and a proportional branch of half its size in dac_tail by the smallest bandwidth.

The loop bench makes two runs at each corner (see the datasheet's loop section). The settling run has the detector, counter, DAC, bias and controller as built, with the ring and divider replaced by a fitted XSPICE oscillator, and is judged over its last 80 of 160 reference cycles after the loop closes. The transistor run has the whole PLL on transistors for ten reference cycles, started from a snapshot of the ring in steady state just above the lock, and shows a code step each way at every corner.

The ring's control has three changes in this step. The band DAC's reference and the replica's swing mirror sit behind 7 kHz low-passes of rppd and cap_cmim, which the controller bypasses from reset until three REF edges after the ring starts, so the bias core's noise is filtered on vtail and on the swing reference alike. vbp's compensation capacitor goes to VDD, so a fast supply step now moves the ring by -0.45 %/% in its first nanoseconds instead of +5.0 %/% (`ring_supply` by hand at typ). The model bench's own supply step at its 800 MHz point gave -0.35 %/% in the `.ci/run` of commit ca3526d. The rhigh pushing trim, which the kit's allowed passives do not include, is gone, so pushing rose by 0.07 to 0.08 %/% at every corner (0.338, 0.459 and 0.159 %/% at typ, slow and fast in the `.ci/run` of commit ca3526d, against 0.261, 0.379 and 0.093 in that of commit c3c18ed). The random jitter estimate at typ fell from 109.8 ps (the `.ci/run` of commit c3c18ed) to 82.8 ps (the `.ci/run` of commit ca3526d), both from the model bench, with the replica and vbp now its largest source. Three attempts on the replica's structure itself, with current-source loads mirrored from the master, reached 38.6 ps in a copy but compressed the tuning range to 2.0 times, so they are recorded in the note on the control structure attempts, with the analysis of what sets the floor, and not landed. The ring also still answers a tail step the wrong way for two to three output periods (ring_step), which the same redesign must remove. At the crossings the frequency at one band and code still spreads by 1.74 at band 7 and 2.8 at band 0, because the frequency follows the tail current and its 1/R squared corner (see the note on the ring's frequency at the crossings), which the tracking reference is to fix.

The ring, its replica and its buffer have a first drawn cut (`layout/ring.tcl`, 293 by 77 um), drawn before the swing mirror was matched, with zero DRC errors and an LVS match in `signoff/ring.toml` against the replica it was drawn from (`layout/first_cut`). Extracted, it runs at 0.83 to 0.87 of its schematic's frequency, because the layout adds 33 to 45 fF of wiring to each stage node. On the present bias its band 7 ends at 819.2, 674.6 and 941.7 MHz at typ, slow and fast (extracted layout, ring configuration of the `.ci/run` of commit ca3526d), so it misses 800 MHz at slow. The loop's benches use the resized schematic ring, and the next drawing waits until the ring's control is redesigned (see the layout first-cut note).

Rows that are not met or not built yet are listed, with their reasons, in [signoff/pending](signoff/pending), which CI prints.

## Using it

Two commands do all the set-up and work. Each installs the Python packages of requirements.txt first (behind a stamp in build/) and builds everything from source (xschem netlists of the leaf cells and the controller's two Verilator libraries). The first then runs the closed loop at the typical corner, and the second runs the test suite. The project's own block benches (bias, counter, divider, ring_step, ring_supply, detector_counter, ctrl_smoke) take about 25 CPU minutes a corner and run by hand with `make blocks CORNER=typ`; their last results are in the datasheet.

```
make loop      # the loop bench at typ: block fits, settling run, transistor run
make test      # pytest: measurement code, deck pieces and each bench's measurement functions
```

CI (`.ci/run`) checks for the tools of the machine image, runs `make test`, then runs `signoff run` whole on both configurations side by side, `signoff/rakkel.toml` (the loop, kind models) and `signoff/ring.toml` (the drawn ring, kind analog), and prints the pending list. The `.ci/run` of commit ca3526d took 3,320 s of wall time and 343 CPU minutes on 8 cores, slightly high because other runs shared the machine for its last 20 minutes (that of commit c3c18ed 3,136 s and 335 minutes, that of commit 191f32e 5,798 s and 558 minutes on a slower host), against targets of 45 minutes and 200 CPU minutes that it misses (see the datasheet's CPU section and `signoff/pending`). signoff runs one bench a core, and every bench but the loop runs its ngspice at niceness 10, because the loop's chain of runs is the longest.

### Sign-off

The project needs the `signoff` command, the tool that judges it. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is where the project stands. CI fails on anything else. `signoff sim signoff/rakkel.toml BENCH --corner typ` runs one bench at one corner while designing.

## Layout

| folder | content |
|---|---|
| layout/ | Magic script of the drawn ring (`make layout`), a GDS mend for the kit's rppd, and its picture's generator |
| xschem/ | leaf cells (bias_core, dac_band, dac_fine, dac_tail, ring_stage, ring_replica, ring_buffer, det_pfd, det_dirlatch, det_modosc, cnt_bit, cnt_carry, div_tspc2, div_count) |
| spice/ | hand-written blocks (bias, dac, ring, detector, counter, divider) and the top level `rakkel` |
| rtl/ | controller, and the one-vector wrapper that d_cosim loads |
| cosim/ | Verilator build of the controller for ngspice (vlnggen) |
| benches/ | bench scripts: detector, dac, ringdac, model, loop and logic for signoff; the project's own bias, counter, divider, ring_step, ring_supply, detector_counter and ctrl_smoke |
| rakkel/ | Python package: ngspice runner, measurement code, shared deck pieces, the phase-domain model, its fit, the noise estimate and the ring's supply transfer |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files from elsewhere |
| signoff/ | configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes and failure notes |

## Blocks

| block | leaf cells | transistors | notes |
|---|---|---|---|
| bias | bias_core | see the datasheet | constant-gm with half of its resistor in rppd and half in rsil, start-up, cascoded outputs of 20, 20 and 10 uA |
| dac | dac_band, dac_fine, dac_tail | | input reference behind a 7 kHz low-pass with a bypass for start-up, three cascaded band mirrors (about 1.135 a band), 6-bit fine DAC with about 21 % span, a dump node for the off currents and dummy switches on its sum node, alpha branch of 4.4/21, master diode with a 68u x 68u cap_cmim |
| ring | ring_stage, ring_replica, ring_buffer | | three stages with symmetric loads, replica bias with a swing mirror matched to its reference behind the same 7 kHz low-pass and bypass, vbp's capacitor on VDD, reset, differential-to-CMOS buffer |
| detector | det_pfd, det_dirlatch, det_modosc | 225 | PFD of sg13g2_dfrbp_1 with delayed reset, latched direction, gated MODIFY ring of about 10 ns whose ramps end at Schmitt triggers |
| counter | cnt_bit, cnt_carry | 390 | one 10-bit synchronous up/down count (4-bit pre-counter and 6-bit code) with a static Manchester chain |
| divider | div_tspc2, div_count | 249 | TSPC divide-by-two, down-counter of kit flip-flops |

## Packages

Python 3 with numpy, scipy, matplotlib, pytest and cocotb (requirements.txt), ngspice 45 with its XSPICE code models and vlnggen, Verilator, xschem, and the ihp-sg13g2 kit under `$PDK_ROOT`. Every one of them is served as named.
