# ----------------------------------------------------------------------
# skew_cosim.test  late clears of the reset bench's co-simulation top
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build tests]
file mkdir $build

# ----------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------
# The top around the product's sequencer, in Icarus, built and run once.
# Each line gives the falling-edge flops (read, write, access) and the
# strobes (RD_EN, WR_EN, WL_EN) at one point.

set probe [file join $build skew_probe.vvp]
exec iverilog -g2012 -Wall -Wno-timescale -s skew_probe -o $probe \
    [file join $root rtl sequencer.sv] \
    [file join $root benches sequencer_skew_cosim.sv] \
    [file join $root tests skew_probe.sv] 2>@1
set states [dict create]
foreach line [split [exec vvp -n $probe] \n] {
    if {[regexp {^(\w+) = ([01]{3}) ([01]{3})$} $line -> name flops strobes]} {
        dict set states $name [list $flops $strobes]
    }
}

proc state {name} {
    global states
    if {![dict exists $states $name]} {
        error "the probe printed no $name"
    }
    return [dict get $states $name]
}

# ----------------------------------------------------------------------
# Late clears
# ----------------------------------------------------------------------

test low-phase-held {after three writes the write and access flops hold 1 until the late clear} -body {
    state low_phase_early
} -result {011 000}

test low-phase-cleared {the late clear clears them} -body {
    state low_phase_late
} -result {000 000}

test released {both clears released, every flop at 0} -body {
    state released
} -result {000 000}

test falling-edge-copies {a reset in the instant a falling edge ends a read leaves that edge's copy} -body {
    state falling_edge_early
} -result {101 000}

test falling-edge-cleared {the late clear clears the copy} -body {
    state falling_edge_late
} -result {000 000}

test clock-high-own {with the clock high the falling-edge flops keep their own state} -body {
    list [state clock_high_early] [state clock_high_late]
} -result {{000 000} {000 000}}

# ----------------------------------------------------------------------
# Normal access
# ----------------------------------------------------------------------

test write-after-reset {a write after the resets starts and ends as usual} -body {
    list [state write_starts] [state write_ends]
} -result {{000 011} {011 000}}

cleanupTests
