# Controller in ngspice through d_cosim

The controller joins an ngspice transient as an XSPICE `d_cosim` instance running a Verilator model of `rtl/rakkel_ctrl.sv`. vlnggen reorders the ports of the top module, so the wrapper `rtl/rakkel_ctrl_cosim.sv` packs every input into `din[24:0]` and every output into `dout[27:0]`. The wrapper passes OP0 and P in lock to the controller's straps and ties auto band and calibrate low, so the controller runs OP0 after reset with no band search and no band moves. Its register port is tied off, and STATUS and the read data are left unconnected. Both filter bypasses come out at the bottom of `dout`, where the run from power-up (`make lock-turn`) drives the core's ref_bypass and band_bypass from them. The loop bench's settling and transistor runs leave them unused and hold both filters charged from the operating point.

## Bit order

d_cosim maps the first node of each XSPICE vector to the most significant bit, so the instance lists the nodes from bit 24 (or 27) down to bit 0. Multi-bit fields are listed most significant bit first.

| positions | din bits | signal |
|---|---|---|
| 1 | 24 | ref_clock (REF) |
| 2 | 23 | rst_n |
| 3 | 22 | fb |
| 4 | 21 | sat_hi |
| 5 | 20 | sat_lo |
| 6 to 11 | 19:14 | code[5:0] |
| 12 to 14 | 13:11 | op_n[2:0], to strap_n (OP0's N code) |
| 15 to 17 | 10:8 | op_band[2:0], to strap_band |
| 18 to 23 | 7:2 | op_preset[5:0], to strap_preset |
| 24 to 25 | 1:0 | p_lock[1:0], to strap_p_lock |

| positions | dout bits | signal |
|---|---|---|
| 1 | 27 | ring_rst |
| 2 | 26 | div_rst |
| 3 | 25 | load |
| 4 | 24 | hold |
| 5 to 6 | 23:22 | psel[1:0] |
| 7 to 9 | 21:19 | msel[2:0] |
| 10 to 12 | 18:16 | band[2:0] |
| 13 to 18 | 15:10 | preset[5:0] |
| 19 | 9 | locked |
| 20 | 8 | fb_active |
| 21 to 26 | 7:2 | code_seen[5:0] |
| 27 | 1 | bypass_static |
| 28 | 0 | bypass_band |

Neither vector may pass 32 bits, because the shim moves each through a 32-bit word; `din` has seven bits to spare and `dout` four. The register port alone (17 inputs) would not fit, which is why the wrapper uses the straps. The loop closes with P = 4, so the acquisition P is no longer an input.

## Build

`make cosim` in the repository runs `cosim/Makefile`, which builds two libraries from the same sources, each in its own scratch folder `build/cosim/vlnggen-<name>`:

| library | SETTLE_CYCLES | used by |
|---|---|---|
| `build/cosim/rakkel_ctrl_cosim.so` | 256, as in the product | ctrl_smoke bench |
| `build/cosim/rakkel_ctrl_loop.so` | 8 | loop bench |

For the product library the steps are:

```
ln -s /work/main/rtl/rakkel_ctrl_cosim.sv rakkel_ctrl_cosim.v
ngspice vlnggen -- --top-module rakkel_ctrl_cosim -Wall /work/main/rtl/rakkel_ctrl.sv rakkel_ctrl_cosim.v
mv rakkel_ctrl_cosim.so ../rakkel_ctrl_cosim.so
```

The loop library adds `-GSETTLE_CYCLES=8` and is moved to `rakkel_ctrl_loop.so`. Verilator's `-G` sets only parameters of the top module, so the wrapper has its own `SETTLE_CYCLES` (256 by default) and passes it to the controller. A clean build of both took 12.5 s of wall time, one after the other. Verilator compiles with its default `-Os` and no machine-specific flags. `-Wall` makes any lint warning stop the build. Note that a `//` comment whose first word is "Verilator" is read as a pragma and stops the build too. The wrapper leaves STATUS, the read data and the bypasses unconnected inside a `lint_off PINCONNECTEMPTY` pragma, which -Wall would otherwise stop on.

### Short settle for the loop bench

The loop bench's settling run starts with the bias already at its operating point, so the product's settle cycles (128 then, 256 now) only wait, and the 128 took about half of the run's time points. The loop bench therefore loads `rakkel_ctrl_loop.so`. In it the ring starts on edge 8, the divider is released and the loop closed on edge 12, and lock is declared on edge 44 with a steady code. The count was 32 for a while, because band and preset leave reset at 0 and reach the DAC only on the first edges of the sequence, and vtail then settled through the tail master's capacitor for about 250 ns (typ); with a count of 8 the loop closed with vtail still 3 % low. The settling deck now drives band and preset from time 0 (the preset lines through an sg13g2_mux2_1 that hands them to the controller when the loop closes, because the lock edge loads a preset of its own) and starts the bias and DAC from an operating point, so the count is 8 again (note "Loop closed before vtail reached the preset"). `START_CYCLES` stays at 4 in both builds, so the ring runs 80 ns (64 cycles at 800 MHz) before the release, more than the 40 cycles over which the product ring's frequency still moves after its reset release (note "Ring benches started from the balanced point"). The bias start-up is covered by the bias bench and the full 128-cycle sequence by the ctrl_smoke bench, which both keep the product count.

## Instance

The model path must be absolute, because `dlopen` does not search the deck's folder; the benches fill it in from the repository root. The `delay` of 100 ps stands in for the clock-to-output time of the flops, and the bridges get explicit edges and delays because their defaults are 1 ns. Every output that drives a block passes through an `sg13g2_buf_1` on the PLL supply. `op_*` and `p_lock` are constant inputs here, the straps of the start-up point. The status outputs stay digital.

```
* Controller inputs to digital
ACTRLIN [ref rst_n fb sat_hi sat_lo code5 code4 code3 code2 code1 code0
+ op_n2 op_n1 op_n0 op_band2 op_band1 op_band0
+ op_preset5 op_preset4 op_preset3 op_preset2 op_preset1 op_preset0
+ p_lock1 p_lock0]
+ [ref_d rst_n_d fb_d sat_hi_d sat_lo_d code5_d code4_d code3_d code2_d code1_d code0_d
+ op_n2_d op_n1_d op_n0_d op_band2_d op_band1_d op_band0_d
+ op_preset5_d op_preset4_d op_preset3_d op_preset2_d op_preset1_d op_preset0_d
+ p_lock1_d p_lock0_d] controller_in
.model controller_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Controller
ACTRL [ref_d rst_n_d fb_d sat_hi_d sat_lo_d code5_d code4_d code3_d code2_d code1_d code0_d
+ op_n2_d op_n1_d op_n0_d op_band2_d op_band1_d op_band0_d
+ op_preset5_d op_preset4_d op_preset3_d op_preset2_d op_preset1_d op_preset0_d
+ p_lock1_d p_lock0_d]
+ [ring_rst_d div_rst_d load_d hold_d psel1_d psel0_d msel2_d msel1_d msel0_d
+ band2_d band1_d band0_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d
+ locked_d fb_active_d code_seen5_d code_seen4_d code_seen3_d code_seen2_d code_seen1_d code_seen0_d
+ bypass_static_d bypass_band_d]
+ null controller
.model controller d_cosim simulation="/work/main/build/cosim/rakkel_ctrl_cosim.so" delay=100p

* Controller outputs to analog
ACTRLOUT [ring_rst_d div_rst_d load_d hold_d psel1_d psel0_d msel2_d msel1_d msel0_d
+ band2_d band1_d band0_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d]
+ [ring_rst_bridge div_rst_bridge load_bridge hold_bridge psel1_bridge psel0_bridge
+ msel2_bridge msel1_bridge msel0_bridge band2_bridge band1_bridge band0_bridge
+ preset5_bridge preset4_bridge preset3_bridge preset2_bridge preset1_bridge preset0_bridge]
+ controller_out
.model controller_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Output buffers
XBRING ring_rst ring_rst_bridge VDD VSS sg13g2_buf_1
XBDIV div_rst div_rst_bridge VDD VSS sg13g2_buf_1
XBLOAD load load_bridge VDD VSS sg13g2_buf_1
XBHOLD hold hold_bridge VDD VSS sg13g2_buf_1
XBPS1 psel1 psel1_bridge VDD VSS sg13g2_buf_1
XBPS0 psel0 psel0_bridge VDD VSS sg13g2_buf_1
XBM2 msel2 msel2_bridge VDD VSS sg13g2_buf_1
XBM1 msel1 msel1_bridge VDD VSS sg13g2_buf_1
XBM0 msel0 msel0_bridge VDD VSS sg13g2_buf_1
XBB2 band2 band2_bridge VDD VSS sg13g2_buf_1
XBB1 band1 band1_bridge VDD VSS sg13g2_buf_1
XBB0 band0 band0_bridge VDD VSS sg13g2_buf_1
XBP5 preset5 preset5_bridge VDD VSS sg13g2_buf_1
XBP4 preset4 preset4_bridge VDD VSS sg13g2_buf_1
XBP3 preset3 preset3_bridge VDD VSS sg13g2_buf_1
XBP2 preset2 preset2_bridge VDD VSS sg13g2_buf_1
XBP1 preset1 preset1_bridge VDD VSS sg13g2_buf_1
XBP0 preset0 preset0_bridge VDD VSS sg13g2_buf_1
```

`ref`, `fb`, `code*`, `sat_hi` and `sat_lo` are the analog nodes of the reference buffer, the divider and the counter. d_cosim starts its outputs low. With `rst_n` low from time 0, the reset levels were in place at 30 ns in the smoke run.

## Smoke run

`benches/ctrl_smoke.py` fills `cosim/smoke.sp` with the corner header and the library path, runs it once and prints `failures`, `checks` and `cpu_s`. The deck drives REF at 50 MHz, releases `rst_n` at 47 ns, holds code 40 with no saturation, and starts a stand-in FB at 2 us; it runs 6.06 us with `set num_threads=1`. REF, `rst_n`, FB, code and the saturation flags pass through `sg13g2_buf_1` cells, and each output that drives a block passes through one and a 5 fF wire estimate. psel while acquiring is read 100 ns after hold falls, so the deck serves both builds.

| check | expected | typ | slow | fast |
|---|---|---|---|---|
| ring_rst, div_rst, load, hold in reset | high | high | high | high |
| locked in reset | low | low | low | low |
| ring_rst falls | after REF edge 256 | 212 ps after | 233 ps after | 189 ps after |
| load, div_rst and hold fall | after REF edge 260 | 212 ps after | 233 ps after | 189 ps after |
| psel becomes p_lock | after REF edge 292 | 208 to 211 ps after | 230 to 233 ps after | 189 to 191 ps after |
| locked rises | after REF edge 292 | 143 ps after | 142 ps after | 139 ps after |
| psel while acquiring, in lock | 01, 10 | 01, 10 | 01, 10 | 01, 10 |
| msel, band, code_seen at the end | 3, 5, 40 | 3, 5, 40 | 3, 5, 40 | 3, 5, 40 |
| preset while acquiring, and at the end after the lock edge's load | 38, 40 | 38, 40 | not run | not run |
| load high for the lock edge | rises after REF edge 292, falls after 293 | 208 ps, 212 ps after | not run | not run |
| fb_active before FB | low | low | low | low |
| fb_active rises | within 4 cycles of FB | 57 ns | 57 ns | 57 ns |
| failures | 0 | 0 of 30 | 0 of 27 | 0 of 27 |
| CPU time | | 43 s | 45 s | 45 s |

The slow and fast columns are from the controller with its register block, band search and band moves, through the wrapper's straps, with the hold of 256 cycles, before lock loaded a preset (hand runs `/work/runs/s24/smoke_*`, on a machine shared with other runs); their preset at the end was the strapped 38. The typ column is from the run by hand on the commit that added the lock edge's load (`/work/dev/runs/smoke`), and slow and fast were not run again. Every edge delay is the same as it was with the start-up-only controller.

`locked` has no output buffer, which is why its edge comes 50 to 90 ps before the others. The edge checks were also run against two scratch copies of the controller at typ. With `START_CYCLES` set to 5 the bench reported 6 failures (the load, div_rst, hold, locked and both psel edges), and with hold falling one edge after the release it reported 4 (hold, locked and both psel edges).

The same deck with `rakkel_ctrl_loop.so` and the bench's edges moved to 8, 12 and 44 passed all 27 checks at typ (ring_rst 209 ps after edge 8, load, div_rst and hold 209 ps after edge 12, locked 143 ps after edge 44). That run was made from a scratch script, and the bench itself runs only the product library.
