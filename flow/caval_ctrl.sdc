# caval_ctrl constraints

source /opt/signoff/sdc.tcl

# front-end clock, 40 MHz
create_clock -name clk -period 25.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derate of cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports, counted from the registers' mean clock arrival once the tree is built
set outside [at_mean_arrival clk]
set synchronous_inputs [get_ports {we addr[*] data[*]}]
set asynchronous_inputs [get_ports {rst_n ready}]

# The front-end's registers launch we, addr and data on the same clock. A fifth of the period covers
# their clock-to-output and wiring, and a minimum of zero makes the flow repair hold for a register
# right beside the block.
set_input_delay {*}$outside -max 5.0 $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs

# The front-end samples ready_sync on the same clock. The code bits and trim words only set the
# DAC's tree and ladder, which have no clock, but they get the same budget so that their paths stay
# timed.
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n and ready clear the synchroniser at any time, and the synchroniser itself retimes their
# release. Their path to the clear pins keeps a bound of 10 ns, and the removal check is dropped
# because no clock edge relates to them.
set_input_delay {*}$outside 0.0 $asynchronous_inputs
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
