# ----------------------------------------------------------------------
# model_bench.test  model bench figures on known inputs
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests model_bench]
source [file join $root benches model model.tcl]
file mkdir $scratch

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# One read's stage record as pathStages returns it.
proc stage {code access {window 0.4}} {
    return [dict create code $code access_ns $access t_window_ns $window \
                t_clk_q_ns [expr {$access / 10.0}] t_settle_ns 0.3 \
                t_wordline_ns 0.35 t_resolve_ns 0.12 t_output_ns 0.31 \
                wle_ns 0.41 wl_lag_ps [expr {$access * 10.0}]]
}

# Windows of the eight codes from a list of steps in ps after 0.3 ns.
proc windows {steps} {
    set parameters [dict create t_window0_ns 0.3]
    set window 0.3
    set index 0
    foreach step $steps {
        incr index
        set window [expr {$window + $step / 1000.0}]
        dict set parameters t_window${index}_ns $window
    }
    return $parameters
}

# The line of a log that gives a figure.
proc line {log name} {
    return [lindex [regexp -line -inline "^$name = .*\$" $log] 0]
}

# ----------------------------------------------------------------------
# TRIM code
# ----------------------------------------------------------------------

test trim-bench {the code that pattern_fast ties} -body {
    model::trimCode [file join $root benches pattern_fast.sp]
} -result 0

test trim-order {ties in any order, a known code} -body {
    model::trimCode [file join $cases model_trim_5.sp]
} -result 5

test trim-missing {a missing tie fails} -body {
    model::trimCode [file join $cases model_trim_missing.sp]
} -returnCodes error -match glob -result {*2 TRIM ties found, not 3}

test trim-rail {a tie to another rail fails} -body {
    model::trimCode [file join $cases model_trim_rail.sp]
} -returnCodes error -match glob -result {*goes neither to 0 nor to vdd}

# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

test figures-last {the last value of a name counts} -body {
    set values [model::figures [file join $cases model_good.log]]
    list [dict get $values i_cell_ua] [dict get $values clk_1] [dict size $values]
} -result {6.0e+01 1.505018e-08 2}

test figures-failed {a failed measure fails the run} -body {
    model::figures [file join $cases model_failed.log]
} -returnCodes error -match glob -result {*model_failed.log:2: meas tran sae_1*failed!}

test figures-error {an error line fails the run} -body {
    model::figures [file join $cases model_error.log]
} -returnCodes error -match glob -result {*model_error.log:2: Error: no such vector*}

test figure-missing {a figure not printed fails} -body {
    model::figure [model::figures [file join $cases model_good.log]] sae_1 good.log
} -returnCodes error -result {good.log: no figure sae_1}

# ----------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------

test number-suffix {numbers with and without scale} -body {
    lmap text {3.2e-16 1.5f 2fF 4p 1meg} {format %.4g [model::spiceNumber $text]}
} -result {3.2e-16 1.5e-15 2e-15 4e-12 1e+06}

test number-garbled {a garbled value fails} -body {
    model::spiceNumber f15
} -returnCodes error -result {'f15' is not a number}

test wiring-sums {capacitors on each port, coupling on both ends} -body {
    set wiring [model::sliceWiring [file join $cases model_slice.spice]]
    lmap port {SAE ISO WL0 VSS} {format %.3f [dict get $wiring $port]}
} -result {1.500 2.500 3.000 4.000}

test wiring-ports {only the slice's ports are summed} -body {
    lsort [dict keys [model::sliceWiring [file join $cases model_slice.spice]]]
} -result {ISO SAE VSS WL0}

test wiring-open {a slice with no end fails} -body {
    model::sliceWiring [file join $cases model_slice_open.spice]
} -returnCodes error -match glob -result {*no complete subcircuit slice}

test wiring-none {a netlist without the slice fails} -body {
    model::sliceWiring [file join $cases model_trim_5.sp]
} -returnCodes error -match glob -result {*no complete subcircuit slice}

test loads-seven {seven times the shared wiring, once a data line} -setup {
    set path [makeFile {} loads.sp $scratch]
    set wiring [dict create SAE 2.0 ISO 1.0 PRE_N 3.0 WR_EN 0.5 SEL0 1.0 \
                    SEL0_N 1.0 SEL1 1.0 SEL1_N 1.0 D 0.25]
    for {set row 0} {$row < 16} {incr row} {
        dict set wiring WL$row 1.5
    }
} -body {
    model::writePathLoads $path $wiring
    set text [model::readText $path]
    list [regexp -line {^cw_sae sae 0 14f$} $text] \
        [regexp -line {^cw_wl15 wl15 0 10.5f$} $text] \
        [regexp -line {^cw_dq7 dq7 0 0.25f$} $text] \
        [regexp -all -line {^cw_} $text]
} -cleanup {
    removeFile loads.sp $scratch
} -result {1 1 1 31}

test loads-port {a missing port fails} -setup {
    set path [makeFile {} loads.sp $scratch]
} -body {
    model::writePathLoads $path [dict create SAE 1.0]
} -cleanup {
    removeFile loads.sp $scratch
} -returnCodes error -result {the slice has no port ISO}

# ----------------------------------------------------------------------
# Stages and parameters
# ----------------------------------------------------------------------

test stages-known {stage delays of one read from its edges} -body {
    set values [dict create clk_1 1.0e-9 wl_en_1 2.0e-9 ren_1 2.4e-9 \
                    wle_1 2.45e-9 rwl_1 2.75e-9 wl_1 2.79e-9 sae_1 3.15e-9 \
                    latch_1 3.27e-9 dout_1 3.6e-9]
    set stage [lindex [model::pathStages $values {{1 2}} test.log] 0]
    lmap name {code t_clk_q_ns t_settle_ns t_wordline_ns t_window_ns
               t_resolve_ns t_output_ns access_ns wle_ns wl_lag_ps} {
        format %.4g [dict get $stage $name]
    }
} -result {2 1 0.4 0.35 0.4 0.12 0.33 2.6 0.45 40}

test stages-swapped {an edge before the one it follows fails} -body {
    set values [dict create clk_1 1.0e-9 wl_en_1 2.0e-9 ren_1 2.4e-9 \
                    wle_1 2.45e-9 rwl_1 3.2e-9 wl_1 2.79e-9 sae_1 3.15e-9 \
                    latch_1 3.27e-9 dout_1 3.6e-9]
    model::pathStages $values {{1 2}} test.log
} -returnCodes error -match glob -result {read 1: t_window_ns is -0.05* ns, not positive}

test stages-missing {a missing edge fails} -body {
    model::pathStages [dict create clk_1 1e-9] {{1 2}} test.log
} -returnCodes error -result {test.log: no figure wl_en_1}

test parameters-worst-first {the slowest read at the code, listed first} -body {
    set stages [list [stage 2 2.7 0.41] [stage 2 2.5 0.39] [stage 2 2.6 0.40]]
    for {set code 0} {$code < 8} {incr code} {
        if {$code != 2} {
            lappend stages [stage $code 2.0 [expr {0.3 + 0.02 * $code}]]
        }
    }
    lassign [model::pathParameters $stages 2] parameters access wle lag
    list $access [dict get $parameters t_window2_ns] \
        [dict get $parameters t_clk_q_ns] [dict get $parameters t_window5_ns] $lag
} -result {2.7 0.41 0.27 0.4 27.0}

test parameters-worst-last {the slowest read at the code, listed last} -body {
    set stages [list [stage 2 2.5 0.39] [stage 2 2.6 0.40] [stage 2 2.7 0.41]]
    for {set code 0} {$code < 8} {incr code} {
        if {$code != 2} {
            lappend stages [stage $code 2.0 [expr {0.3 + 0.02 * $code}]]
        }
    }
    lassign [model::pathParameters $stages 2] parameters access wle lag
    list $access [dict get $parameters t_window2_ns] $lag
} -result {2.7 0.41 27.0}

test parameters-missing {a code without a read fails} -body {
    model::pathParameters [list [stage 2 2.6] [stage 0 2.0] [stage 1 2.1]] 2
} -returnCodes error -result {no read at code 3}

test parameters-twice {two reads at another code fail} -body {
    model::pathParameters [list [stage 2 2.6] [stage 0 2.0] [stage 0 2.1]] 2
} -returnCodes error -result {two reads at code 0}

test step-first {the smallest step is the first} -body {
    format %.3f [model::windowStep [windows {12 30 30 30 30 30 30}]]
} -result 12.000

test step-last {the smallest step is the last} -body {
    format %.3f [model::windowStep [windows {30 30 30 30 30 30 12}]]
} -result 12.000

test step-falling {a window that shrinks gives a negative step} -body {
    format %.3f [model::windowStep [windows {30 30 -8 30 30 30 30}]]
} -result -8.000

test error-both-sides {error in percent above and below the transistors} -body {
    list [format %.3f [model::errorPct 2.6 2.5]] [format %.3f [model::errorPct 2.4 2.5]] \
        [format %.3f [model::errorPct 5.0 2.5]]
} -result {4.000 4.000 100.000}

test error-zero {a transistor access of zero fails} -body {
    model::errorPct 2.6 0
} -returnCodes error -result {transistor access of 0 ns}

# ----------------------------------------------------------------------
# Model read in Icarus
# ----------------------------------------------------------------------

set icarus $scratch

proc writeParameters {path windows} {
    set parameters [dict create t_clk_q_ns 1.0 t_settle_ns 0.4 t_wordline_ns 0.3 \
                        t_resolve_ns 0.1 t_output_ns 0.3 i_cell_ua 60 \
                        c_bitline_ff 20 c_dataline_ff 40]
    set index 0
    foreach window $windows {
        dict set parameters t_window${index}_ns $window
        incr index
    }
    model::writeParameters $path $parameters
}

# Runs read_top on a cycle file in the scratch folder, returns the log.
proc readTop {cycles code {parameters model.params}} {
    global icarus root

    set sources [list [file join $root model vasram_model.sv] \
                     [file join $root rtl sequencer.sv] \
                     [file join $root benches model read_top.sv]]
    set here [pwd]
    cd $icarus
    try {
        exec iverilog -g2012 -o read_top.vvp {*}$sources
        exec vvp -n read_top.vvp +params=$parameters +cycles=$cycles \
            +period_ns=10 +trim=$code 2>@1
    } finally {
        cd $here
    }
}

test top-known {model access is the sum of the stages at the code} -setup {
    writeParameters [file join $icarus model.params] {0.30 0.33 0.36 0.40 0.43 0.46 0.50 0.53}
    model::writeCycles [file join $icarus short.cycles] [gen::shortCycles fast]
} -body {
    set log [readTop short.cycles 2]
    lmap name {access_ns errors reads_timed split_mv} {line $log $name}
} -result {{access_ns = 2.4600} {errors = 0} {reads_timed = 5} {split_mv = 360.0000}}

test top-code {the TRIM code picks its window} -setup {
    writeParameters [file join $icarus model.params] {0.30 0.33 0.36 0.40 0.43 0.46 0.50 0.53}
    model::writeCycles [file join $icarus short.cycles] [gen::shortCycles fast]
} -body {
    line [readTop short.cycles 7] access_ns
} -result {access_ns = 2.6300}

test top-unmoved {each bit that a timed read leaves unmoved is an error} -setup {
    writeParameters [file join $icarus model.params] {0.30 0.33 0.36 0.40 0.43 0.46 0.50 0.53}
    model::writeCycles [file join $icarus unmoved.cycles] \
        {{N 0 0 reset} {W 1 255 -} {R 1 255 timed} {R 1 255 timed}}
} -body {
    line [readTop unmoved.cycles 2] errors
} -result {errors = 8}

test top-wrong {each bit of a wrong word is an error} -setup {
    writeParameters [file join $icarus model.params] {0.30 0.33 0.36 0.40 0.43 0.46 0.50 0.53}
    model::writeCycles [file join $icarus wrong.cycles] \
        {{N 0 0 reset} {W 1 255 -} {R 1 15 timed}}
} -body {
    line [readTop wrong.cycles 2] errors
} -result {errors = 4}

test top-garbled {a garbled cycle line fails} -setup {
    writeParameters [file join $icarus model.params] {0.30 0.33 0.36 0.40 0.43 0.46 0.50 0.53}
    makeFile "0 0 00 0 1\n2 x\n" garbled.cycles $icarus
} -body {
    readTop garbled.cycles 2
} -returnCodes error -match glob -result {*garbled line in garbled.cycles*}

test top-parameters {a missing parameter file fails} -setup {
    model::writeCycles [file join $icarus short.cycles] [gen::shortCycles fast]
} -body {
    readTop short.cycles 2 missing.params
} -returnCodes error -match glob -result {*cannot open missing.params*}

test parameters-positive {a parameter that is not positive is not written} -body {
    writeParameters [file join $icarus zero.params] {0.30 0.33 0.36 0.0 0.43 0.46 0.50 0.53}
} -returnCodes error -result {t_window3_ns is 0.0, not positive}

file delete -force $scratch

cleanupTests
