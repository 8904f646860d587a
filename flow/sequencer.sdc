# ----------------------------------------------------------------------
# sequencer.sdc  timing constraints of the sequencer
# ----------------------------------------------------------------------

set period 10.0

# Clock
create_clock -name CLK -period $period [get_ports CLK]

# Port drive and load
# Every port passes through a seq_io channel. Its second stage (1.0/2.0 um)
# drives the inputs like an inv_2. Each output drives a first stage, whose
# gate takes 1.7 fF over a full swing at tt, and about 3 fF of wiring.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

# Inputs
# The macro's testbenches switch every input on the falling edge of CLK.
# CLK passes through the same receivers, and 0.5 ns covers their spread.
set inputs [all_inputs -no_clocks]
set_input_delay -clock CLK -clock_fall -max 0.5 $inputs
set_input_delay -clock CLK -clock_fall -min 0.0 $inputs

# Outputs
# The macro's testbenches co-simulate the sequencer with an output delay of
# 2.2 ns (the d_cosim delay of the pattern benches), so every output is held
# to it from the edge that launches it.
set_max_delay 2.2 -to [all_outputs]
set_min_delay 0.0 -to [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
