current_design sequencer

create_clock -name CLK -period 20 [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# MON and READY are asynchronous to CLK and enter through two-flop synchronisers. They take the same plain
# input delay as the host's signals, which keeps their wires to the first stages short without an exception.
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

# every output is budgeted as an input of the macro, which registers A, WE, D, TM and MCAP on the rising edge of CLK
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
