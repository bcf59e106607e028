source /opt/signoff/sdc.tcl

foreach name {BIST_ACCESS_MAX_NS BIST_ACCESS_MIN_NS BIST_MACRO_SETUP_NS BIST_MACRO_HOLD_NS} {
    if {![info exists ::env($name)]} {
        error "constraint.sdc: $name is not set (flow/run.sh reads it from the macro model)"
    }
}

create_clock -name clk -period 10.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]
set macro_inputs [get_ports {mem_ce mem_we mem_addr[*] mem_din[*]}]
set macro_output [get_ports {mem_dout[*]}]
set controls [get_ports {rst_n start}]
set results [get_ports {done pass fail_addr[*] fail_data[*]}]

# macro read data
set_input_delay {*}$outside -max $::env(BIST_ACCESS_MAX_NS) $macro_output
set_input_delay {*}$outside -min $::env(BIST_ACCESS_MIN_NS) $macro_output

# macro address, data and controls
# The hold time goes in as a negative -min output delay, so the register must keep its value until
# HOLD_NS after the edge at every corner, the same way the -max delay asks for SETUP_NS before it.
set_output_delay {*}$outside -max $::env(BIST_MACRO_SETUP_NS) $macro_inputs
set_output_delay {*}$outside -min [expr {-$::env(BIST_MACRO_HOLD_NS)}] $macro_inputs

# test controls and results
set_input_delay {*}$outside -max 2.0 $controls
set_input_delay {*}$outside -min 0.1 $controls
set_output_delay {*}$outside -max 2.0 $results
set_output_delay {*}$outside -min 0.0 $results
