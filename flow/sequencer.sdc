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
# CE, WE, A and D must be stable from 3.0 ns before to 0.5 ns after the
# rising edge of CLK: through CE's enable mux the flops need about 1.2 ns
# at ss_n40C_1v60 and 2.4 ns at ss_n40C_1v40, so one window serves both
# modes. RST_N is asserted at any time but released in the
# low phase, from 0.5 ns after the falling edge to 0.5 ns before the
# rising edge, because flops of both edges leave reset with it. The
# testbenches switch every input at the falling edge.
set inputs [get_ports {CE WE A[*] D[*]}]
set_input_delay -clock CLK -max [expr {$period - 3.0}] $inputs
set_input_delay -clock CLK -min 0.5 $inputs
set_input_delay -clock CLK -clock_fall -max [expr {$period / 2 - 0.5}] [get_ports RST_N]
set_input_delay -clock CLK -clock_fall -min 0.5 [get_ports RST_N]

# Reset assertion
# RST_N is asserted at any time, so only its release is clocked. Every flop
# that its assertion reaches through a clear is held in reset with it, and
# each strobe is gated by it, so the assertion starts no timed path. Nor
# does the release reach an output: A_Q and D_Q are already cleared and the
# gated strobes stay low.
set_false_path -fall_from [get_ports RST_N]
set_false_path -from [get_ports RST_N] -to [all_outputs]

# Outputs
# The macro's testbenches co-simulate the sequencer with an output delay of
# 2.2 ns (the d_cosim delay of the pattern benches), so every output is held
# to it from the edge that launches it.
set_max_delay 2.2 -to [all_outputs]
set_min_delay 0.0 -to [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
