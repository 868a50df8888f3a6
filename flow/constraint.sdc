current_design lanta_ctrl

set period 10.0
set port_delay 2.0

create_clock -name CLK_REF -period $period [get_ports CLK_REF]
set_clock_uncertainty -setup 0.2 [get_clocks CLK_REF]
set_clock_uncertainty -hold 0.05 [get_clocks CLK_REF]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drivers and loads
set inputs  [lsearch -inline -all -not -exact [all_inputs] [get_ports CLK_REF]]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set outside [at_mean_arrival CLK_REF]
set_input_delay  {*}$outside -max $port_delay $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_delay $outputs
set_output_delay {*}$outside -min 0.0 $outputs
