# Rakkel

Rakkel is a per-tile clock generator for IHP SG13G2 with 1.2 V sg13_lv devices. It takes a shared 50 MHz reference and gives the tile 400 to 800 MHz (N = 8 to 16 in steps of 2). The loop is a pulse-stream coded PLL: a single phase-frequency detector gates a small ring oscillator, which sends MODIFY pulses with a DIRECTION while a phase error lasts. A 6-bit saturating up/down counter with a Manchester carry chain counts them through an up/down pre-counter, and its code sets a cascoded fine current DAC on top of a 3-bit geometric band DAC. The detector's UP and DN pulses also switch 17 % of that current into the ring, which gives the stabilising zero without a charge pump or a loop-filter resistor. The ring is three source-coupled differential stages with symmetric loads, whose swing a replica bias hangs from VDD. A TSPC divide-by-two and a programmable down-counter close the loop, and a SystemVerilog controller sequences start-up and declares lock.

```
 REF ─► detector ─ MODIFY, DIR ─► counter (÷P, 6 bit) ─ code ─► dac ─ vtail ─► ring ─► ck (tile)
   ▲        │ UP, DN ──────────────────────────────────────────►│ (±α)             │
   │        └─────────────────── FB ◄── divider (÷2, ÷M) ◄───────────────────────┘
 controller: band, preset, load, psel, hold, msel, ring_rst, div_rst; reads code, sat, FB
 bias: reference currents for dac, ring replica and the MODIFY oscillator
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads); nothing is drawn or extracted yet, and the model is not built yet. Each figure names the bench that made it; `signoff run signoff/rakkel.toml` repeats all of them. The full tables, with every corner and the CPU time of each run, are in the [datasheet](doc/datasheet.md).

| row | limit | typ | slow | fast | source, run | status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 code 0 | at most 400 MHz | 310.5 | 364.5 | 332.3 | schematic, ringdac, signoff run of commit 0f83d33 in a clean clone | met |
| highest frequency, band 7 code 63 | at least 800 MHz | 956.7 | 849.9 | 1085.8 | schematic, ringdac, same run | met |
| band overlap | at least 5 % | 5.54 | 4.53 | 6.02 | schematic, ringdac, same run | pending at slow |
| pushing at a fixed code | at most 0.3 %/% | 0.254 | 0.494 | 0.192 | schematic, ringdac, same run | pending at slow |
| dead zone, worse sign | at most 60 ps | 30 | 41 | 22 | schematic, detector, same run | met |
| dead zone, 8 mismatch samples | at most 60 ps | 33 to 42 | | | schematic, detector, same run | met |
| fine DAC step less one LSB, 8 mismatch samples | at least -0.5 LSB | -0.206 worst | | | schematic, dac, same run | met |
| lock at 800 MHz | locked = 1 | not shown | not shown | 0 | schematic, loop, same run | pending |
| period jitter, noiseless transistor run | at most 12 ps | 27.7 | 18.9 | 20.9 | schematic, loop transistor run, same run | pending |
| power at 800 MHz | at most 10 mW | 2.50 | 3.10 | 2.14 | schematic, loop transistor run, same run | pending: not recorded by signoff at typ |
| bandwidth, phase margin, relock, random jitter | | | | | model, not built yet | pending |
| model agreement | at most 20 % | | | | model, not built yet | pending |
| controller bench and flow | | | | | not built yet | pending |

In that run the loop bench's settling run stopped on a collapsed time step at typ (4.02 us) and at slow (2.80 us), so signoff recorded no loop figure there. The typ and slow figures of the transistor run in this table were taken from that run's transistor.dat with the bench's own functions. At fast the settling run locked (worst FB error 405 ps over the last 20 cycles, frequency within 0.2 ppm, lock declared 1.0 us after hold fell), but the transistor run, which starts on the fitted code rather than the settled one, ended 0.5 % slow with FB drifting late, so the loop is not shown locked at any corner yet. A rerun of the settling run with gear stopped at 2.87 us at typ, and one with trtol 1 passed the slow failure point but was ended before its end, so neither was adopted (see the loop-settle-time-step note).

Rows that are not met or not built yet are listed, with their reasons, in [signoff/pending](signoff/pending), which CI prints.

## Using it

Two commands do all the set-up and work. The first builds everything from source (xschem netlists of the leaf cells and the controller's Verilator library) and runs the closed loop at the typical corner; the second builds the same and runs the test suite. The block benches of our own (bias, counter, divider, ring_step, detector_counter, ctrl_smoke) take about 20 CPU minutes a corner and run by hand with `make blocks CORNER=typ`; their last results are in the datasheet.

```
make loop      # the loop bench at typ: block fits, settling run, transistor run
make test      # pytest: measurement code, deck pieces and each bench's measurement functions
```

CI (`.ci/run`) installs what it uses, runs `make test`, then runs `signoff run signoff/rakkel.toml` whole.

### Sign-off

The project needs the `signoff` command, the tool that judges it. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is what this first loop gives. CI fails on anything else. `signoff sim signoff/rakkel.toml BENCH --corner typ` runs one bench at one corner while designing.

## Layout

| folder | content |
|---|---|
| xschem/ | leaf cells (bias_core, dac_band, dac_fine, dac_tail, ring_stage, ring_replica, ring_buffer, det_pfd, det_dirlatch, det_modosc, cnt_bit, cnt_carry, div_tspc2, div_count) |
| spice/ | hand-written blocks (bias, dac, ring, detector, counter, divider) and the top level `rakkel` |
| rtl/ | controller, and the one-vector wrapper that d_cosim loads |
| cosim/ | Verilator build of the controller for ngspice (vlnggen) |
| benches/ | bench scripts: detector, dac, ringdac, loop for signoff; bias, counter, divider, ring_step, detector_counter, ctrl_smoke of our own |
| rakkel/ | Python package: ngspice runner, measurement code, shared deck pieces |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files from elsewhere |
| signoff/ | configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes and failure notes |

## Blocks

| block | leaf cells | transistors | notes |
|---|---|---|---|
| bias | bias_core | see the datasheet | constant-gm with rppd and start-up, cascoded outputs of 20, 20 and 10 uA |
| dac | dac_band, dac_fine, dac_tail | | three cascaded band mirrors (about 1.135 a band), 6-bit fine DAC with about 21 % span, alpha branch of 4/21, master diode with a 68u x 68u cap_cmim |
| ring | ring_stage, ring_replica, ring_buffer | | three stages with symmetric loads, replica-set swing, reset, differential-to-CMOS buffer |
| detector | det_pfd, det_dirlatch, det_modosc | 217 | PFD of sg13g2_dfrbp_1 with delayed reset, latched direction, gated MODIFY ring of about 10 ns |
| counter | cnt_bit, cnt_carry | 390 | one 10-bit synchronous up/down count (4-bit pre-counter and 6-bit code) with a static Manchester chain |
| divider | div_tspc2, div_count | 249 | TSPC divide-by-two, down-counter of kit flip-flops |

## Packages

Python 3 with numpy, scipy, matplotlib, pytest and cocotb (requirements.txt), ngspice 45 with its XSPICE code models and vlnggen, Verilator, xschem, and the ihp-sg13g2 kit under `$PDK_ROOT`. Every one of them is served as named.
