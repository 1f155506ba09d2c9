Rakkel controller start-up and lock through d_cosim
* Includes and library path are filled in by benches/ctrl_smoke.py
@INCLUDES@

VDD VDD 0 {vdd}
VSS VSS 0 0

* Bench inputs
VREF ref_source 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
VRST rst_source 0 PWL(0 0 47n 0 47.05n {vdd})
* Stand-in FB, 3 ns behind REF, from 2 us
VFB fb_source 0 PULSE(0 {vdd} 2.008u 50p 50p 9.95n 20n)
VSATHI sat_hi_source 0 0
VSATLO sat_lo_source 0 0
* code 40
VC5 code5_source 0 {vdd}
VC4 code4_source 0 0
VC3 code3_source 0 {vdd}
VC2 code2_source 0 0
VC1 code1_source 0 0
VC0 code0_source 0 0
* Straps for OP0, op_n 3, op_band 5, op_preset 38
* These go straight to the bridge: in the PLL they are tied inside the
* digital block and never cross to analog.
VN2 op_n2_source 0 0
VN1 op_n1_source 0 {vdd}
VN0 op_n0_source 0 {vdd}
VB2 op_band2_source 0 {vdd}
VB1 op_band1_source 0 0
VB0 op_band0_source 0 {vdd}
VP5 op_preset5_source 0 {vdd}
VP4 op_preset4_source 0 0
VP3 op_preset3_source 0 0
VP2 op_preset2_source 0 {vdd}
VP1 op_preset1_source 0 {vdd}
VP0 op_preset0_source 0 0
* p_lock 10 (P 16); the loop closes with P 4
VL1 p_lock1_source 0 {vdd}
VL0 p_lock0_source 0 0

* Input buffers, bench supply
XIREF ref_in ref_source VDD VSS sg13g2_buf_1
XIRST rst_in rst_source VDD VSS sg13g2_buf_1
XIFB fb_in fb_source VDD VSS sg13g2_buf_1
XISATHI sat_hi_in sat_hi_source VDD VSS sg13g2_buf_1
XISATLO sat_lo_in sat_lo_source VDD VSS sg13g2_buf_1
XIC5 code5_in code5_source VDD VSS sg13g2_buf_1
XIC4 code4_in code4_source VDD VSS sg13g2_buf_1
XIC3 code3_in code3_source VDD VSS sg13g2_buf_1
XIC2 code2_in code2_source VDD VSS sg13g2_buf_1
XIC1 code1_in code1_source VDD VSS sg13g2_buf_1
XIC0 code0_in code0_source VDD VSS sg13g2_buf_1

* Analog to digital
AIN [ref_in rst_in fb_in sat_hi_in sat_lo_in
+ code5_in code4_in code3_in code2_in code1_in code0_in
+ op_n2_source op_n1_source op_n0_source op_band2_source op_band1_source op_band0_source
+ op_preset5_source op_preset4_source op_preset3_source op_preset2_source op_preset1_source op_preset0_source
+ p_lock1_source p_lock0_source]
+ [ref_d rst_d fb_d sat_hi_d sat_lo_d
+ code5_d code4_d code3_d code2_d code1_d code0_d
+ op_n2_d op_n1_d op_n0_d op_band2_d op_band1_d op_band0_d
+ op_preset5_d op_preset4_d op_preset3_d op_preset2_d op_preset1_d op_preset0_d
+ p_lock1_d p_lock0_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Controller, din and dout most significant bit first
ACTRL [ref_d rst_d fb_d sat_hi_d sat_lo_d
+ code5_d code4_d code3_d code2_d code1_d code0_d
+ op_n2_d op_n1_d op_n0_d op_band2_d op_band1_d op_band0_d
+ op_preset5_d op_preset4_d op_preset3_d op_preset2_d op_preset1_d op_preset0_d
+ p_lock1_d p_lock0_d]
+ [ring_rst_d div_rst_d load_d hold_d psel1_d psel0_d
+ msel2_d msel1_d msel0_d band2_d band1_d band0_d
+ preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d
+ locked_d fb_active_d
+ code_seen5_d code_seen4_d code_seen3_d code_seen2_d code_seen1_d code_seen0_d
+ bypass_static_d bypass_band_d]
+ null controller
* delay stands in for the clock-to-output time of the synthesised flops
.model controller d_cosim simulation="@LIBRARY@" delay=100p

* Digital to analog
AOUT [ring_rst_d div_rst_d load_d hold_d psel1_d psel0_d
+ msel2_d msel1_d msel0_d band2_d band1_d band0_d
+ preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d
+ locked_d fb_active_d
+ code_seen5_d code_seen4_d code_seen3_d code_seen2_d code_seen1_d code_seen0_d]
+ [ring_rst_bridge div_rst_bridge load_bridge hold_bridge psel1_bridge psel0_bridge
+ msel2_bridge msel1_bridge msel0_bridge band2_bridge band1_bridge band0_bridge
+ preset5_bridge preset4_bridge preset3_bridge preset2_bridge preset1_bridge preset0_bridge
+ locked fb_active
+ code_seen5 code_seen4 code_seen3 code_seen2 code_seen1 code_seen0]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Output buffers, as in the PLL
* Status outputs stay digital in the PLL and are bridged here only for the measures.
XORING ring_rst ring_rst_bridge VDD VSS sg13g2_buf_1
XODIV div_rst div_rst_bridge VDD VSS sg13g2_buf_1
XOLOAD load load_bridge VDD VSS sg13g2_buf_1
XOHOLD hold hold_bridge VDD VSS sg13g2_buf_1
XOPS1 psel1 psel1_bridge VDD VSS sg13g2_buf_1
XOPS0 psel0 psel0_bridge VDD VSS sg13g2_buf_1
XOM2 msel2 msel2_bridge VDD VSS sg13g2_buf_1
XOM1 msel1 msel1_bridge VDD VSS sg13g2_buf_1
XOM0 msel0 msel0_bridge VDD VSS sg13g2_buf_1
XOB2 band2 band2_bridge VDD VSS sg13g2_buf_1
XOB1 band1 band1_bridge VDD VSS sg13g2_buf_1
XOB0 band0 band0_bridge VDD VSS sg13g2_buf_1
XOP5 preset5 preset5_bridge VDD VSS sg13g2_buf_1
XOP4 preset4 preset4_bridge VDD VSS sg13g2_buf_1
XOP3 preset3 preset3_bridge VDD VSS sg13g2_buf_1
XOP2 preset2 preset2_bridge VDD VSS sg13g2_buf_1
XOP1 preset1 preset1_bridge VDD VSS sg13g2_buf_1
XOP0 preset0 preset0_bridge VDD VSS sg13g2_buf_1

* Output loads, wire estimates
CRING ring_rst 0 5f
CDIV div_rst 0 5f
CLOAD load 0 5f
CHOLD hold 0 5f
CPS1 psel1 0 5f
CPS0 psel0 0 5f
CM2 msel2 0 5f
CM1 msel1 0 5f
CM0 msel0 0 5f
CB2 band2 0 5f
CB1 band1 0 5f
CB0 band0 0 5f
CP5 preset5 0 5f
CP4 preset4 0 5f
CP3 preset3 0 5f
CP2 preset2 0 5f
CP1 preset1 0 5f
CP0 preset0 0 5f

.option method=trap

.control
set num_threads=1
tran 5n 6.06u
meas tran supply find v(VDD) at=1n
let half = supply/2

* REF edges and reset release at the controller inputs
meas tran ref_first when v(ref_in)=$&half rise=1
meas tran ref_last when v(ref_in)=$&half rise=170
meas tran rst_rise when v(rst_in)=$&half rise=1

* Sequence edges
meas tran ring_rst_fall when v(ring_rst)=$&half fall=1
meas tran load_fall when v(load)=$&half fall=1
meas tran div_rst_fall when v(div_rst)=$&half fall=1
meas tran hold_fall when v(hold)=$&half fall=1
meas tran locked_rise when v(locked)=$&half rise=1
meas tran psel1_rise when v(psel1)=$&half rise=1
meas tran psel0_fall when v(psel0)=$&half fall=1
meas tran fb_active_rise when v(fb_active)=$&half rise=1
* load for one edge as lock is declared
meas tran load_lock_rise when v(load)=$&half rise=last
meas tran load_lock_fall when v(load)=$&half fall=last

* Levels in reset
meas tran reset_ring_rst find v(ring_rst) at=30n
meas tran reset_div_rst find v(div_rst) at=30n
meas tran reset_load find v(load) at=30n
meas tran reset_hold find v(hold) at=30n
meas tran reset_locked find v(locked) at=30n

* Levels while acquiring, 100 ns after hold falls
let acquire_time = hold_fall + 100e-9
meas tran acquire_psel1 find v(psel1) at=$&acquire_time
meas tran acquire_psel0 find v(psel0) at=$&acquire_time
meas tran acquire_preset5 find v(preset5) at=$&acquire_time
meas tran acquire_preset4 find v(preset4) at=$&acquire_time
meas tran acquire_preset3 find v(preset3) at=$&acquire_time
meas tran acquire_preset2 find v(preset2) at=$&acquire_time
meas tran acquire_preset1 find v(preset1) at=$&acquire_time
meas tran acquire_preset0 find v(preset0) at=$&acquire_time

* Levels before FB starts
meas tran before_fb_active find v(fb_active) at=1.5u

* Levels at the end
meas tran end_ring_rst find v(ring_rst) at=6.01u
meas tran end_div_rst find v(div_rst) at=6.01u
meas tran end_load find v(load) at=6.01u
meas tran end_hold find v(hold) at=6.01u
meas tran end_locked find v(locked) at=6.01u
meas tran end_psel1 find v(psel1) at=6.01u
meas tran end_psel0 find v(psel0) at=6.01u
meas tran end_fb_active find v(fb_active) at=6.01u
meas tran end_msel2 find v(msel2) at=6.01u
meas tran end_msel1 find v(msel1) at=6.01u
meas tran end_msel0 find v(msel0) at=6.01u
meas tran end_band2 find v(band2) at=6.01u
meas tran end_band1 find v(band1) at=6.01u
meas tran end_band0 find v(band0) at=6.01u
meas tran end_preset5 find v(preset5) at=6.01u
meas tran end_preset4 find v(preset4) at=6.01u
meas tran end_preset3 find v(preset3) at=6.01u
meas tran end_preset2 find v(preset2) at=6.01u
meas tran end_preset1 find v(preset1) at=6.01u
meas tran end_preset0 find v(preset0) at=6.01u
meas tran end_code_seen5 find v(code_seen5) at=6.01u
meas tran end_code_seen4 find v(code_seen4) at=6.01u
meas tran end_code_seen3 find v(code_seen3) at=6.01u
meas tran end_code_seen2 find v(code_seen2) at=6.01u
meas tran end_code_seen1 find v(code_seen1) at=6.01u
meas tran end_code_seen0 find v(code_seen0) at=6.01u

echo smoke_done = 1
.endc

.end
