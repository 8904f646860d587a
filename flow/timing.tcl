# ----------------------------------------------------------------------
# timing.tcl  slack of the routed sequencer at one corner
# ----------------------------------------------------------------------
# Run by openroad with TIMING_CORNER, TIMING_LIBERTY, TIMING_ODB,
# TIMING_SDC, TIMING_RULES and TIMING_FIGURES set. Only this corner's
# Liberty is loaded, so nothing of the other corner leaks into the clock
# latencies.

set corner $env(TIMING_CORNER)

# Design and constraints
foreach liberty $env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db $env(TIMING_ODB)
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Clear arcs
# OpenSTA leaves the flops' preset and clear arcs out by default. With them
# in, the assertion of RST_N runs through the clears to the registers and
# outputs, and the constraints must name every such path.
set sta_preset_clear_arcs_enabled 1

# Parasitics
# The platform has one set of extraction rules, so both corners are timed
# with nominal wiring.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $env(TIMING_RULES)
set spef [file rootname $env(TIMING_FIGURES)].spef
write_spef $spef
read_spef $spef

# Unannotated nets
# A CTS dummy load drives no net, so only drivers with loads count.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated {}
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    set pins [get_pins -quiet $name]
    if {[llength $pins] == 0} {
        set pins [get_ports -quiet $name]
    }
    set net [get_nets -quiet -of_objects $pins]
    if {[llength $net] > 0
        && [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0} {
        lappend unannotated $name
    }
}
if {[llength $unannotated] > 0} {
    error "timing: nets without parasitics at $corner: $unannotated"
}

# Constraint checks
# Outputs carry set_max_delay rather than an output delay, so that check
# is left out.
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
          -loops -generated_clocks -no_input_delay]} {
    error "timing: check_setup failed at $corner"
}

# Reports
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Slack
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
set slack [expr {min($setup, $hold)}]
puts [format "timing: %s setup %.3f ns, hold %.3f ns" $corner $setup $hold]

# Register checks
# Setup and recovery at the flops alone, apart from the outputs' max delay.
set setup_register ""
set recovery ""
set path_ends [find_timing_paths -path_delay max -group_path_count 1000 \
                   -endpoint_path_count 1]
foreach path_end $path_ends {
    if {![$path_end is_check]} {
        continue
    }
    set check_slack [expr {[$path_end slack] * 1e9}]
    switch -- [$path_end check_role] {
        setup {
            if {$setup_register eq "" || $check_slack < $setup_register} {
                set setup_register $check_slack
            }
        }
        recovery {
            if {$recovery eq "" || $check_slack < $recovery} {
                set recovery $check_slack
            }
        }
        default {
            error "timing: unexpected [$path_end check_role] check at [get_full_name [$path_end pin]]"
        }
    }
}
if {$setup_register eq "" || $recovery eq ""} {
    error "timing: no register setup or recovery check at $corner"
}
puts [format "timing: %s register setup %.3f ns, recovery %.3f ns" \
          $corner $setup_register $recovery]

# Clock to output
# Paths under set_max_delay count from their launching edge, so the
# arrival at a port is its delay from that edge of CLK, tree included.
set clock_to_output ""
set path_ends [find_timing_paths -to [all_outputs] -path_delay max \
                   -group_path_count 1000 -endpoint_path_count 1]
if {[llength $path_ends] != [llength [all_outputs]]} {
    error "timing: [llength $path_ends] paths to [llength [all_outputs]] outputs at $corner"
}
foreach path_end $path_ends {
    if {![$path_end is_path_delay]} {
        error "timing: [get_full_name [$path_end pin]] is not under set_max_delay"
    }
    set arrival [expr {[$path_end data_arrival_time] * 1e9}]
    if {$clock_to_output eq "" || $arrival > $clock_to_output} {
        set clock_to_output $arrival
    }
}

# Clear skew
# Latest arrival of the assertion of RST_N at the clear of each flop. The
# constraints make the assertion a false path, which leaves it without
# arrivals, so that exception is taken off once every slack is read. The
# skew is the latest clear of a falling-edge flop after the earliest clear
# of a rising-edge flop: for that long a toggle pair can stand apart.
unset_path_exceptions -fall_from [get_ports RST_N]
set clears {}
foreach edge {rise fall} {
    set arrivals {}
    foreach register [all_registers -${edge}_clock [all_clocks]] {
        set clear [get_pins -quiet -of_objects $register -filter "name==RESET_B"]
        if {[llength $clear] != 1} {
            error "timing: [get_full_name $register] has no single RESET_B pin"
        }
        set arrival [get_property $clear arrival_max_fall]
        if {![string is double -strict $arrival] || abs($arrival) > 1e6} {
            error "timing: no RST_N arrival at [get_full_name $clear]"
        }
        lappend arrivals $arrival
    }
    if {[llength $arrivals] == 0} {
        error "timing: no $edge-edge register at $corner"
    }
    dict set clears $edge $arrivals
}
set rise_first [tcl::mathfunc::min {*}[dict get $clears rise]]
set rise_last  [tcl::mathfunc::max {*}[dict get $clears rise]]
set fall_first [tcl::mathfunc::min {*}[dict get $clears fall]]
set fall_last  [tcl::mathfunc::max {*}[dict get $clears fall]]
set clear_skew [expr {$fall_last - $rise_first}]
puts [format "timing: %s clears of the rising-edge flops within %.3f ns,\
              of the falling-edge flops %.3f to %.3f ns after the first" \
          $corner [expr {$rise_last - $rise_first}] \
          [expr {$fall_first - $rise_first}] $clear_skew]

# Figures
set figures [open $env(TIMING_FIGURES) w]
puts $figures [format "slack_%s_ns = %.4f" $corner $slack]
puts $figures [format "clk_to_out_%s_ns = %.4f" $corner $clock_to_output]
puts $figures [format "hold_%s_ns = %.4f" $corner $hold]
puts $figures [format "setup_%s_ns = %.4f" $corner $setup_register]
puts $figures [format "recovery_%s_ns = %.4f" $corner $recovery]
puts $figures [format "clear_skew_%s_ns = %.4f" $corner $clear_skew]
close $figures
