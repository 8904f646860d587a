#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# sequencer.tcl  sequencer testbench and reset run in Icarus
# ----------------------------------------------------------------------
# usage: tclsh benches/sequencer.tcl DIR

set root [file dirname [file dirname [file normalize [info script]]]]

if {$argc != 1} {
    puts stderr "usage: tclsh benches/sequencer.tcl DIR"
    exit 2
}
set out [file normalize [lindex $argv 0]]
file mkdir $out

set sources [list \
    [file join $root model vasram_model.sv] \
    [file join $root rtl sequencer.sv]]
set params [file join $root tests cases sequencer_timing.params]

# top module and the figure that it prints
set benches {
    sequencer_tb    failures
    sequencer_reset unknown_outputs
}

# Runs a command with its output in a log, and returns an error text, empty
# when the command exits with 0.
proc runLogged {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
            return "[lindex $args 0] exited with [lindex $errorCode 2] (log in $log)"
        }
        return "[lindex $args 0] did not run: $message"
    }
    return ""
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------

set errors {}
foreach {top figure} $benches {
    set image [file join $out $top.vvp]
    set error [runLogged [file join $out $top.build.log] \
        iverilog -g2012 -Wall -Wno-timescale -s $top -o $image \
        {*}$sources [file join $root benches $top.sv]]
    if {$error ne ""} {
        lappend errors "$top: $error"
        continue
    }

    # run in the output folder
    set log [file join $out $top.log]
    cd $out
    set error [runLogged $log vvp -n $image +params=$params]
    cd $root
    if {[file exists $log]} {
        puts -nonewline [readFile $log]
    }
    if {$error ne ""} {
        lappend errors "$top: $error"
        continue
    }

    set lines [regexp -all -line -inline "^$figure = \\d+\$" [readFile $log]]
    if {[llength $lines] != 1} {
        lappend errors "$top: [llength $lines] lines '$figure = N' in $log, expected one"
    }
}

foreach error $errors {
    puts stderr "sequencer.tcl: $error"
}
exit [expr {[llength $errors] > 0}]
