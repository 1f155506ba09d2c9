# Rakkel

Rakkel is a per-tile clock generator for IHP SG13G2 with 1.2 V sg13_lv devices. It takes a shared 50 MHz reference and gives the tile 400 to 800 MHz (N = 8 to 16 in steps of 2). The loop is a pulse-stream coded PLL: a single phase-frequency detector gates a small ring oscillator, which sends MODIFY pulses with a DIRECTION while a phase error lasts. A 6-bit saturating up/down counter with a Manchester carry chain counts them through an up/down pre-counter, and its code sets a cascoded fine current DAC on top of a 3-bit geometric band DAC. The detector's UP and DN pulses also switch about 19 % of that current into the ring, which gives the stabilising zero without a charge pump or a loop-filter resistor. The ring is three source-coupled differential stages with symmetric loads, whose swing a replica bias hangs from VDD. A TSPC divide-by-two and a programmable down-counter close the loop, and a SystemVerilog controller sequences start-up, searches the band, declares and watches lock, and keeps five operating points in a register block.

```
 REF ─► detector ─ MODIFY, DIR ─► counter (÷P, 6 bit) ─ code ─► dac ─ vtail ─► ring ─► ck (tile)
   ▲        │ UP, DN ──────────────────────────────────────────►│ (±α)             │
   │        └─────────────────── FB ◄── divider (÷2, ÷M) ◄───────────────────────┘
 controller: band, preset, load, psel, hold, msel, ring_rst, div_rst; reads code, sat, FB
 bias: reference currents for dac, ring replica and the MODIFY oscillator
```

## Results

Figures marked schematic come from transistors with junction areas and estimated wire loads. The ring has a first drawn cut, judged on its own (below), and every figure of this table still comes from the schematic ring. Figures marked model come from the phase-domain model fitted at that corner by its own block simulations. Random jitter is an estimate from .noise and the impulse sensitivity function, with the reference taken as ideal. Every figure comes from one `.ci/run` of commit c299fcc in a clean clone on 8 cores, whose `signoff run signoff/rakkel.toml` ended SIGNOFF OPEN with 16 of 22 rows met. The full tables, with every corner and the CPU time of each run, are in the [datasheet](doc/datasheet.md).

| row | limit | typ | slow | fast | source, bench | status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 code 0 | at most 400 MHz | 309.4 | 362.4 | 330.8 | schematic, ringdac | met |
| highest frequency, band 7 code 63 | at least 800 MHz | 953.1 | 839.5 | 1095.9 | schematic, ringdac | met |
| band overlap | at least 5 % | 5.48 | 4.50 | 6.32 | schematic, ringdac | pending at slow |
| pushing at a fixed code | at most 0.3 %/% | 0.273 | 0.518 | 0.174 | schematic, ringdac | pending at slow |
| smallest bandwidth over the five points | at least 1.5 MHz | 2.33 | 1.53 | 2.64 | model, model | met |
| largest bandwidth over the five points | at most 3 MHz | 2.77 | 1.87 | 2.94 | model, model | met |
| smallest phase margin | at least 50 degrees | 68.7 | 69.4 | 66.5 | model, model | met |
| longest relock to 0.5 %, presets stored at typ and 10 and 20 codes off | at most 3 us (stretch 1.5) | 0.34 | 1.30 | 1.26 | model, model | met, and the stretch |
| random jitter, 10 kHz to 25 MHz at 800 MHz | at most 15 ps rms (stretch 10) | 138 | | | model, estimate from .noise and the impulse sensitivity function | pending |
| dead zone, worse sign | at most 60 ps | 31 | 41 | 22 | schematic, detector | met |
| dead zone, 8 mismatch samples | at most 60 ps | 32 to 42 | | | schematic, detector | met |
| fine DAC step less one LSB, 8 mismatch samples | at least -0.5 LSB | -0.206 worst | | | schematic, dac | met |
| lock at 800 MHz, typ | locked = 1 | 1 | | | schematic, loop (settling and transistor runs) | met |
| lock at 800 MHz, every corner | locked = 1 | 1 | 1 | 1 | schematic, loop | met |
| period jitter, noiseless ten-cycle transistor run | at most 12 ps | 10.06 | 8.89 | 8.12 | schematic, loop transistor run | met |
| power at 800 MHz | at most 10 mW | 2.53 | | | schematic, loop transistor run | met |
| model against the settling run, share of the 3 ns step | at most 20 % | 7.0 | 14.3 | 4.5 | model and schematic, loop | met |
| failed cases of the controller bench and reset test | 0 | 0 | | | RTL in Icarus around the model, logic | met |
| cases run | at least 8 | 53 | | | RTL in Icarus around the model, logic | met |
| routing violations, setup and hold slack | | | | | OpenROAD flow, not built yet | pending |

Three faults are planted in copies of the project by the same run, and each is caught. Detector catch flip-flops clocked two inverters later are caught by the dead zone, an inverted band-search comparison by the controller bench, and a proportional branch of half its size in dac_tail by the smallest bandwidth.

The loop bench makes two runs at each corner (see the datasheet's loop section). The settling run has the detector, counter, DAC, bias and controller as built, with the ring and divider replaced by a fitted XSPICE oscillator, and locks from four codes away and a 3 ns error in 1.38, 1.50 and 1.42 us after the loop closes (typ, slow, fast). The transistor run has the whole PLL on transistors for ten reference cycles, started from a snapshot of the ring in steady state just above the lock, and shows a code step each way at every corner.

The smallest bandwidth is met at slow with 1.7 % of margin and the largest at fast with 1.9 %, because the ring's frequency follows its tail current with a gain of only 0.68 at slow. Mismatch and extraction can use up both margins, and the resize of the drawn ring is meant to restore that gain. The relock figure is the worst move of the sweep with presets stored at typ and with them 10 and 20 codes off. The controller's acquisition gear, which drops the pre-counter to P = 1 while the code walks one way at the detector's top rate, brought it from 3.16 us to 1.26 us at fast.

The random jitter estimate misses its limit by a factor of nine. Almost all of it is noise of the DAC and bias on vtail and on the replica's output, which move the ring by about 1 % per mV, and the ring itself gives 19 ps. The noise notes give the sources and what would remove them.

The ring, its replica and its buffer have a first drawn cut (`layout/ring.tcl`, 293 by 77 um), with zero DRC errors and an LVS match in `signoff/ring.toml`. Extracted, it runs at 0.83 to 0.87 of the schematic's frequency, because the layout adds 33 to 45 fF of wiring to each stage node, and its band 7 ends at 823.5, 713.6 and 956.9 MHz at typ, slow and fast (extracted layout, from `signoff run signoff/ring.toml` on the commit that adds the layout). It misses 800 MHz at slow, so the loop's benches keep the schematic ring until the ring is resized from its extracted gain (see the layout first-cut note).

Rows that are not met or not built yet are listed, with their reasons, in [signoff/pending](signoff/pending), which CI prints.

## Using it

Two commands do all the set-up and work. Each installs the Python packages of requirements.txt first (behind a stamp in build/) and builds everything from source (xschem netlists of the leaf cells and the controller's two Verilator libraries). The first then runs the closed loop at the typical corner, and the second runs the test suite. The block benches of our own (bias, counter, divider, ring_step, detector_counter, ctrl_smoke) take about 20 CPU minutes a corner and run by hand with `make blocks CORNER=typ`; their last results are in the datasheet.

```
make loop      # the loop bench at typ: block fits, settling run, transistor run
make test      # pytest: measurement code, deck pieces and each bench's measurement functions
```

CI (`.ci/run`) checks for the tools of the machine image, runs `make test`, then runs `signoff run` whole on both configurations, `signoff/rakkel.toml` (the loop, kind models) and `signoff/ring.toml` (the drawn ring, kind analog), and prints the pending list.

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
| benches/ | bench scripts: detector, dac, ringdac, model, loop and logic for signoff; bias, counter, divider, ring_step, detector_counter, ctrl_smoke of our own |
| rakkel/ | Python package: ngspice runner, measurement code, shared deck pieces, the phase-domain model, its fit and the noise estimate |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files from elsewhere |
| signoff/ | configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes and failure notes |

## Blocks

| block | leaf cells | transistors | notes |
|---|---|---|---|
| bias | bias_core | see the datasheet | constant-gm with rppd and start-up, cascoded outputs of 20, 20 and 10 uA |
| dac | dac_band, dac_fine, dac_tail | | three cascaded band mirrors (about 1.135 a band), 6-bit fine DAC with about 21 % span, a dump node for the off currents and dummy switches on its sum node, alpha branch of 4.4/21, master diode with a 68u x 68u cap_cmim |
| ring | ring_stage, ring_replica, ring_buffer | | three stages with symmetric loads, replica-set swing, reset, differential-to-CMOS buffer |
| detector | det_pfd, det_dirlatch, det_modosc | 225 | PFD of sg13g2_dfrbp_1 with delayed reset, latched direction, gated MODIFY ring of about 10 ns whose ramps end at Schmitt triggers |
| counter | cnt_bit, cnt_carry | 390 | one 10-bit synchronous up/down count (4-bit pre-counter and 6-bit code) with a static Manchester chain |
| divider | div_tspc2, div_count | 249 | TSPC divide-by-two, down-counter of kit flip-flops |

## Packages

Python 3 with numpy, scipy, matplotlib, pytest and cocotb (requirements.txt), ngspice 45 with its XSPICE code models and vlnggen, Verilator, xschem, and the ihp-sg13g2 kit under `$PDK_ROOT`. Every one of them is served as named.
