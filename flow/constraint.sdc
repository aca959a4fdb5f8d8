# dss_wake timing: 50 MHz core clock, pins on the core rail, 5% on-chip derate.
current_design dss_wake

set clk_period 20.0
set io_pct     0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# sleep, cen and wen come from the chip's registers, rst_n from its reset generator.
set_input_delay  [expr {$clk_period * $io_pct}] -clock clk [all_inputs -no_clocks]
set_input_delay  0.0 -min -clock clk [all_inputs -no_clocks]
# ready, cen_g, wr_d feed the macro's pin registers; run, frc, rst_dn, pon its gates and shifters.
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]
set_load 0.1 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
