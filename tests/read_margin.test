# ----------------------------------------------------------------------
# read_margin.test  latch-gate edit and read counts of the margin bench
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches read_margin.tcl]

proc edit {file} {
    global cases
    return [margin::editNetlist [margin::readText [file join $cases $file]]]
}

# Element lines of one subcircuit, by name.
proc devices {text subckt} {
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
            continue
        }
        if {[string equal -nocase [lindex $words 0] .ends]} {
            set inside 0
        }
        if {$inside && [regexp {^[A-Za-z]} $line]} {
            dict set found [lindex $words 0] [lrange $words 1 end]
        }
    }
    return $found
}

proc judged {file force0 force1} {
    global cases
    set values [margin::readRun [margin::readText [file join $cases $file]]]
    set result [margin::judge $values $force0 $force1]
    set splits {}
    foreach split [dict get $result splits] {
        lappend splits [format %.1f $split]
    }
    return [list [dict get $result reads] \
                wrong [dict get $result wrong] late [dict get $result late] \
                wrong0 [dict get $result wrong0] late0 [dict get $result late0] \
                wrong1 [dict get $result wrong1] late1 [dict get $result late1] \
                split [format %.1f [dict get $result split]] splits $splits]
}

proc failure {script} {
    global cases
    if {[catch {uplevel 1 $script} message]} {
        return [string map [list $cases/ {}] $message]
    }
    return "no error"
}

# ----------------------------------------------------------------------
# Netlist edit
# ----------------------------------------------------------------------

test edit-pair {both devices of the pair, drain and source either way round} -body {
    set slice [devices [edit read_margin_slice.spice] slice]
    list [lrange [dict get $slice X50] 0 3] [lrange [dict get $slice X122] 0 3]
} -result {{xsa_tail margin_gate Q_N VSS} {Q_N margin_gate xsa_tail VSS}}

test edit-other-side {the other side, the restore PMOS and a device with Q_N on both ends stay} -body {
    set slice [devices [edit read_margin_slice.spice] slice]
    list [lrange [dict get $slice X66] 0 3] [lrange [dict get $slice X110] 0 3] \
        [lrange [dict get $slice X20] 0 3] [lrange [dict get $slice X91] 0 3]
} -result {{xsa_tail Q_N Q VSS} {Q Q_N xsa_tail VSS} {VDD Q Q_N VDD} {Q_N Q Q_N VSS}}

test edit-other-cells {matching devices outside the slice stay} -body {
    set text [edit read_margin_slice.spice]
    list [dict get [devices $text bitcell] XPD2] [dict get [devices $text dout_latch] XR4]
} -result {{QB Q Q_N VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.18} {Y Q Q_N VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15}}

test edit-source {a series source from Q to the new gate, set by a new last port} -body {
    set text [edit read_margin_slice.spice]
    list [lindex [regexp -line -inline {^\.subckt slice .*$} $text] 0] \
        [dict get [devices $text slice] Emargin]
} -result {{.subckt slice BL BLB DL DLB SAE ISO PRE_N Q Q_N VDD VSS MARGIN} {margin_gate Q MARGIN 0 1}}

test edit-count {every other device line of the slice is kept} -body {
    set before [devices [margin::readText [file join $cases read_margin_slice.spice]] slice]
    set after [devices [edit read_margin_slice.spice] slice]
    list [dict size $before] [dict size $after]
} -result {11 12}

test edit-none {no device of the pair} -body {
    failure {edit read_margin_none.spice}
} -result {0 NMOS with gate Q and channel on Q_N in the slice (), not two}

test edit-one {one unit device of the pair} -body {
    failure {edit read_margin_one.spice}
} -result {1 NMOS with gate Q and channel on Q_N in the slice (X50), not two}

test edit-three {a third device with gate Q and drain Q_N} -body {
    failure {edit read_margin_three.spice}
} -result {3 NMOS with gate Q and channel on Q_N in the slice (X50, X122, X91), not two}

test edit-no-slice {no slice subcircuit} -body {
    failure {edit read_margin_no_slice.spice}
} -result {0 slice subcircuits in the netlist, not one}

test edit-missing {a netlist that does not exist} -body {
    failure {edit read_margin_absent.spice}
} -result {couldn't open "read_margin_absent.spice": no such file or directory}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

test instance {the MARGIN node goes before the slice's cell name} -body {
    margin::editInstance {{xslice wl0 wl1} {+ q q_n vdd 0 slice} {xout q q_n vdd dout vdd 0 dout_latch}}
} -result {{xslice wl0 wl1 q q_n vdd 0 margin slice} {xout q q_n vdd dout vdd 0 dout_latch}}

test instance-twice {two slices in the deck} -body {
    failure {margin::editInstance {{xa a vdd 0 slice} {xb b vdd 0 slice}}}
} -result {2 instances of the slice in the deck, not one}

test mode {slice_read's lv line is replaced} -body {
    margin::setMode {{.param lv       = 0} {.param trim     = 0}} 1
} -result {{.param lv       = 1} {.param trim     = 0}}

test mode-missing {a body without its lv line} -body {
    failure {margin::setMode {{.param trim = 0}} 1}
} -result {0 lines of slice_read.sp set lv, not one}

test deck-no-control {a deck without a control block} -body {
    failure {margin::deckParts "title\n.param lv = 0\n.end\n" /root}
} -result {slice_read.sp has no control block}

test deck-parts {title apart, body up to the control block, root set} -body {
    margin::deckParts "title\n.include \$ROOT/a.sp\n.control\nrun\n.endc\n.end\n" /root
} -result {title {{.include /root/a.sp}}}

test forcing-signs {plus force0 for reads of 0, minus force1 for reads of 1, switched between reads} -body {
    set lines [margin::forcing 60 45]
    list [lsearch -inline -regexp $lines {^\.param force}] \
        [lsearch -all -inline -regexp $lines {^\+ \{t_switch}]
} -result {{.param force0   = 0.06} {{+ {t_switch + 0 * cycle} {force0} {t_switch + 0 * cycle + t_edge} {-force1}} {+ {t_switch + 1 * cycle} {-force1} {t_switch + 1 * cycle + t_edge} {force0}} {+ {t_switch + 2 * cycle} {force0} {t_switch + 2 * cycle + t_edge} {-force1}}}}

# ----------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------

test right {four right reads, the leg 1 read of 1 the smallest split} -body {
    judged read_margin_right.log 60 60
} -result {{right right right right} wrong 0 late 0 wrong0 0 late0 0 wrong1 0 late1 0 split 149.1 splits {255.2 149.1 230.9 215.9}}

# 0.17 V right, 0.25 V late and 1.65 V right with 0.18 V bands at 1.8 V;
# a band of twice the size would take 0.25 V as right
test mixed {a wrong read of 1 and a late read of 0, the leg 0 read of 1 the smallest split} -body {
    judged read_margin_mixed.log 60 60
} -result {{right wrong late right} wrong 1 late 1 wrong0 0 late0 1 wrong1 1 late1 0 split 120.0 splits {255.1 149.0 230.9 120.0}}

# bands of 0.14 V from the run's own 1.4 V: 1.30 V is right for a 1, and
# 1.25 V is late for a 0, where bands from 1.8 V would take it as wrong
test supply {bands follow the supply of the run, unequal forcing of 0 and 1} -body {
    judged read_margin_lv.log 50 70
} -result {{right right late wrong} wrong 1 late 1 wrong0 0 late0 1 wrong1 1 late1 0 split 149.1 splits {255.2 149.1 230.9 215.9}}

test gmin {dynamic gmin stepping failed, true gmin stepping completed} -body {
    lindex [judged read_margin_gmin.log 60 60] 0
} -result {right right right right}

test no-operating-point {every stepping of the operating point failed} -body {
    failure {judged read_margin_no_op.log 60 60}
} -result {line 6: Warning: source stepping failed, and no later stepping completed}

test swapped {the source with its sign swapped} -body {
    failure {judged read_margin_swapped.log 60 60}
} -result {read 0: the forced gate sits -60.00 mV from Q at SAE, not 60.00 mV}

test half {half the forced value at the gate} -body {
    failure {judged read_margin_half.log 60 60}
} -result {read 0: the forced gate sits 30.00 mV from Q at SAE, not 60.00 mV}

test precharge {the source switching with PRE_N high} -body {
    failure {judged read_margin_precharge.log 60 60}
} -result {the source changes sign after read 1 with PRE_N at 1.750 V, not in the precharge}

test missing {a run without one DOUT value} -body {
    failure {judged read_margin_missing.log 60 60}
} -result {no value of dout2}

test garbled {a DOUT value that is no number} -body {
    failure {judged read_margin_garbled.log 60 60}
} -result {line 11: dout1 is '1.7x', not a number}

test failed-measure {a run with a failed measure} -body {
    failure {judged read_margin_failed.log 60 60}
} -result {line 20: Error: meas failed due to missing token in}

test absent {a log that does not exist} -body {
    failure {judged read_margin_absent.log 60 60}
} -result {couldn't open "read_margin_absent.log": no such file or directory}

# ----------------------------------------------------------------------
# Bisection table
# ----------------------------------------------------------------------

test table {flip points of both reads and half their difference} -body {
    set rows [margin::readResults [list [file join $cases read_margin_tt.result]]]
    lrange [split [margin::markdown $rows {tt,fast tt,lv} abc123 2] \n] 6 9
} -result {{| Corner | Mode | Supply (V) | Reads of 0 flip (mV) | Reads of 1 flip (mV) | Systematic offset (mV) |} |---|---|---|---|---|---| {| tt | fast | 1.80 | 172.5 | 65.0 | +53.8 |} {| tt | lv | 1.80 | 40.0 | 90.0 | -25.0 |}}

test table-garbled {a result line that cannot be read} -body {
    failure {margin::readResults [list [file join $cases read_margin_garbled.result]]}
} -result {read_margin_garbled.result:2: 'tt fast 1.8 1 60.0' is no bisection result}

cleanupTests
