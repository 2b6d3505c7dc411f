# trim_search at its fastest clock, 1 MHz in fast mode
source /opt/signoff/sdc.tcl

set period 1000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set asynchronous [get_ports {rst_n cal_start comp trim_load trim_in[*] hyst_in[*]}]

# Every input but the clock is asynchronous to clk. Each one reaches a
# synchroniser first, or (trim_in) is sampled only while the synchronised
# trim_load holds it steady, or (hyst_in) passes through one gate to hyst, so
# it has no hold relation to clk. The bound of one period keeps trim_in
# settled before the synchronised load takes it.
set_input_delay 0 {*}$outside $asynchronous
set_max_delay -ignore_clock_latency $period -from $asynchronous
set_false_path -hold -from $asynchronous

# a fifth of the period outside, for the wires to the DAC and the bus
set_output_delay [expr {0.2 * $period}] {*}$outside -max [all_outputs]
set_output_delay 0 {*}$outside -min [all_outputs]
