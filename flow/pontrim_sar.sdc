source /opt/signoff/sdc.tcl

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_max_fanout 8 [current_design]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n chop}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports comp]
set outputs [get_ports {trim[*] round cal short strobe done chop_phase}]
set_load 0.05 $outputs

set outside [at_mean_arrival clk]

# comp moves only after strobe does, and is read one period after the edge that raised strobe
set_input_delay {*}$outside -max 900.0 [get_ports comp]
set_input_delay {*}$outside -min 0.0 [get_ports comp]

# the dac switches and the input short settle in what is left of the period
set_output_delay {*}$outside -max 950.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n is asynchronous and reaches only the two-flop synchroniser, so it is bounded
# to a tenth of the period and has no hold check
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 100.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# chop is a static mode input, asynchronous to clk, that reaches only the first flop of its
# own synchroniser, so it is bounded as rst_n is
set_input_delay 0.0 -clock clk [get_ports chop]
set_max_delay 100.0 -ignore_clock_latency -from [get_ports chop]
set_false_path -hold -from [get_ports chop]
