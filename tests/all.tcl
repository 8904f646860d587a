#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# all.tcl  runs every test file of the macro
# ----------------------------------------------------------------------

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv

exit [tcltest::runAllTests]
