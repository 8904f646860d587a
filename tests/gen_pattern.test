# ----------------------------------------------------------------------
# gen_pattern.test  reset bench's vectors, stimulus and cell states
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests gen_pattern]
source [file join $root benches gen_pattern.tcl]
file mkdir $scratch

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Times in ns at which one source of a stimulus file starts each edge.
proc edges {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^v$name ${name}_src 0 pwl\\((.*)\\)\$" $text -> points]} {
        error "no source $name in $path"
    }
    set times {}
    set previous ""
    foreach {time level} $points {
        if {$previous ne "" && $level ne $previous} {
            lappend times [expr {[string trimright $lastTime n] + 0}]
        }
        set previous $level
        set lastTime $time
    }
    return $times
}

# Initial level of a cell's q node in a states file, 0 or 1.
proc cellState {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern "v\\([string map {. \\.} $cell]q\\)=(\\S+)"
    if {![regexp $pattern $text -> level]} {
        error "no cell $cell in $path"
    }
    return [expr {$level eq "0" ? 0 : 1}]
}

# ----------------------------------------------------------------------
# Reset cycles
# ----------------------------------------------------------------------

test cycles-order {writes, the reset, then the same words read} -body {
    lmap cycle [gen::resetCycles] {lrange $cycle 0 1}
} -result {{N 0} {W 0} {W 13} {W 22} {N 0} {R 0} {R 13} {R 22}}

test cycles-odd {an odd number of accesses before the reset} -body {
    set cycles [gen::resetCycles]
    set reset [lsearch -start 1 -index 3 $cycles reset]
    expr {[llength [lsearch -all -index 0 [lrange $cycles 1 $reset-1] W]] % 2}
} -result 1

test cycles-word-zero {word 0 holds FF, which a cleared D_Q upsets in every bit} -body {
    list [gen::word reset 0] [gen::word reset 13] [gen::word reset 22] [gen::word reset 5]
} -result {255 90 165 0}

# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

test stimulus-reset-late {RST_N moves a quarter period into the cycle} -body {
    set path [file join $scratch reset.stim]
    gen::writeStimulus $path reset 10e-9 [gen::resetCycles]
    edges $path rst_n
} -result {12.5 42.5 52.5}

test stimulus-fast-start {the pattern benches move RST_N at the cycle start} -body {
    set path [file join $scratch fast.stim]
    gen::writeStimulus $path fast 10e-9 [gen::resetCycles]
    edges $path rst_n
} -result {10 40 50}

test stimulus-others-start {CE moves at the cycle start in the reset bench} -body {
    set path [file join $scratch reset.stim]
    gen::writeStimulus $path reset 10e-9 [gen::resetCycles]
    edges $path ce
} -result {10 40 50}

# ----------------------------------------------------------------------
# Cell states
# ----------------------------------------------------------------------

# Word 13 is 5A: bit 3 holds 1 and bit 0 holds 0, so their cells in row 6,
# column 1 of the pair start at 0 and 1.
test states-bits {each bit starts at the complement of its own written bit} -body {
    set path [file join $scratch reset.ic]
    gen::writeStates $path reset
    list [cellState $path xmacro.xarr.xbit3.xnext.xc6.] \
         [cellState $path xmacro.xarr.xbit0.xnext.xc6.] \
         [cellState $path xmacro.xarr.xbit7.xslice.xcol_xc0_]
} -result {0 1 0}

test states-checkerboard {the checkerboard states stay those of bit 0} -body {
    set path [file join $scratch fast.ic]
    gen::writeStates $path fast
    list [cellState $path xmacro.xarr.xbit0.xslice.xcol_xc0_] \
         [cellState $path xmacro.xarr.xbit7.xslice.xcol_xc0_] \
         [cellState $path xmacro.xarr.xbit7.xnext.xc0.]
} -result {1 1 0}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

test short-reset {the reset bench has no short cut} -body {
    gen::main {reset -short}
} -returnCodes error -result {-short goes with fast and lv only}

test mode-unknown {an unknown mode fails} -body {
    gen::main {slow}
} -returnCodes error -match glob -result {usage: *}

cleanupTests
