#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# gen_pattern.tcl  vectors and stimulus of the pattern benches
# ----------------------------------------------------------------------
# Writes pattern_<mode>.vec, read by measure_pattern.tcl, pattern_<mode>.stim,
# the input sources, pattern_<mode>.ic, the initial cell states, and
# pattern_<mode>.win, the transient run with its tolerance windows.
#
#   tclsh benches/gen_pattern.tcl fast|lv|reset
#   tclsh benches/gen_pattern.tcl fast|lv -short ?-maxstep TIME? ?-dir DIR? ?-reference?
#
# -short writes an 11-cycle cut of the pattern for cost and step checks
# into DIR (default build/short; a relative DIR lies under build/, and an
# absolute one anywhere, as the model bench's run folder does): its
# .vec, .stim, .ic and .win files, a deck pattern_<mode>.sp made from the
# bench with those includes, the shorter stop time and the maximum step
# given (default the bench's own), and a configuration NAME.toml, NAME
# being the folder's name, that is signoff/vasram.toml with the two
# pattern benches pointed at these decks. -reference runs the cut at the
# tight tolerances throughout, with no windows and with bypass off, as the
# step check's reference.
# Run it with
#   signoff sim build/short/short.toml pattern_fast --corner tt
# Each folder has its own configuration name and so its own run folder
# under build/signoff/. Nothing under build/ is committed.

namespace eval gen {
    variable benches [file dirname [file normalize [info script]]]
    variable edge   100e-12
    variable drive  100
    variable extra  {5 0F 22 33 12 55}
    variable resetWords {0 FF 13 5A 22 A5}

    # Tolerance windows in ns around the strobe of each timed read (its
    # rising clock edge plus strobe_ns): opening before it, closing after
    # it. The fast window closes 0.7 ns past the slowest access (ss,
    # -40 C). The low-voltage one runs on through the precharge that ends
    # the read half a period after the strobe: closed at 6 ns, it left the
    # split of the next read 0.4% higher on the 11-cycle cut at tt.
    variable windows {
        fast {0.7 3.4}
        lv   {0.7 22.5}
    }

    # The tight values are those of [spice] in signoff/vasram.toml.
    variable tight   {chgtol=3e-15 reltol=1e-3}
    variable relaxed {chgtol=1e-14 reltol=2e-3}

    # Bypass is off in the reference: with it and a 10 ps step, the
    # floating bitlines of the low-voltage cut at tt drifted 22 mV lower
    # than at any other setting, bypass off at 10 ps included.
    variable reference {chgtol=3e-15 reltol=1e-3 bypass=0}
}

# Checkerboard word, cell (r, c) holding (r + c) mod 2 in fast mode and
# its inverse in the low-voltage mode. Bit b sits in column 2b + A[0]. The
# reset bench has its own words, and 00 where it writes none.
proc gen::word {mode address} {
    variable resetWords
    if {$mode eq "reset"} {
        if {[dict exists $resetWords $address]} {
            return [scan [dict get $resetWords $address] %x]
        }
        return 0
    }
    set odd [expr {(($address >> 1) + ($address & 1)) & 1}]
    if {$mode eq "lv"} {
        set odd [expr {!$odd}]
    }
    return [expr {$odd ? 0xFF : 0x00}]
}

# Each word is the complement of the one before and of the reset value.
proc gen::readOrder {mode} {
    set order {}
    for {set pair 0} {$pair < 16} {incr pair} {
        set even [expr {2 * $pair}]
        set odd  [expr {2 * $pair + 1}]
        if {($pair % 2 == 0) == ($mode eq "fast")} {
            lappend order $odd $even
        } else {
            lappend order $even $odd
        }
    }
    return $order
}

# The short cut: reset, five writes and five timed reads of the words
# that the full pattern reads first, in its order, so that each word read
# is again the complement of the one before (and the first that of the
# reset output). They cover both words, both A[0] legs and three rows.
proc gen::shortCycles {mode} {
    set addresses [lrange [readOrder $mode] 0 4]
    set cycles [list [list N 0 0 reset]]
    foreach address [lsort -integer $addresses] {
        lappend cycles [list W $address [word $mode $address] -]
    }
    foreach address $addresses {
        lappend cycles [list R $address [word $mode $address] timed]
    }
    return $cycles
}

# Reset between accesses: three writes, then a reset, then the three reads.
# After an odd number of writes both flops of the write pair and of the
# access pair stand at 1, so a reset clears each pair apart when the
# falling-edge flops clear late. Word 0, which the cleared A_Q selects,
# holds FF, so a write of the cleared D_Q into it upsets every bit.
proc gen::resetCycles {} {
    variable resetWords

    set cycles [list [list N 0 0 reset]]
    foreach {address data} $resetWords {
        lappend cycles [list W $address [scan $data %x] -]
    }
    lappend cycles [list N 0 0 reset]
    foreach {address data} $resetWords {
        lappend cycles [list R $address [scan $data %x] -]
    }
    return $cycles
}

proc gen::cycles {mode} {
    variable extra

    set cycles [list [list N 0 0 reset]]
    for {set address 0} {$address < 32} {incr address} {
        lappend cycles [list W $address [word $mode $address] -]
    }
    foreach address [readOrder $mode] {
        lappend cycles [list R $address [word $mode $address] timed]
    }

    # words that tell every row and data bit apart
    foreach {address data} $extra {
        lappend cycles [list W $address [scan $data %x] -]
    }
    foreach {address data} $extra {
        lappend cycles [list R $address [scan $data %x] -]
    }

    # DOUT must hold through a write of its complement
    lassign [lindex $cycles end] op address data
    set complement [expr {$data ^ 0xFF}]
    lappend cycles [list W $address $complement -]
    lappend cycles [list R $address $complement -]
    return $cycles
}

# ----------------------------------------------------------------------
# Vector file
# ----------------------------------------------------------------------

proc gen::writeVectors {path period strobe cycles} {
    set channel [open $path w]
    puts $channel "# generated by benches/gen_pattern.tcl"
    puts $channel "period_ns [expr {$period * 1e9}]"
    puts $channel "strobe_ns $strobe"
    foreach cycle $cycles {
        lassign $cycle op address data flags
        if {$op eq "N"} {
            set text --
        } else {
            set text [format %02X $data]
        }
        puts $channel [format "%s %2d %s %s" $op $address $text $flags]
    }
    close $channel
}

# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

# PWL points in ns, levels 0 and 1 written as 0 and the supply. Six
# digits keep the 100 ps edge past 1 us.
proc gen::pwl {points} {
    set text {}
    foreach {t level} $points {
        append text [format " %.6gn %s" [expr {$t * 1e9}] \
                         [expr {$level ? "{supply}" : "0"}]]
    }
    return $text
}

# Piecewise-linear levels of one input, as 0 or 1 a cycle, switched at the
# start of each cycle, or offset seconds later, with 100 ps edges.
proc gen::source {channel name levels period {offset 0}} {
    variable edge
    variable drive

    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    set index 0
    foreach level $levels {
        if {$level != $previous} {
            set t [expr {$index * $period + $offset}]
            lappend points $t $previous [expr {$t + $edge}] $level
            set previous $level
        }
        incr index
    }
    puts $channel "v[string tolower $name] [string tolower $name]_src 0 pwl([pwl $points] )"
    puts $channel "r[string tolower $name] [string tolower $name]_src [string tolower $name] $drive"
}

proc gen::writeStimulus {path mode period cycles} {
    variable edge

    set channel [open $path w]
    puts $channel "* generated by benches/gen_pattern.tcl"
    puts $channel "* [llength $cycles] cycles of [expr {$period * 1e9}] ns, $mode mode"
    puts $channel ""

    # clock, first rising edge half a period in
    set points [list 0 0]
    for {set index 0} {$index <= [llength $cycles]} {incr index} {
        set rise [expr {($index + 0.5) * $period}]
        set fall [expr {($index + 1.0) * $period}]
        if {$index < [llength $cycles]} {
            lappend points $rise 0 [expr {$rise + $edge}] 1
            lappend points $fall 1 [expr {$fall + $edge}] 0
        }
    }
    puts $channel "vclk clk_src 0 pwl([pwl $points] )"
    puts $channel "rclk clk_src clk 100"

    # control, address and data
    set rstn {}; set ce {}; set we {}
    set address {}; set data {}
    foreach cycle $cycles {
        lassign $cycle op addr word flags
        lappend rstn [expr {$flags eq "reset" ? 0 : 1}]
        lappend ce   [expr {$op ne "N"}]
        lappend we   [expr {$op eq "W"}]
        lappend address $addr
        lappend data $word
    }
    # Reset releases in the low phase before the first access. The reset
    # bench asserts it a quarter period after the falling edge, once that
    # edge has ended the access and the toggle pairs stand equal.
    set resetOffset [expr {$mode eq "reset" ? $period / 4 : 0}]
    source $channel RST_N $rstn $period $resetOffset
    source $channel CE $ce $period
    source $channel WE $we $period
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        source $channel A$bit [lmap a $address {expr {($a >> $bit) & 1}}] $period
    }
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        source $channel D$bit [lmap d $data {expr {($d >> $bit) & 1}}] $period
    }

    close $channel
}

# Every cell starts at the complement of what the pattern writes.
proc gen::writeStates {path mode} {
    set channel [open $path w]
    puts $channel "* generated by benches/gen_pattern.tcl"
    puts $channel "* cells at the complement of the $mode pattern"
    puts $channel ""
    for {set row 0} {$row < 16} {incr row} {
        for {set bit 0} {$bit < 8} {incr bit} {
            # the drawn column is simulated from its flat extraction
            foreach leg {0 1} cell [list xslice.xcol_xc${row}_ xnext.xc$row.] {
                set written [expr {([word $mode [expr {2 * $row + $leg}]] >> $bit) & 1}]
                set start [expr {$written ? "0" : "{supply}"}]
                set other [expr {$written ? "{supply}" : "0"}]
                set cell "xmacro.xarr.xbit$bit.$cell"
                puts $channel ".ic v(${cell}q)=$start v(${cell}qb)=$other"
            }
        }
    }
    close $channel
}

# ----------------------------------------------------------------------
# Tolerance windows
# ----------------------------------------------------------------------

# Tight spans in s, merged where they meet. The stimulus puts the rising
# clock edge of cycle i at (i + 0.5) periods.
proc gen::tightSpans {mode period strobe cycles} {
    variable windows

    lassign [dict get $windows $mode] before after
    set spans {}
    set index -1
    foreach cycle $cycles {
        incr index
        if {"timed" ni [split [lindex $cycle 3] ,]} {
            continue
        }
        set strobeAt [expr {($index + 0.5) * $period + $strobe * 1e-9}]
        set open  [expr {max(0.0, $strobeAt - $before * 1e-9)}]
        set close [expr {$strobeAt + $after * 1e-9}]
        if {[llength $spans] > 0 && $open <= [lindex $spans end]} {
            lset spans end [expr {max($close, [lindex $spans end])}]
        } else {
            lappend spans $open $close
        }
    }
    return $spans
}

# Control block that runs the transient: relaxed tolerances, tight ones
# inside each span. A stop stays armed once met, so each is deleted before
# the next is set.
proc gen::writeWindows {path mode period strobe cycles referenceRun} {
    variable windows
    variable tight
    variable relaxed
    variable reference

    set channel [open $path w]
    puts $channel "* generated by benches/gen_pattern.tcl"

    # the step check's reference, and the reset bench, which is short,
    # keep one setting throughout
    set single ""
    if {$referenceRun} {
        set single [list "tight tolerances throughout, bypass off" $reference]
    } elseif {![dict exists $windows $mode]} {
        set single [list "tight tolerances throughout" $tight]
    }
    if {$single ne ""} {
        lassign $single title options
        puts $channel "* $mode pattern at the $title"
        puts $channel ""
        puts $channel ".control"
        puts $channel "option $options"
        puts $channel "run"
        puts $channel ".endc"
        close $channel
        return
    }

    set spans [tightSpans $mode $period $strobe $cycles]
    lassign [dict get $windows $mode] before after
    puts $channel "* $mode pattern: $tight from $before ns before to $after ns after"
    puts $channel "* the strobe of each timed read, $relaxed elsewhere"
    puts $channel ""
    puts $channel ".control"
    set command run
    set state relaxed
    if {[llength $spans] > 0 && [lindex $spans 0] == 0} {
        set state tight
        set spans [lrange $spans 1 end]
    }
    puts $channel "option [set $state]"
    foreach switch $spans {
        puts $channel [format "stop when time > %.9g" $switch]
        puts $channel $command
        puts $channel "delete all"
        set state [expr {$state eq "tight" ? "relaxed" : "tight"}]
        puts $channel "option [set $state]"
        set command resume
    }
    puts $channel $command
    puts $channel ".endc"
    close $channel
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

# The co-simulated sequencer's model line of a pattern bench.
proc gen::sequencerModel {mode} {
    variable benches
    set found [regexp -all -line -inline {^\.model\s+sequencer_model\s+d_cosim\s.*$} \
                   [readText [file join $benches pattern_$mode.sp]]]
    if {[llength $found] != 1} {
        error "pattern_$mode.sp: [llength $found] sequencer_model lines, not one"
    }
    return [lindex $found 0]
}

# Output delay in ns of that sequencer: the strobes follow each clock edge
# by it.
proc gen::strobeDelay {mode} {
    if {![regexp {\sdelay=([0-9.]+)n\s*$} [sequencerModel $mode] -> delay]} {
        error "pattern_$mode.sp: the sequencer_model line has no delay in ns"
    }
    return $delay
}

# The settings that signoff gives a command bench, each of names set and
# not empty, with the header and netlist files present.
proc gen::signoffSettings {names} {
    set settings {}
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        dict set settings $name $::env($name)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile [dict get $settings $name]]} {
            error "$name: no file [dict get $settings $name]"
        }
    }
    return $settings
}

proc gen::readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc gen::writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Deck of the short cut: the bench with the build/short includes, the
# stop time of the short pattern plus half a period, and the maximum step.
proc gen::writeShortDeck {path dir mode period count maxstep} {
    set benches [file dirname [file normalize [info script]]]
    set text [readText [file join $benches pattern_$mode.sp]]
    foreach kind {stim ic win} {
        set from "\$ROOT/benches/pattern_$mode.$kind"
        set to   [file join [expr {[file pathtype $dir] eq "absolute" ? "" : "\$ROOT"}] \
                      $dir pattern_$mode.$kind]
        if {[llength [regexp -all -inline -indices ***=$from $text]] != 1} {
            error "pattern_$mode.sp: no single include of pattern_$mode.$kind"
        }
        set text [string map [list $from $to] $text]
    }
    set stop [format %.6gn [expr {($count + 0.5) * $period * 1e9}]]
    if {![regexp -line {^\.tran\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)(.*)$} $text \
              line step start bound rest]} {
        error "pattern_$mode.sp: no .tran line"
    }
    if {$maxstep ne ""} {
        set bound $maxstep
    }
    set text [string map [list $line ".tran $step $stop $start $bound$rest"] $text]
    # the title line must stay first: the banner goes after it
    set lines [split $text \n]
    set lines [linsert $lines 1 "* generated by benches/gen_pattern.tcl -short"]
    writeText $path [join $lines \n]
}

# Configuration of the short cut: signoff/vasram.toml with the pattern
# benches on the short decks and vectors.
proc gen::writeShortConfig {path dir} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set text [readText [file join $root signoff vasram.toml]]
    foreach mode {fast lv} {
        foreach kind {sp vec} {
            set from "benches/pattern_$mode.$kind"
            set to   "$dir/pattern_$mode.$kind"
            set text [string map [list $from $to] $text]
        }
    }
    writeText $path "# generated by benches/gen_pattern.tcl -short\n$text"
}

proc gen::main {arguments} {
    set mode [lindex $arguments 0]
    switch -- $mode {
        fast    {set period 10e-9}
        lv      {set period 40e-9}
        reset   {set period 10e-9}
        default {error "usage: tclsh gen_pattern.tcl fast|lv|reset ?-short? ?-maxstep SECONDS? ?-dir DIR? ?-reference?"}
    }
    set short 0
    set reference 0
    set maxstep ""
    set dir build/short
    set rest [lrange $arguments 1 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest option]
        switch -- $option {
            -short   {set short 1}
            -reference {set reference 1}
            -maxstep - -dir {
                if {[llength $rest] == 0} {
                    error "$option needs a value"
                }
                set rest [lassign $rest [string range $option 1 end]]
            }
            default  {error "unknown option '$option'"}
        }
    }
    set directory [file dirname [info script]]
    if {$short && $mode eq "reset"} {
        error "-short goes with fast and lv only"
    }
    if {$short} {
        set root [file dirname [file dirname [file normalize [info script]]]]
        if {[file pathtype $dir] ne "absolute"
                && ([file pathtype $dir] ne "relative" || [lindex [file split $dir] 0] ne "build")} {
            error "-dir must be a folder under build/, relative to the root, or an absolute path"
        }
        set directory [file join $root $dir]
        file mkdir $directory
        set cycles [shortCycles $mode]
    } else {
        if {$maxstep ne "" || $dir ne "build/short" || $reference} {
            error "-maxstep, -dir and -reference go with -short only"
        }
        if {$mode eq "reset"} {
            set cycles [resetCycles]
        } else {
            set cycles [cycles $mode]
        }
    }
    writeVectors [file join $directory pattern_$mode.vec] $period [strobeDelay $mode] $cycles
    writeStimulus [file join $directory pattern_$mode.stim] $mode $period $cycles
    writeStates [file join $directory pattern_$mode.ic] $mode
    writeWindows [file join $directory pattern_$mode.win] $mode $period \
        [strobeDelay $mode] $cycles $reference
    if {$short} {
        writeShortDeck [file join $directory pattern_$mode.sp] $dir $mode $period \
            [llength $cycles] $maxstep
        writeShortConfig [file join $directory [file tail $dir].toml] $dir
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gen::main $argv
}
