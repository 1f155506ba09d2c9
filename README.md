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

Figures marked schematic come from transistors with junction areas and estimated wire loads. The ring has a first drawn cut of its earlier symmetric-load design, judged on its own (below); every figure of this table comes from the schematic ring on current-source loads. Figures marked model come from the phase-domain model fitted at that corner by its own block simulations. Random jitter is an estimate from .noise and the impulse sensitivity function, with the reference taken as ideal. The ring, model, detector, DAC and logic rows and the loop rows at typ and fast come from the clean-clone `.ci/run` of commit 8ffa121 on 8 cores, on the schematic with the drawing's wire estimates, the DAC's V_SG/R reference, the repaired band filter and the band plan re-cut for it (stages 1.191, 1.545 and 2.158). Its loop bench at slow stopped before its settling run, whose operating point there had not kept the fit circuit's bias and DAC nodes (the note on the settling deck's start). The loop rows at slow come from the loop bench by hand at slow after its repair, on commit 93d837f (run folder `/work/dev/runs/z_loop_slow`). Apart from those three loop rows at slow, the spec check passed every item but random jitter, which is on the pending list, and the run caught all 3 planted faults. The flow rows are from the `.ci/run` of commit 1221719; the controller did not change. Against the `.ci/run` of commit dca6dd7, random jitter rose from 18.1 to 18.8 ps at typ and relock from 2.32 to 2.56 us, within its row and above its 1.5 us stretch. The model bench now makes the noise estimate at typ alone, where its row is judged; the slow and fast jitter figures are from the run of commit 8ffa121. The full tables, with every corner and the CPU time of each run, are in the [datasheet](doc/datasheet.md).

| row | limit | typ | slow | fast | source, bench | status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 code 0 | at most 400 MHz | 283.7 | 281.0 | 304.1 | schematic, ringdac | met |
| highest frequency, band 7 code 63 | at least 800 MHz | 936.4 | 832.3 | 1027.3 | schematic, ringdac | met |
| band overlap | at least 5 % | 6.35 | 6.20 | 6.39 | schematic, ringdac | met |
| pushing at a fixed code | at most 0.3 %/% | 0.163 | 0.199 | 0.140 | schematic, ringdac | met |
| band search misses at 400 and 800 MHz, shorted and settled band filter | 0 | 0 | 0 | 0 | schematic, ringdac | met |
| smallest bandwidth over the five points | at least 1.5 MHz | 2.02 | 1.87 | 2.03 | model, model | met |
| largest bandwidth over the five points | at most 3 MHz | 2.49 | 2.41 | 2.44 | model, model | met |
| smallest phase margin | at least 50 degrees | 71.1 | 68.7 | 72.7 | model, model | met |
| longest relock to 0.5 %, presets stored at typ and 10 and 20 codes off | at most 3 us (stretch 1.5) | 2.56 | 2.06 | 2.40 | model, model | met, stretch not met |
| random jitter, 10 kHz to 25 MHz at 800 MHz | at most 15 ps rms (stretch 10) | 18.8 | 19.0 | 18.9 | model, estimate from .noise and the impulse sensitivity function; slow and fast for information | pending |
| dead zone, worse sign | at most 60 ps | 31 | 41 | 22 | schematic, detector | met |
| dead zone, 8 mismatch samples | at most 60 ps | 27 to 40 | | | schematic, detector | met |
| fine DAC step less one LSB, 8 mismatch samples | at least -0.5 LSB | -0.097 worst | | | schematic, dac | met |
| lock at 800 MHz, typ | locked = 1 | 1 | | | schematic, loop (settling and transistor runs) | met |
| lock at 800 MHz, every corner | locked = 1 | 1 | 1 | 1 | schematic, loop (slow by hand) | met |
| period jitter with P = 16 from the lock declaration, first turn included | at most 12 ps | 10.99 | not run | 10.58 | schematic, noiseless run from power-up, `make lock-turn` by hand | met at typ and fast |
| period jitter with P = 16 over ten cycles started in lock, no first turn (the signoff row) | at most 12 ps | 9.69 | 8.72 | 10.15 | schematic, loop transistor run (slow by hand) | met |
| power at 800 MHz | at most 10 mW | 3.40 | | | schematic, loop transistor run | met |
| model against the settling run, share of the 3 ns step | at most 20 % | 9.7 | 9.9 | 7.1 | model and schematic, loop (clean-clone `.ci/run` of commit 70badd0, with the lock edge's load) | met |
| failed cases of the controller bench and reset test | 0 | 0 | | | RTL in Icarus around the model, logic | met |
| cases run | at least 8 | 58 | | | RTL in Icarus around the model, logic | met |
| routing violations of the routed controller | 0 | 0 | | | controller through the stock OpenROAD flow, flow (`.ci/run` of commit 1221719) | met |
| setup slack of the routed controller, 5 % derate | at least 0 ns | | +2.629 | +3.738 | routed controller, kit Liberty at 1.08 V, 125 C and 1.32 V, -40 C, RCX at one nominal corner, flow | met |
| hold slack of the routed controller, 5 % derate | at least 0 ns | | +0.240 | +0.097 | as above, flow | met |

The random jitter at typ splits into 5.1 ps from the ring's own devices, 17.4 ps from the vtail path and 5.0 ps from the replica and vbp, against the plan's budget of 8, 5 and 7 ps. The limit cycle of the model's sweep over all five points is 14.4 ps at typ and 14.5 ps at fast, at 400 MHz (N = 8, band 1, code 9), above the period-jitter limit that the loop row judges at 800 MHz; it is listed in `signoff/pending`.

The rows at the crossings of the specification's ranges run the ringdac and detector benches at the slow corner at -40 C and at the fast corner at 125 C and 1.14 V, and ringdac's band search also at the fast corner at 125 C and 1.26 V (clean-clone `.ci/run` of commit 8ffa121).

| row | limit | slow, -40 C | fast, 125 C, 1.14 V | fast, 125 C, 1.26 V | source, bench | status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 code 0 | at most 400 MHz | 216.3 | 385.5 | | schematic, ringdac | met |
| highest frequency, band 7 code 63 | at least 800 MHz | 821.0 | 954.0 | | schematic, ringdac | met |
| band overlap | at least 5 % | 6.69 | 5.65 | | schematic, ringdac | met |
| pushing at a fixed code, over the five targets | at most 0.3 %/% | 0.233 | 0.178 | | schematic, ringdac | met |
| band search misses at 400 and 800 MHz, shorted and settled band filter | 0 | 0 | 0 | 0 | schematic, ringdac | met |
| dead zone, worse sign | at most 60 ps | 47 | 29 | | schematic, detector | met |

The DAC's reference follows V_SG/R of rppd, so the frequency at one band and code follows 1/(R·C). The fine DAC's band filter leaves its node 0.5 to 2.7 mV off its source once settled, so the ring settles 0.23 to 0.80 % (0.65 to 3.2 LSB) slower than on the shorted filter on which the controller searches and locks. ringdac runs that search and checks that the chosen band reaches 400 and 800 MHz in both states, at every corner and crossing row and at fast transistors at 1.26 V and 125 C. Over the three corners, these crossings and the passive crossings at the temperatures worst for the reference, band 7 code 63 spreads by 1.25 and band 0 code 0 by 1.78 (ringdac by hand on the schematic, crossings document). The schematic carries the first drawn cut's wiring as estimates on every net of the ring. Every passive crossing holds its range, overlap, pushing and band search. The stack margins (ringdac's stack print) lack the 50 mV aim at slow and the cold points, and the fine DAC's main leg keeps 48 mV at slow. The figures, the attempts and why are in the crossings document, the note on the band filter's offset and the note on the ring's room and pushing.

Three faults are planted in copies of the project by the `.ci/run` of commit cf0029b, and each is caught. Detector catch flip-flops clocked two inverters later are caught by the dead zone, an inverted band-search comparison by the controller bench, and a proportional branch of half its size in dac_tail by the smallest bandwidth (0.82 to 0.92 MHz over the corners).

The loop bench makes two runs at each corner (see the datasheet's loop section). The settling run has the detector, counter, DAC, bias and controller as built, with the ring and divider replaced by a fitted XSPICE oscillator, and is judged over its last 80 of 160 reference cycles after the loop closes. The transistor run has the whole PLL on transistors for ten reference cycles, started from a snapshot of the ring in steady state just above the lock, and shows a code step each way at every corner.

The ring's control changed in this step (note on the ring on current-source loads). Each side of a stage has a PMOS diode that sets the swing and a PMOS current source whose gate, vbp, is a matched diode fed by three master copies, so the ring's frequency rises with its tail current at a fixed vbp and vbp follows every change of the master at once. The replica's amplifier and its swing reference are gone. ring_step by hand now finds the right sign from the first sample after a tail step at every corner, where the old replica took 1.9 to 3.1 output periods. The loads are 40u by 0.26u, four times the first cut's area at twice the minimum length. The ring goes as about the 0.72 power of its tail current, so the fine span rose to 27.2 %, the band ratio to 1.165 and alpha at the DAC's sum to 0.262. The fine DAC's band reference now sits behind a 7 kHz low-pass that the controller's bypass_band shorts through band search, band moves and mode changes, and the master is two units. A supply step at 800 MHz at typ kicks the ring by +0.105 %/% in its first nanoseconds, 1.17 times its static change (ring_supply by hand). What is left of the jitter is the DAC tail's master, PMOS mirror and sum diode, which need a lower gm/I than the headroom at slow allows now.

The ring, its replica and its buffer have a first drawn cut of the earlier symmetric-load design (`layout/ring.tcl`, 293 by 77 um), with zero DRC errors and an LVS match in `signoff/ring.toml` against the stage and replica it was drawn from (`layout/first_cut`). Extracted, it ran at 0.83 to 0.87 of its schematic's frequency, because the layout adds 33 to 45 fF of wiring to each stage node. On the present bias and DAC its band 7 ends at 858.4, 706.8 and 977.9 MHz at typ, slow and fast (extracted layout, ring configuration of the `.ci/run` of commit f4f20aa), so it misses 800 MHz at slow. The ring on current-source loads is not drawn yet.

Rows that are not met or not built yet are listed, with their reasons, in [signoff/pending](signoff/pending), which CI prints.

## Using it

Two commands do all the set-up and work. Each installs the Python packages of requirements.txt first (behind a stamp in build/) and builds everything from source (xschem netlists of the leaf cells and the controller's two Verilator libraries). The first then runs the closed loop at the typical corner, and the second runs the test suite. `make flow` runs the controller through the kit's stock OpenROAD flow and prints its routing and slack figures, in about 7 CPU minutes. `make lock-turn` runs the whole PLL and controller on transistors from power-up through lock and on past the first turns of its limit cycle at one corner (`TURN_CORNER`, fast by default), in about 6,000 CPU s, which is too long for CI; its last results are in the datasheet's section on the run from power-up. The project's own block benches (bias, counter, divider, ring_step, ring_supply, detector_counter, ctrl_smoke) take about 25 CPU minutes a corner and run by hand with `make blocks CORNER=typ`; their last results are in the datasheet.

```
make loop      # the loop bench at typ: block fits, settling run, transistor run
make test      # pytest: measurement code, deck pieces and each bench's measurement functions
make flow      # the controller through the kit's stock OpenROAD flow, in build/flow
make lock-turn # whole PLL and controller from power-up through lock, TURN_CORNER=fast by default
```

CI (`.ci/run`) checks for the tools of the machine image, runs `make test`, then runs `signoff run` whole on both configurations side by side, `signoff/rakkel.toml` (the loop, kind models) and `signoff/ring.toml` (the drawn ring, kind analog), and prints the pending list. The clean-clone `.ci/run` of commit 70badd0 took 2,998 s of wall time and 345 CPU minutes on 8 cores, alone on the machine, and that of commit 268616a 5,704 s and 664 CPU minutes, with every loop row at every corner run and the same loop figures as above (that of commit 1221719 took 2,520 s and 276 minutes), against targets of 45 minutes and 200 CPU minutes: it misses both (see the datasheet's CPU section and `signoff/pending`). signoff runs one bench a core, and every bench but the loop runs its ngspice at niceness 10, because the loop's chain of runs is the longest.

### Sign-off

The project needs the `signoff` command, the tool that judges it. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is where the project stands. CI fails on anything else. `signoff sim signoff/rakkel.toml BENCH --corner typ` runs one bench at one corner while designing.

## Layout

| folder | content |
|---|---|
| layout/ | Magic script of the drawn ring (`make layout`), a GDS mend for the kit's rppd, and its picture's generator |
| xschem/ | leaf cells (bias_core, dac_band, dac_fine, dac_tail, ring_stage, ring_replica, ring_buffer, det_pfd, det_dirlatch, det_modosc, cnt_bit, cnt_carry, div_tspc2, div_count) |
| spice/ | hand-written blocks (bias, dac, ring, detector, counter, divider) and the top level `rakkel` |
| rtl/ | controller, and the one-vector wrapper that d_cosim loads |
| flow/ | the controller's configuration, SDC and Tcl hooks for the stock OpenROAD flow, and the script that reports its slack at the slow and fast corners |
| cosim/ | Verilator build of the controller for ngspice (vlnggen) |
| benches/ | bench scripts: detector, dac, ringdac, model, loop, logic and flow for signoff; the project's own bias, counter, divider, ring_step, ring_supply, detector_counter, ctrl_smoke and lock_turn |
| rakkel/ | Python package: ngspice runner, measurement code, shared deck pieces, the phase-domain model, its fit, the noise estimate and the ring's supply transfer |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files from elsewhere |
| signoff/ | configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes and failure notes |

## Blocks

| block | leaf cells | transistors | notes |
|---|---|---|---|
| bias | bias_core | 45 | V_SG/R reference for the DAC: a PMOS diode of the ring loads' length across rppd, held by an amplifier, with start-up (19.5 uA at typ); constant-gm core with half of its resistor in rppd and half in rsil for the ring's cascode floor and the detector (20 and 10 uA); cascoded outputs |
| dac | dac_band, dac_fine, dac_tail | 109 | band DAC's reference behind a 3.4 kHz low-pass with an NMOS bypass for start-up, three cascaded band mirrors (1.191, 1.545 and 2.158) with a transmission gate for band 1 and their own cascode bias, 6-bit fine DAC of 63 units on a 176-unit main leg against a 193-unit reference diode (35.8 % span) whose band reference sits behind its own low-pass of 195 kOhm and 30 pF and bypass, with the dump leg's gate ahead of it, a dump node for the off currents and dummy switches on its sum node, proportional step of 11u/42u at the sum diode, PMOS mirror into a master of two 20u units with a 96u by 96u cap_cmim |
| ring | ring_stage, ring_replica, ring_buffer | 68 | three stages, each with a tail of six 24u units under a 120u cascode and each side loaded by a PMOS diode that sets the swing and a PMOS current source on vbp; no output capacitor, the drawing's wire estimates on every net; ring_replica holds the vbp diode fed by three tail units and a wide-swing cascode bias; reset, differential-to-CMOS buffer |
| detector | det_pfd, det_dirlatch, det_modosc | 225 | PFD of sg13g2_dfrbp_1 with delayed reset, latched direction, gated MODIFY ring of about 10 ns whose ramps end at Schmitt triggers |
| counter | cnt_bit, cnt_carry | 390 | one 10-bit synchronous up/down count (4-bit pre-counter and 6-bit code) with a static Manchester chain |
| divider | div_tspc2, div_count | 249 | TSPC divide-by-two, down-counter of kit flip-flops |

## Packages

Python 3 with numpy, scipy, matplotlib, pytest and cocotb (requirements.txt), ngspice 45 with its XSPICE code models and vlnggen, Verilator, xschem, and the ihp-sg13g2 kit under `$PDK_ROOT`. Every one of them is served as named.
