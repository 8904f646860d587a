#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# measure_pattern.tcl  pattern bench figures from one waveform
# ----------------------------------------------------------------------

namespace eval pattern {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable bits   8
    variable rows   16

    # wordline level in V below which a row counts as closed
    variable closed 0.4

    # SAE level in V at which the latch tail starts to conduct
    variable tail 0.5

    variable required {time clk sae idd vdd rwl}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend required dout$bit dl$bit dlb$bit q$bit qn$bit
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend required wl$row bl$row blb$row
    }

    variable column
    variable time
    variable threshold
    variable strobe
}

# ----------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------

proc pattern::readLines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc pattern::isComment {line} {
    set line [string trim $line]
    return [expr {$line eq "" || [string index $line 0] eq "#"}]
}

proc pattern::readVectors {path} {
    variable number
    variable strobe

    set period ""
    set strobe ""
    set cycles {}
    set lineNumber 0
    foreach line [readLines $path] {
        incr lineNumber
        if {[isComment $line]} {
            continue
        }
        set line [string trim $line]
        set where "$path:$lineNumber"

        # period line
        if {$period eq ""} {
            if {![regexp "^period_ns\\s+($number)\$" $line -> period]
                    || $period <= 0} {
                error "$where: expected 'period_ns <number>', got '$line'"
            }
            continue
        }

        # strobe line
        if {$strobe eq ""} {
            if {![regexp "^strobe_ns\\s+($number)\$" $line -> strobe]
                    || $strobe < 0} {
                error "$where: expected 'strobe_ns <number>', got '$line'"
            }
            set strobe [expr {$strobe * 1e-9}]
            continue
        }

        # cycle line
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> op addr data flags]} {
            error "$where: expected '<op> <addr> <data> <flags>', got '$line'"
        }
        if {$op ni {R W N}} {
            error "$where: unknown operation '$op'"
        }
        if {![regexp {^[0-9]{1,2}$} $addr] || [scan $addr %d] > 31} {
            error "$where: address '$addr' is not 0 to 31"
        }
        set addr [scan $addr %d]
        if {[regexp {^[0-9A-Fa-f]{2}$} $data]} {
            set word [scan $data %x]
        } elseif {$data eq "--" && $op eq "N"} {
            set word 0
        } else {
            error "$where: data '$data' is not two hex digits"
        }
        set timed 0
        set reset 0
        if {$flags ne "-"} {
            foreach flag [split $flags ,] {
                switch -- $flag {
                    timed   {set timed 1}
                    reset   {set reset 1}
                    default {error "$where: unknown flag '$flag'"}
                }
            }
        }
        if {$timed && $op ne "R"} {
            error "$where: only a read can be timed"
        }
        lappend cycles [dict create op $op addr $addr word $word \
                            timed $timed reset $reset line $lineNumber]
    }

    if {$period eq ""} {
        error "$path: no period_ns line"
    }
    if {$strobe eq ""} {
        error "$path: no strobe_ns line"
    }
    if {[llength $cycles] == 0} {
        error "$path: no cycles"
    }
    return $cycles
}

proc pattern::readWaveform {path} {
    variable number
    variable required
    variable column
    variable time

    set numbers "^\\s*(?:$number\\s+)*$number\\s*\$"
    set names {}
    set data {}
    set lineNumber 0
    foreach line [readLines $path] {
        incr lineNumber
        if {[isComment $line]} {
            continue
        }
        if {[llength $names] == 0} {
            set names [regexp -all -inline {\S+} $line]
            continue
        }
        if {![regexp $numbers $line]} {
            error "$path:$lineNumber: a value is not a number"
        }
        if {[llength $line] != [llength $names]} {
            error "$path:$lineNumber: [llength $line] values for\
                   [llength $names] columns"
        }
        lappend data $line
    }

    if {[llength $names] == 0} {
        error "$path: empty waveform"
    }
    if {[llength $data] < 2} {
        error "$path: fewer than two time points"
    }

    # required columns
    array unset column
    foreach name $required {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "$path: column '$name' is missing"
        }
        if {[lsearch -exact -start [expr {$index + 1}] $names $name] >= 0} {
            error "$path: column '$name' appears twice"
        }
        set column($name) [lmap row $data {lindex $row $index}]
    }
    set time $column(time)

    set previous [lindex $time 0]
    foreach t $time {
        if {$t < $previous} {
            error "$path: time goes backwards at $t s"
        }
        set previous $t
    }
}

# ----------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------

proc pattern::valueAt {name t} {
    variable column
    variable time

    set index [lsearch -sorted -increasing -real -bisect $time $t]
    if {$index < 0} {
        return [lindex $column($name) 0]
    }
    if {$index >= [llength $time] - 1} {
        return [lindex $column($name) end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set v0 [lindex $column($name) $index]
    set v1 [lindex $column($name) $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Crossings of the threshold, or of level if given, over segments
# from..to, where segment j runs from point j-1 to point j. Returns a flat
# list of time and index pairs, the index being the first point at or past
# the crossing.
proc pattern::crossings {name from to direction {level ""}} {
    variable column
    variable time
    variable threshold

    if {$level eq ""} {
        set level $threshold
    }
    if {$from < 1} {
        set from 1
    }
    set values [lrange $column($name) $from-1 $to]
    set times  [lrange $time $from-1 $to]
    set v0 [lindex $values 0]
    set t0 [lindex $times 0]
    set index $from
    set found {}
    foreach v1 [lrange $values 1 end] t1 [lrange $times 1 end] {
        if {($v0 < $level && $v1 >= $level && $direction ne "fall")
                || ($v0 > $level && $v1 <= $level && $direction ne "rise")} {
            set tc [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend found $tc $index
        }
        set v0 $v1
        set t0 $t1
        incr index
    }
    return $found
}

# First crossing inside a cycle, or an empty string.
proc pattern::firstCrossing {name cycle direction {level ""}} {
    dict with cycle {}
    foreach {tc index} [crossings $name $first [expr {$last + 1}] $direction $level] {
        if {$tc >= $start && ($tc < $end || $final)} {
            return $tc
        }
    }
    return ""
}

# First crossing at or after time t, anywhere up to the end of the
# waveform, searched from point index on. Returns an empty string if none.
proc pattern::crossingAfter {name index t direction {level ""}} {
    variable time

    foreach {tc at} [crossings $name $index [expr {[llength $time] - 1}] $direction $level] {
        if {$tc >= $t} {
            return $tc
        }
    }
    return ""
}

# Index of the first point at or after time t.
proc pattern::indexAt {t} {
    variable time

    set index [lsearch -sorted -increasing -real -bisect $time $t]
    if {$index < 0} {
        return 0
    }
    if {[lindex $time $index] < $t} {
        incr index
    }
    return $index
}

# Lowest value of a column over the points of a cycle, as a share of the
# supply at the same point.
proc pattern::lowestShare {name cycle} {
    variable column

    dict with cycle {}
    set lowest ""
    foreach v [lrange $column($name) $first $last] \
            supply [lrange $column(vdd) $first $last] {
        if {$supply <= 0} {
            error "supply column vdd is $supply V in a write"
        }
        set share [expr {$v / $supply}]
        if {$lowest eq "" || $share < $lowest} {
            set lowest $share
        }
    }
    return $lowest
}

proc pattern::isHigh {name cycle} {
    variable column
    variable threshold

    dict with cycle {}
    set peak [tcl::mathfunc::max {*}[lrange $column($name) $first $last]]
    return [expr {$peak > $threshold}]
}

proc pattern::energy {cycle} {
    variable column
    variable time

    dict with cycle {}
    set t0 $start
    set p0 [expr {[valueAt idd $start] * [valueAt vdd $start]}]
    set sum 0.0
    foreach t      [lrange $time $first $last] \
            supply [lrange $column(vdd) $first $last] \
            drawn  [lrange $column(idd) $first $last] {
        if {$t <= $start || $t >= $end} {
            continue
        }
        set p [expr {$drawn * $supply}]
        set sum [expr {$sum + 0.5 * ($p0 + $p) * ($t - $t0)}]
        set t0 $t
        set p0 $p
    }
    set p [expr {[valueAt idd $end] * [valueAt vdd $end]}]
    return [expr {$sum + 0.5 * ($p0 + $p) * ($end - $t0)}]
}

# ----------------------------------------------------------------------
# Cycle windows
# ----------------------------------------------------------------------

# Each window runs from one rising clock edge to the next. Its strobed
# copy runs as far after each edge as the sequencer's strobes follow the
# clock, so that it holds the cycle's own access and none of the one
# before; a write's latch nodes and outputs are judged over it.
proc pattern::cycleWindows {count} {
    variable column
    variable time
    variable strobe

    set edges [crossings clk 1 [expr {[llength $time] - 1}] rise]
    if {[llength $edges] / 2 != $count} {
        error "[expr {[llength $edges] / 2}] rising clock edges for $count\
               cycles in the vector file"
    }

    set windows {}
    foreach {start first} $edges {nextStart nextFirst} [lrange $edges 2 end] {
        if {$nextStart eq ""} {
            set end   [lindex $time end]
            set last  [expr {[llength $time] - 1}]
            set final 1
        } else {
            set end   $nextStart
            set last  [expr {$nextFirst - 1}]
            set final 0
        }
        set strobeStart [expr {$start + $strobe}]
        set strobeEnd   [expr {$final ? $end : $end + $strobe}]
        set strobeLast  [expr {$final ? $last : [indexAt $strobeEnd] - 1}]
        set strobed [dict create start $strobeStart end $strobeEnd \
                         first [indexAt $strobeStart] last $strobeLast final $final]
        lappend windows [dict create start $start end $end \
                             first $first last $last final $final strobed $strobed]
    }
    return $windows
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

proc pattern::measure {vectors} {
    variable column
    variable time
    variable threshold
    variable bits
    variable rows
    variable closed
    variable tail

    set supply [lindex $column(vdd) end]
    if {$supply <= 0} {
        error "supply column vdd is $supply V"
    }
    set threshold [expr {$supply / 2.0}]

    set errors     0
    set timedReads 0
    set splitKnown 1
    set accessKnown 1
    set splits   {}
    set splitsOf    {0 {} 1 {}}
    set tails       {}
    set latchSplits {}
    set ratios      {}
    set tailKnown   1
    set ratioKnown  1
    set accesses {}
    set energies {}
    set lowest   {}
    set latches  {}
    set opens    {}
    set leads    {}
    set ends     {}
    set reads    0
    set openKnown 1
    set leadKnown 1
    set endKnown  1

    foreach vector $vectors cycle [cycleWindows [llength $vectors]] {
        dict with vector {}
        if {$reset} {
            continue
        }
        set start [dict get $cycle start]
        set last  [dict get $cycle last]

        # wordlines
        set selected [expr {$op eq "N" ? -1 : $addr >> 1}]
        for {set row 0} {$row < $rows} {incr row} {
            set high [isHigh wl$row $cycle]
            if {$row == $selected ? !$high : $high} {
                incr errors
            }
        }

        # data out
        for {set bit 0} {$bit < $bits} {incr bit} {
            set expected [expr {($word >> $bit) & 1}]
            switch -- $op {
                R {
                    set sampled [expr {[lindex $column(dout$bit) $last] > $threshold}]
                    if {$sampled != $expected} {
                        incr errors
                    }
                }
                W {
                    if {[firstCrossing dout$bit [dict get $cycle strobed] any] ne ""} {
                        incr errors
                    }
                }
            }
        }

        # bitline low point in every read
        set first [dict get $cycle first]
        if {$op eq "R"} {
            incr reads
            for {set row 0} {$row < $rows} {incr row} {
                foreach name [list bl$row blb$row] {
                    lappend lowest [tcl::mathfunc::min {*}[lrange $column($name) $first $last]]
                }
            }
        }

        # sense-amplifier latch nodes through every write
        if {$op eq "W"} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                foreach name [list q$bit qn$bit] {
                    set share [lowestShare $name [dict get $cycle strobed]]
                    if {$share ne ""} {
                        lappend latches $share
                    }
                }
            }
        }

        if {!$timed} {
            continue
        }
        incr timedReads

        # selected wordline: time above half supply, and the replica
        # wordline's lead on it at the rising crossing
        set rise [firstCrossing wl$selected $cycle rise]
        if {$rise eq ""} {
            set openKnown 0
            set leadKnown 0
        } else {
            set fall [crossingAfter wl$selected [indexAt $rise] $rise fall]
            if {$fall eq ""} {
                set openKnown 0
            } else {
                lappend opens [expr {$fall - $rise}]
            }
            set replica [firstCrossing rwl $cycle rise]
            if {$replica eq ""} {
                set leadKnown 0
            } else {
                lappend leads [expr {$rise - $replica}]
            }
        }

        # access
        for {set bit 0} {$bit < $bits} {incr bit} {
            set direction [expr {($word >> $bit) & 1 ? "rise" : "fall"}]
            set tc [firstCrossing dout$bit $cycle $direction]
            if {$tc eq ""} {
                set accessKnown 0
            } else {
                lappend accesses [expr {$tc - $start}]
            }
        }

        # split at sense enable
        set sense [firstCrossing sae $cycle rise]
        if {$sense eq ""} {
            set splitKnown 0
        } else {
            for {set bit 0} {$bit < $bits} {incr bit} {
                set value [expr {($word >> $bit) & 1}]
                set split [expr {[valueAt dl$bit $sense] - [valueAt dlb$bit $sense]}]
                if {!$value} {
                    set split [expr {-$split}]
                }
                lappend splits $split
                dict lappend splitsOf $value $split
            }
        }

        # data lines and latch nodes as the tail starts
        set onset [firstCrossing sae $cycle rise $tail]
        if {$onset eq ""} {
            set tailKnown 0
            set ratioKnown 0
        } else {
            for {set bit 0} {$bit < $bits} {incr bit} {
                set sign [expr {($word >> $bit) & 1 ? 1 : -1}]
                set split [expr {$sign * ([valueAt dl$bit $onset] - [valueAt dlb$bit $onset])}]
                set latch [expr {$sign * ([valueAt q$bit $onset] - [valueAt qn$bit $onset])}]
                lappend tails $split
                lappend latchSplits $latch

                # data lines that lean the wrong way give no ratio
                if {$split > 0} {
                    lappend ratios [expr {$latch / $split}]
                } else {
                    set ratioKnown 0
                }
            }
        }

        # row end: the selected wordline below 0.4 V, against sense enable
        if {$rise eq "" || $sense eq ""} {
            set endKnown 0
        } else {
            set low [crossingAfter wl$selected [indexAt $rise] $rise fall $closed]
            if {$low eq ""} {
                set endKnown 0
            } else {
                lappend ends [expr {$low - $sense}]
            }
        }

        # energy
        lappend energies [energy $cycle]
    }

    set figures [list "bit_errors = $errors"]
    if {$timedReads > 0} {
        if {$splitKnown} {
            lappend figures [format "split_mv = %.6g" \
                                 [expr {1e3 * [tcl::mathfunc::min {*}$splits]}]]
            foreach value {0 1} {
                set some [dict get $splitsOf $value]
                if {[llength $some] > 0} {
                    lappend figures [format "split_%d_mv = %.6g" $value \
                                         [expr {1e3 * [tcl::mathfunc::min {*}$some]}]]
                }
            }
        }
        if {$tailKnown} {
            lappend figures [format "tail_split_mv = %.6g" \
                                 [expr {1e3 * [tcl::mathfunc::min {*}$tails]}]]
            lappend figures [format "latch_split_mv = %.6g" \
                                 [expr {1e3 * [tcl::mathfunc::min {*}$latchSplits]}]]
        }
        if {$ratioKnown} {
            lappend figures [format "latch_ratio_pct = %.6g" \
                                 [expr {100 * [tcl::mathfunc::min {*}$ratios]}]]
        }
        if {$accessKnown} {
            lappend figures [format "access_ns = %.6g" \
                                 [expr {1e9 * [tcl::mathfunc::max {*}$accesses]}]]
        }
        set total [tcl::mathop::+ {*}$energies]
        lappend figures [format "energy_pj = %.6g" [expr {1e12 * $total / $timedReads}]]
    }
    if {$reads > 0} {
        lappend figures [format "bl_min_mv = %.6g" \
                             [expr {1e3 * [tcl::mathfunc::min {*}$lowest]}]]
    }
    if {$timedReads > 0} {
        if {$openKnown} {
            lappend figures [format "wl_open_ns = %.6g" \
                                 [expr {1e9 * [tcl::mathfunc::max {*}$opens]}]]
        }
        if {$leadKnown} {
            lappend figures [format "rwl_lead_ps = %.6g" \
                                 [expr {1e12 * [tcl::mathfunc::max {*}$leads]}]]
        }
        if {$endKnown} {
            lappend figures [format "row_end_ps = %.6g" \
                                 [expr {1e12 * [tcl::mathfunc::max {*}$ends]}]]
        }
    }
    if {[llength $latches] > 0} {
        lappend figures [format "latch_min_pct = %.6g" \
                             [expr {100 * [tcl::mathfunc::min {*}$latches]}]]
    }
    lappend figures "reads_timed = $timedReads"
    return $figures
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc pattern::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh measure_pattern.tcl <vector file> <waveform file>"
    }
    lassign $arguments vectorPath wavePath
    set vectors [readVectors $vectorPath]
    readWaveform $wavePath
    puts [join [measure $vectors] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pattern::main $argv} message]} {
        puts stderr "measure_pattern: $message"
        exit 1
    }
}
