# Rakkel controller constraints
# REF comes first: the platform takes the synthesis target from the first period here.
current_design rakkel_ctrl

set clk_period 20.0
# FB at its fastest: band 7 code 63 divided by 8 gives 109.5 MHz at the fast corner and 155.6 MHz
# at fast transistors, 125 C and 1.14 V (ringdac on the schematic); 6 ns leaves 7 % over the latter
set fb_period 6.0

# clocks
create_clock -name REF -period $clk_period [get_ports ref_clock]
create_clock -name FB -period $fb_period [get_ports fb]

# drivers, loads and derates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the tree's mean arrival once it is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival REF]

# The host of the register port, the counter's code and flags, the straps and the reset all
# launch on REF's rising edge, and the code is sampled on the falling one.
set ref_inputs [list \
  [get_ports rst_n] [get_ports {code[*]}] [get_ports sat_hi] [get_ports sat_lo] \
  [get_ports {reg_address[*]}] [get_ports {reg_write_data[*]}] [get_ports reg_write] \
  [get_ports strap_*]]
set port_budget [expr {0.3 * $clk_period}]
set_input_delay {*}$outside -max $port_budget $ref_inputs
set_input_delay {*}$outside -min 0.0 $ref_inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The Gray count crosses from FB into REF's synchroniser, bounded by one FB period.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks FB] -to [get_clocks REF]
set_false_path -hold -from [get_clocks FB] -to [get_clocks REF]

# The reset release reaches the FB counter while FB is stopped, since the divider is held
# until 256 REF cycles later, so one REF period bounds it.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks FB]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks FB]
