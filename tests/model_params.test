# ----------------------------------------------------------------------
# model_params.test  timing file reader of the model
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build tests]
file mkdir $build

# ----------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------
# One write and read of word 6 through the model, built once for the file.

set probe [file join $build model_probe.vvp]
exec iverilog -g2012 -Wall -Wno-timescale -s model_probe -o $probe \
    [file join $root model vasram_model.sv] [file join $root rtl sequencer.sv] \
    [file join $root tests model_probe.sv] 2>@1

# Returns the exit status and the output of one run, with the cases folder
# written as "cases" so that the expected messages do not depend on the
# checkout.
proc run {params args} {
    global probe cases build

    set path [file join $cases $params]
    set failed [catch {
        exec vvp -n $probe +params=$path {*}$args 2>@1
    } output options]
    set status 0
    if {$failed} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $errorCode 2]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    return [list $status [string map [list $cases cases] $output]]
}

# figures printed by the probe, without its $finish line
proc figures {params args} {
    lassign [run $params {*}$args] status output
    if {$status != 0} {
        error "exit status $status: $output"
    }
    return [join [lsearch -all -inline -regexp [split $output \n] { = }] \n]
}

# the message of a run that must stop
proc stops {params} {
    lassign [run $params] status output
    if {$status == 0} {
        error "the model ran on $params"
    }
    regexp -line {^FATAL: .*?: (vasram_model: .*)$} $output -> message
    return $message
}

# ----------------------------------------------------------------------
# Figures from a good file
# ----------------------------------------------------------------------
# sequencer_timing.params: sense = 0.60 + 1.10 + t_window, access = sense
# + 0.40 + 0.60 + 0.90, split = 33 uA * t_window / 280 fF.

test read-1.1 {code 2, the testbenches' slowest read of 4.9 ns} -body {
    figures sequencer_timing.params
} -result {dout = 165
sense_ns = 3.0000
access_ns = 4.9000
split_mv = 153.2143}

test read-1.2 {code 7, each figure of its own window} -body {
    figures sequencer_timing.params +trim=7
} -result {dout = 165
sense_ns = 4.0000
access_ns = 5.9000
split_mv = 271.0714}

test read-1.3 {code 0, shorter than code 2} -body {
    figures sequencer_timing.params +trim=0
} -result {dout = 165
sense_ns = 2.6000
access_ns = 4.5000
split_mv = 106.0714}

# ----------------------------------------------------------------------
# Files that must stop the model
# ----------------------------------------------------------------------

test stop-2.1 {no file} -body {
    stops no_such_file.params
} -result {vasram_model: cannot open cases/no_such_file.params}

test stop-2.2 {an entry left out} -body {
    stops params_missing.params
} -result {vasram_model: cases/params_missing.params lacks parameters (found 1111111111110111)}

test stop-2.3 {window name without its unit} -body {
    stops params_window_suffix.params
} -result {vasram_model: unknown parameter t_window3 in cases/params_window_suffix.params}

test stop-2.4 {window code past 7} -body {
    stops params_window_range.params
} -result {vasram_model: unknown parameter t_window8_ns in cases/params_window_range.params}

test stop-2.5 {zero} -body {
    stops params_zero.params
} -result {vasram_model: i_cell_ua is 0, not a positive finite value}

test stop-2.6 {negative} -body {
    stops params_negative.params
} -result {vasram_model: c_bitline_ff is -180, not a positive finite value}

test stop-2.7 {unit after the number} -body {
    stops params_unit.params
} -result {vasram_model: garbled line 14 in cases/params_unit.params}

test stop-2.8 {a word for a number} -body {
    stops params_text.params
} -result {vasram_model: garbled line 3 in cases/params_text.params}

test stop-2.9 {overflow to infinity} -body {
    stops params_infinite.params
} -result {vasram_model: t_wordline_ns is inf, not a positive finite value}

test stop-2.10 {an entry given twice} -body {
    stops params_twice.params
} -result {vasram_model: t_clk_q_ns given twice in cases/params_twice.params}

cleanupTests
