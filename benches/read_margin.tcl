#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# read_margin.tcl  slice reads against a forced latch offset
# ----------------------------------------------------------------------

namespace eval margin {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # offset forced against every read, mV
    variable forced_mv 70

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # slice_read's reads: A = 0, 1, 3, 2 read 0, 1, 0, 1
    variable expected {0 1 0 1}

    # DOUT within this share of the supply from a rail is at that rail
    variable settled 0.1

    # mode: slice_read's lv, supply variable
    variable modes {
        fast {0 SIGNOFF_VDD}
        lv   {1 SIGNOFF_VDD_LV}
    }

    # The source is ideal, so the gate of the forced pair must sit at Q plus
    # or minus the forced value at every SAE; 1 mV covers the solver.
    variable drive_tolerance 1e-3

    # The forced source must leave the data-line split at SAE alone. The
    # tail already conducts as SAE crosses half the supply, so 300 mV moves
    # the split by about 2 mV at tt; a control run's split may differ from
    # its forced run's by this much.
    variable split_tolerance_mv 5.0

    # bisection of make margin: first upper bound, highest upper bound and
    # the width at which it stops, mV
    variable bisect_start   320
    variable bisect_ceiling 1280
    variable bisect_width   2.5

    variable corners {tt ss ff sf fs}
    variable folder build/margin
    variable cells {"slice", "bitcell", "precharge", "mux_leg", "dout_latch", "timing",
           "replica_wl", "sae_delay", "col_select", "predecoder", "predecoder_end",
           "wl_driver"}
}

# the file and netlist-line helpers of energy.tcl and gen_pattern.tcl
source [file join $margin::here energy.tcl]
interp alias {} margin::readText     {} gen::readText
interp alias {} margin::writeText    {} gen::writeText
interp alias {} margin::logicalLines {} energy::logicalLines

proc margin::tokens {line} {
    return [regexp -all -inline {\S+} $line]
}

# ----------------------------------------------------------------------
# Netlist edit
# ----------------------------------------------------------------------

# In the slice subcircuit, moves the gate of the two NMOS that pull Q_N
# down (gate Q, other channel terminal Q_N, either way round) onto
# margin_gate, and adds a series source from Q to it, set by the new port
# MARGIN against ground. Fails unless it finds exactly two.
proc margin::editNetlist {text} {
    set lines [logicalLines $text]
    set inside 0
    set subckts 0
    set found {}
    set output {}
    foreach line $lines {
        set words [tokens $line]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] slice]} {
            incr subckts
            set inside 1
            foreach word [lrange $words 2 end] {
                if {[string equal -nocase $word margin]} {
                    error "the slice subcircuit already has a port MARGIN"
                }
            }
            lappend output "$line MARGIN"
            lappend output "Emargin margin_gate Q MARGIN 0 1"
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
        }
        if {!$inside || [regexp {^\s*(\*|$)} $line]} {
            lappend output $line
            continue
        }

        foreach word $words {
            if {[string equal -nocase $word margin_gate]} {
                error "the slice subcircuit already has a net margin_gate"
            }
        }
        if {[string index $first 0] in {x m} && [llength $words] >= 6
                && [string match -nocase *nfet* [lindex $words 5]]} {
            lassign $words name drain gate source
            set qnDrain  [string equal -nocase $drain Q_N]
            set qnSource [string equal -nocase $source Q_N]
            if {[string equal -nocase $gate Q] && ($qnDrain != $qnSource)} {
                lappend found $name
                lset words 2 margin_gate
                lappend output [join $words]
                continue
            }
        }
        lappend output $line
    }

    if {$subckts != 1} {
        error "$subckts slice subcircuits in the netlist, not one"
    }
    if {$inside} {
        error "the slice subcircuit has no .ends"
    }
    if {[llength $found] != 2} {
        error "[llength $found] NMOS with gate Q and channel on Q_N in the slice\
               ([join $found {, }]), not two"
    }
    return [join $output \n]
}

# The deck's instance of the slice gets the MARGIN node before its cell.
proc margin::editInstance {lines} {
    set output {}
    set count 0
    foreach line [logicalLines [join $lines \n]] {
        set words [tokens $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            set cell -1
            for {set index 1} {$index < [llength $words]} {incr index} {
                if {[string first = [lindex $words $index]] < 0} {
                    set cell $index
                }
            }
            if {$cell > 0 && [string equal -nocase [lindex $words $cell] slice]} {
                incr count
                set line [join [linsert $words $cell margin]]
            }
        }
        lappend output $line
    }
    if {$count != 1} {
        error "$count instances of the slice in the deck, not one"
    }
    return $output
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# Title and netlist body of slice_read (every line before .control).
proc margin::deckParts {text root} {
    set lines [split [string map [list {$ROOT} $root] $text] \n]
    set start [lsearch -regexp $lines {^\s*\.control\s*$}]
    if {$start < 1} {
        error "slice_read.sp has no control block"
    }
    set body {}
    foreach line [lrange $lines 1 [expr {$start - 1}]] {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend body $line
        }
    }
    return [list [lindex $lines 0] $body]
}

# The source opposes each read: plus force0 at the gate of the pair that
# pulls Q_N down favours a 1, so it stands against reads of 0, and minus
# force1 against reads of 1. It changes sign between reads, just before
# the clock rises: PRE_N falls only once the replica wordline has, which
# at ss, 1.62 V, -40 C is 1 ns before the clock's rise.
proc margin::forcing {force0 force1} {
    set lines {}
    lappend lines "" "* [string repeat - 70]" "* Forced offset" "* [string repeat - 70]"
    lappend lines [format ".param force0   = %.6g" [expr {$force0 * 1e-3}]]
    lappend lines [format ".param force1   = %.6g" [expr {$force1 * 1e-3}]]
    lappend lines ".param t_switch = {t0 + cycle - 2 * t_edge}"
    lappend lines "" "vmargin margin 0 pwl(0 {force0}"
    set level force0
    foreach read {0 1 2} {
        set next [expr {$level eq "force0" ? "-force1" : "force0"}]
        lappend lines "+ {t_switch + $read * cycle} {$level}\
                         {t_switch + $read * cycle + t_edge} {$next}"
        set level $next
    }
    lappend lines "+ )"
    lappend lines "" "* gate of the forced pair against Q, and the switch times for the control block"
    lappend lines "bdrive  drive 0 v = v(xslice.margin_gate) - v(q)"
    lappend lines "vswitch switch_ns 0 {t_switch * 1e9}"
    return $lines
}

proc margin::control {} {
    set lines [split {
        .control
        set num_threads=1
        save v(line_split) v(half) v(sae) v(dout) v(vdd) v(pre_n) v(drive)
        save v(cycle_ns) v(start_ns) v(switch_ns)
        run

        let cyc    = 1e-9 * v(cycle_ns)[0]
        let start  = 1e-9 * v(start_ns)[0]
        let switch = 1e-9 * v(switch_ns)[0]
        let supply = v(vdd)[0]
    } \n]
    foreach read {0 1 2 3} {
        set rise [expr {$read + 1}]
        lappend lines "meas tran split$read find v(line_split) when v(sae)=v(half) rise=$rise"
        lappend lines "meas tran drive$read find v(drive) when v(sae)=v(half) rise=$rise"
        lappend lines "let t_end = start + ($read + 0.5) * cyc"
        lappend lines "set at = \"\$&t_end\""
        lappend lines "meas tran dout$read find v(dout) at=\$at"
    }
    foreach read {0 1 2} {
        lappend lines "let t_switch = switch + $read * cyc"
        lappend lines "set at = \"\$&t_switch\""
        lappend lines "meas tran precharge$read find v(pre_n) at=\$at"
    }
    lappend lines "print supply"
    lappend lines .endc .end
    set output {}
    foreach line $lines {
        lappend output [string trim $line]
    }
    return $output
}

# The mode is set on slice_read's own lv line, which must be there once.
proc margin::setMode {lines lv} {
    set found [lsearch -all -regexp $lines {^\s*\.param\s+lv\s*=}]
    if {[llength $found] != 1} {
        error "[llength $found] lines of slice_read.sp set lv, not one"
    }
    return [lreplace $lines $found $found ".param lv       = $lv"]
}

proc margin::writeDeck {path parts header cells lv force0 force1} {
    lassign $parts title body
    set deck [list $title ".include $header" ".include $cells"]
    lappend deck {*}[setMode [editInstance $body] $lv]
    lappend deck {*}[forcing $force0 $force1]
    lappend deck ""
    lappend deck {*}[control]
    writeText $path "[join $deck \n]\n"
}

# ----------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------

proc margin::names {} {
    set names supply
    foreach read {0 1 2 3} {
        lappend names split$read drive$read dout$read
    }
    lappend names precharge0 precharge1 precharge2
    return $names
}

# Values printed by one run; any error line, a missing or repeated value
# or one that is no number stops the reading. A failed step of the
# operating point is an error unless a later method completes it, as true
# gmin stepping does at sf after dynamic gmin stepping has failed.
proc margin::readRun {text} {
    variable number
    set values {}
    set stepping ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp -nocase {stepping failed} $line]} {
            set stepping "line $lineNumber: [string trim $line]"
            continue
        }
        if {[regexp -nocase {stepping completed} $line]} {
            set stepping ""
            continue
        }
        if {[regexp -nocase {^\s*error\y|failed|no such vector|^\s*fatal\y|checkvalid} $line]} {
            error "line $lineNumber: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni [names]} {
            continue
        }
        if {![regexp "^$number\$" $value]} {
            error "line $lineNumber: $name is '$value', not a number"
        }
        if {[dict exists $values $name]} {
            error "line $lineNumber: $name printed twice"
        }
        dict set values $name $value
    }
    if {$stepping ne ""} {
        error "$stepping, and no later stepping completed"
    }
    foreach name [names] {
        if {![dict exists $values $name]} {
            error "no value of $name"
        }
    }
    if {[dict get $values supply] <= 0} {
        error "supply [dict get $values supply] V"
    }
    return $values
}

# Wrong and late reads, each read's split signed to the value read, and
# the checks that the source was in place. force0 and force1 are the
# values forced against reads of 0 and of 1, in mV.
proc margin::judge {values force0 force1} {
    variable expected
    variable settled
    variable drive_tolerance

    set supply [dict get $values supply]
    set band [expr {$settled * $supply}]
    set result [dict create wrong 0 late 0 wrong0 0 late0 0 wrong1 0 late1 0]
    set splits {}
    foreach read {0 1 2 3} value $expected {
        set dout [dict get $values dout$read]
        set right [expr {$value * $supply}]
        set other [expr {(1 - $value) * $supply}]
        if {abs($dout - $right) <= $band} {
            set state right
        } elseif {abs($dout - $other) <= $band} {
            set state wrong
        } else {
            set state late
        }
        dict lappend result reads $state
        if {$state ne "right"} {
            dict incr result $state
            dict incr result $state$value
        }

        set sign [expr {$value ? 1 : -1}]
        lappend splits [expr {1000.0 * $sign * [dict get $values split$read]}]

        set drive [dict get $values drive$read]
        set want [expr {$value ? -1e-3 * $force1 : 1e-3 * $force0}]
        if {abs($drive - $want) > $drive_tolerance} {
            error [format "read %d: the forced gate sits %.2f mV from Q at SAE, not %.2f mV" \
                       $read [expr {1e3 * $drive}] [expr {1e3 * $want}]]
        }
    }
    dict set result splits $splits
    dict set result split [tcl::mathfunc::min {*}$splits]

    foreach read {0 1 2} {
        set level [dict get $values precharge$read]
        if {$level > $band} {
            error [format "the source changes sign after read %d with PRE_N at %.3f V, not in the precharge" \
                       $read $level]
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

proc margin::environment {} {
    set settings [gen::signoffSettings {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST
        SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDD_LV SIGNOFF_TEMP}]
    dict set settings SIGNOFF_DIR [file normalize [dict get $settings SIGNOFF_DIR]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        dict set settings $name [file normalize [dict get $settings $name]]
    }
    return $settings
}

# Edited netlist and slice_read's parts, written once for every run.
proc margin::prepare {settings} {
    variable root
    set folder [dict get $settings SIGNOFF_DIR]
    set cells [file join $folder margin_cells.spice]
    set edited [editNetlist [readText [dict get $settings SIGNOFF_NETLIST]]]
    writeText $cells "* slice forced at the latch gate by benches/read_margin.tcl\n$edited\n"
    set parts [deckParts [readText [file join $root benches slice_read.sp]] $root]
    cd $folder
    return [list $cells $parts]
}

proc margin::runSpec {settings mode force0 force1 name} {
    variable modes
    lassign [dict get $modes $mode] lv supply
    return [dict create mode $mode lv $lv supply [dict get $settings $supply] \
                force0 $force0 force1 $force1 name $name]
}

# Writes the deck of a run and starts ngspice on it in the background;
# the callback gets the spec and the values, or an error.
proc margin::start {settings prepared spec callback} {
    lassign $prepared cells parts
    set folder [dict get $settings SIGNOFF_DIR]
    set name [dict get $spec name]
    set deck [file join $folder $name.sp]
    writeDeck $deck $parts [dict get $settings SIGNOFF_HEADER] $cells \
        [dict get $spec lv] [dict get $spec force0] [dict get $spec force1]
    set channel [open |[list ngspice -b $deck 2>@1] r]
    fconfigure $channel -blocking 0
    set ::margin::output($channel) ""
    fileevent $channel readable [list margin::collect $channel $folder $spec $callback]
}

proc margin::collect {channel folder spec callback} {
    append ::margin::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set text $::margin::output($channel)
    unset ::margin::output($channel)
    set name [dict get $spec name]
    set log [file join $folder $name.log]
    writeText $log $text
    if {[catch {close $channel} message]} {
        set outcome [list error "ngspice failed on $name.sp (see $log): $message"]
    } elseif {[catch {readRun $text} values]} {
        set outcome [list error "$name.log: $values"]
    } else {
        set outcome [list ok $values]
    }
    {*}$callback $spec {*}$outcome
}

# Runs the specs one after another and returns each one's values.
proc margin::runAll {settings prepared specs} {
    set results {}
    foreach spec $specs {
        set ::margin::done ""
        start $settings $prepared $spec {apply {{spec status value} {
            set ::margin::done [list $status $value]
        }}}
        vwait ::margin::done
        lassign $::margin::done status value
        if {$status ne "ok"} {
            error $value
        }
        dict set results [dict get $spec name] $value
    }
    return $results
}

# ----------------------------------------------------------------------
# Bench: forced run in each mode, control runs at tt
# ----------------------------------------------------------------------

proc margin::bench {forced} {
    variable modes
    variable split_tolerance_mv

    set settings [environment]
    set prepared [prepare $settings]
    set corner [dict get $settings SIGNOFF_CORNER]
    puts "# read_margin at $corner, [dict get $settings SIGNOFF_TEMP] C,\
          $forced mV against every read"

    set figures {}
    foreach mode [dict keys $modes] {
        set spec [runSpec $settings $mode $forced $forced margin_$mode]
        set values [dict get [runAll $settings $prepared [list $spec]] margin_$mode]
        set result [judge $values $forced $forced]
        puts "# $mode mode at [dict get $values supply] V: reads [dict get $result reads]"
        lappend figures margin_wrong_$mode [dict get $result wrong]
        lappend figures margin_late_$mode [dict get $result late]
        lappend figures margin_split_${mode}_mv [format %.2f [dict get $result split]]

        if {$corner ne "tt"} {
            continue
        }
        set split [dict get $result split]
        if {$split <= 0} {
            error "$mode mode: split $split mV, no control run can be set from it"
        }
        set doubled [format %.2f [expr {2 * $split}]]
        set spec [runSpec $settings $mode $doubled $doubled control_$mode]
        set values [dict get [runAll $settings $prepared [list $spec]] control_$mode]
        set control [judge $values $doubled $doubled]
        puts "# $mode mode control at $doubled mV: reads [dict get $control reads]"
        foreach read {0 1 2 3} forcedSplit [dict get $result splits] \
                controlSplit [dict get $control splits] {
            if {abs($forcedSplit - $controlSplit) > $split_tolerance_mv} {
                error [format "%s mode, read %d: split %.2f mV with %s mV forced, %.2f mV with %s mV" \
                           $mode $read $forcedSplit $forced $controlSplit $doubled]
            }
        }
        lappend figures control_forced_${mode}_mv $doubled
        lappend figures control_wrong_$mode [dict get $control wrong]
        lappend figures control_late_$mode [dict get $control late]
        lappend figures control_split_${mode}_mv [format %.2f [dict get $control split]]
    }

    lappend figures margin_forced_mv $forced
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

# ----------------------------------------------------------------------
# Bisection at one corner (make margin)
# ----------------------------------------------------------------------

# Each read value of each mode is bisected on its own, the other value's
# reads unforced, so that a failed read never leaves DOUT where the next
# read is heading. A run at 0 mV must read right, and one at the upper
# bound must fail both values; the upper bound doubles until it does.
proc margin::bisect {jobs} {
    variable modes
    variable bisect_start
    variable bisect_ceiling
    variable bisect_width

    set settings [environment]
    set prepared [prepare $settings]

    set ::margin::tasks {}
    foreach mode [dict keys $modes] {
        dict set ::margin::tasks $mode,bounds \
            [dict create state zero mode $mode high $bisect_start busy 0]
        foreach value {0 1} {
            dict set ::margin::tasks $mode,$value \
                [dict create state wait mode $mode value $value low 0 high "" busy 0 runs 0]
        }
    }
    set ::margin::running 0
    set ::margin::failure ""
    set ::margin::count 0

    while 1 {
        while {$::margin::running < $jobs && $::margin::failure eq ""} {
            set spec [nextRun $settings]
            if {$spec eq ""} {
                break
            }
            incr ::margin::running
            start $settings $prepared $spec margin::finished
        }
        if {$::margin::running == 0} {
            break
        }
        vwait ::margin::running
    }
    if {$::margin::failure ne ""} {
        error $::margin::failure
    }

    set lines {}
    foreach mode [dict keys $modes] {
        set supply [dict get $settings [lindex [dict get $modes $mode] 1]]
        foreach value {0 1} {
            set task [dict get $::margin::tasks $mode,$value]
            set low [dict get $task low]
            set high [dict get $task high]
            puts [format "flip_%s_read%d_mv = %.2f" $mode $value $high]
            puts [format "hold_%s_read%d_mv = %.2f" $mode $value $low]
            lappend lines [format "%s %s %s %d %.3f %.3f" [dict get $settings SIGNOFF_CORNER] \
                               $mode $supply $value $low $high]
        }
    }
    puts "margin_runs = $::margin::count"
    writeText [file join [dict get $settings SIGNOFF_DIR] margin.result] "[join $lines \n]\n"
}

proc margin::nextRun {settings} {
    variable bisect_width
    dict for {key task} $::margin::tasks {
        if {[dict get $task busy]} {
            continue
        }
        set mode [dict get $task mode]
        set state [dict get $task state]
        if {[string match *,bounds $key]} {
            if {$state eq "zero"} {
                set spec [runSpec $settings $mode 0 0 bisect_${mode}_zero]
            } elseif {$state eq "high"} {
                set high [dict get $task high]
                set spec [runSpec $settings $mode $high $high bisect_${mode}_high_$high]
            } else {
                continue
            }
        } else {
            if {$state ne "search"} {
                continue
            }
            set low [dict get $task low]
            set high [dict get $task high]
            if {$high - $low <= $bisect_width} {
                continue
            }
            set middle [expr {($low + $high) / 2.0}]
            set value [dict get $task value]
            set force0 [expr {$value == 0 ? $middle : 0}]
            set force1 [expr {$value == 1 ? $middle : 0}]
            set spec [runSpec $settings $mode $force0 $force1 \
                          [format "bisect_%s_read%d_%.2f" $mode $value $middle]]
            dict set spec middle $middle
        }
        dict set spec key $key
        dict set ::margin::tasks $key busy 1
        return $spec
    }
    return ""
}

proc margin::finished {spec status value} {
    variable bisect_ceiling
    incr ::margin::count
    set key [dict get $spec key]
    dict set ::margin::tasks $key busy 0
    if {$status ne "ok"} {
        set ::margin::failure $value
        incr ::margin::running -1
        return
    }
    if {[catch {
        set result [judge $value [dict get $spec force0] [dict get $spec force1]]
        set mode [dict get $spec mode]
        set task [dict get $::margin::tasks $key]
        set failed0 [expr {[dict get $result wrong0] + [dict get $result late0] > 0}]
        set failed1 [expr {[dict get $result wrong1] + [dict get $result late1] > 0}]
        if {[string match *,bounds $key]} {
            if {[dict get $task state] eq "zero"} {
                if {$failed0 || $failed1} {
                    error "$mode mode: reads [dict get $result reads] with nothing forced"
                }
                dict set ::margin::tasks $key state high
            } elseif {$failed0 && $failed1} {
                set high [dict get $task high]
                dict set ::margin::tasks $key state done
                foreach value {0 1} {
                    dict set ::margin::tasks $mode,$value high $high
                    dict set ::margin::tasks $mode,$value state search
                }
            } else {
                set high [expr {2 * [dict get $task high]}]
                if {$high > $bisect_ceiling} {
                    error "$mode mode: reads [dict get $result reads] with\
                           [dict get $task high] mV forced, and no higher bound is tried"
                }
                dict set ::margin::tasks $key high $high
            }
        } else {
            set failed [expr {[dict get $task value] ? $failed1 : $failed0}]
            dict set ::margin::tasks $key [expr {$failed ? "high" : "low"}] [dict get $spec middle]
        }
    } message]} {
        set ::margin::failure $message
    }
    incr ::margin::running -1
}

# ----------------------------------------------------------------------
# Sweep over the corners and its table (make margin)
# ----------------------------------------------------------------------

# Rows of margin.result files: corner mode supply value low high.
proc margin::readResults {paths} {
    variable number
    set rows {}
    foreach path $paths {
        set lineNumber 0
        foreach line [split [readText $path] \n] {
            incr lineNumber
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp "^(\\w+) (fast|lv) ($number) (0|1) ($number) ($number)\$" \
                      $line -> corner mode supply value low high]} {
                error "$path:$lineNumber: '$line' is no bisection result"
            }
            dict set rows $corner,$mode supply $supply
            dict set rows $corner,$mode low$value $low
            dict set rows $corner,$mode high$value $high
        }
    }
    return $rows
}

proc margin::markdown {rows order revision jobs} {
    variable bisect_width
    variable forced_mv
    set lines {}
    lappend lines "# Read margin of the extracted slice" ""
    lappend lines "Each read of benches/slice_read.sp ran on the extracted slice with an\
        offset forced against the value read at the gate of the latch pair that\
        pulls Q_N down, and the offset was bisected until the weaker of the two\
        reads of that value (one through each mux leg) failed, with DOUT wrong or\
        not settled at the end of the high phase, and the reads of the other\
        value unforced. A flip point is the lowest forced offset that\
        failed, found within $bisect_width mV. The drawn systematic offset is half\
        the difference between the flip points of reads of 0 and of 1, positive\
        where reads of 0 hold more. It includes the data lines' own imbalance,\
        because the splits at SAE of the reads of 0 and of 1 differ. The bench's\
        rows force $forced_mv mV." ""
    lappend lines "The flip points at each corner are listed below."
    lappend lines "" "| Corner | Mode | Supply (V) | Reads of 0 flip (mV) | Reads of 1 flip (mV) | Systematic offset (mV) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach key $order {
        if {![dict exists $rows $key]} {
            continue
        }
        lassign [split $key ,] corner mode
        set row [dict get $rows $key]
        foreach name {low0 high0 low1 high1} {
            if {![dict exists $row $name]} {
                error "$corner, $mode mode: no result for both read values"
            }
        }
        set flip0 [dict get $row high0]
        set flip1 [dict get $row high1]
        lappend lines [format "| %s | %s | %.2f | %.1f | %.1f | %+.1f |" $corner $mode \
                           [dict get $row supply] $flip0 $flip1 [expr {($flip0 - $flip1) / 2.0}]]
    }
    lappend lines "" "Command: `make margin JOBS=$jobs`, at revision $revision." ""
    return [join $lines \n]
}

proc margin::sweep {corners jobs} {
    variable root
    variable folder
    variable cells
    variable modes

    cd $root
    file mkdir $folder
    set config "# generated by benches/read_margin.tcl\ninclude = \"signoff/vasram.toml\"\n\n"
    append config "\[\[bench\]\]\nname    = \"read_margin_bisect\"\n"
    append config "command = \"tclsh benches/read_margin.tcl -bisect $jobs\"\n"
    append config "cell    = \[$cells\]\nminutes = 90\n"
    writeText $folder/margin.toml $config

    set results {}
    set order {}
    foreach corner $corners {
        set out $folder/$corner
        file delete -force $out
        if {[catch {exec signoff sim $folder/margin.toml read_margin_bisect --corner $corner \
                        --out $out >@ stdout 2>@ stderr} message]} {
            error "signoff sim at $corner failed: $message"
        }
        set found [glob -nocomplain $out/spec/read_margin_bisect/*/margin.result]
        if {[llength $found] != 1} {
            error "$out: [llength $found] bisection results, not one"
        }
        lappend results [lindex $found 0]
        foreach mode [dict keys $modes] {
            lappend order $corner,$mode
        }
    }

    set revision [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append revision " with uncommitted changes"
    }
    set text [markdown [readResults $results] $order $revision $jobs]
    writeText $folder/margin.md $text
    puts "\n$text"
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc margin::main {arguments} {
    variable forced_mv
    variable corners
    set forced $forced_mv
    switch -- [lindex $arguments 0] {
        -bisect {
            set jobs [lindex $arguments 1]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                error "usage: read_margin.tcl -bisect JOBS"
            }
            bisect $jobs
        }
        -sweep {
            lassign $arguments - jobs chosen
            if {![string is integer -strict $jobs] || $jobs < 1} {
                error "usage: read_margin.tcl -sweep JOBS ?CORNERS?"
            }
            set chosen [expr {$chosen eq "" ? $corners : [split $chosen ,]}]
            sweep $chosen $jobs
        }
        -forced {
            set forced [lindex $arguments 1]
            if {![string is double -strict $forced] || $forced <= 0
                    || [llength $arguments] != 2} {
                error "usage: read_margin.tcl ?-forced MV?"
            }
            bench $forced
        }
        "" {
            bench $forced
        }
        default {
            error "usage: read_margin.tcl ?-forced MV | -bisect JOBS | -sweep JOBS ?CORNERS??"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margin::main $argv} message]} {
        puts stderr "read_margin: $message"
        exit 1
    }
}
