#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# energy.tcl  read energy of each block group
# ----------------------------------------------------------------------

namespace eval energy {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable folder build/energy

    # group, supply source, label
    variable groups {
        timing             v_timing    "timing (rest of XTIM)"
        iso                v_iso       "ISO driver (XTIM: XI1, XH1)"
        sense_enable       v_sense     "sense enable chain (rest of XSAE)"
        fire_sae           v_fire_sae  "FIRE_N merge and SAE driver (XSAE)"
        replica_wl         v_replica   "replica wordline (XRWL)"
        predecoders        v_predecode "predecoders (XPDA, XPDB)"
        wl_drivers         v_wordline  "wordline drivers (XWL0 to XWL15)"
        column_select      v_colsel    "column select (XCOL)"
        seq_io             vseqio      "seq_io (XIO, on VDDS)"
        output_latches     v_dout      "output latches (XOUT)"
        column_precharge   v_blpre     "column precharge, slice and neighbour"
        dataline_precharge v_dlpre     "data-line precharge"
        sense_amp          v_sense_amp "sense amplifier and latch-node precharge"
        write_driver       v_write     "write driver"
        array              v_array     "bitcells and mux legs"
    }

    # Instances of each level of the hierarchy, by name. An instance that
    # no pattern matches, or two do, stops the rewrite.
    variable instances {
        vasram {
            {^XTIM}        {group timing}
            {^XSAE}        {group sense_enable}
            {^XRWL}        {group replica_wl}
            {^XPD[AB]$}    {group predecoders}
            {^XWL[0-9]+$}  {group wl_drivers}
            {^XCOL}        {group column_select}
            {^XIO$}        {vdds seq_io}
            {^XSEQ$}       {none}
            {^XARR$}       {inside array}
        }
        array {
            {^XBIT[0-9]+$} {inside bit}
        }
        bit {
            {^XSLICE$}     {inside slice}
            {^XNEXT$}      {inside neighbour_column}
            {^XOUT$}       {group output_latches}
        }
        neighbour_column {
            {^XC[0-9]+$}   {group array}
            {^XPRE$}       {group column_precharge}
        }
    }

    # Extracted slice devices on VDD, by gate net and by the channel nets
    # other than VDD. Every such device must match rules of exactly one
    # group.
    variable sliceRules {
        {^PRE_N$}     {^(BL|BLB)$}   column_precharge
        {^PRE_N$}     {^(DL|DLB)$}   dataline_precharge
        {^PRE_N$}     {^(Q|Q_N)$}    sense_amp
        {^(Q|Q_N)$}   {^(Q|Q_N)$}    sense_amp
        {.}           {^xsa_}        sense_amp
        {^(DL|DLB)$}  {^(DL|DLB)$}   write_driver
        {.}           {^xwd_}        write_driver
        {^xcol_}      {^xcol_}       array
    }

    # Devices of leaf cells on a group of their own, by name; the rest of
    # each cell stays with its instance's group. A cell that is missing, a
    # pattern that matches no device, or a device that two match stops
    # the rewrite.
    variable cellDevices {
        timing {
            {^XI1[A-F]$}          iso
            {^XH1[A-D]$}          iso
        }
        sae_delay {
            {^X(PRE|KEEP|FOOT)$}  fire_sae
            {^XL[0-7][ST]$}       fire_sae
            {^XD[NP]$}            fire_sae
            {^XF[NP]$}            fire_sae
        }
    }

    # hierarchy files that the generated copy replaces
    variable hierarchy {vasram.sp array.sp bit.sp neighbour_column.sp}
}

source [file join $energy::here gen_pattern.tcl]
source [file join $energy::here measure_pattern.tcl]

interp alias {} energy::readText  {} gen::readText
interp alias {} energy::writeText {} gen::writeText

proc energy::net {group} {
    return vdd_$group
}

# ----------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------

# Lines with their continuations joined; comments and blank lines kept.
proc energy::logicalLines {text} {
    set lines {}
    set last -1
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {$last < 0} {
                error "continuation line '$line' with nothing to continue"
            }
            lset lines $last "[lindex $lines $last] [string trim $rest]"
            continue
        }
        lappend lines $line
        if {![regexp {^\s*(\*|$)} $line]} {
            set last [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

# Indices of the node tokens of an element line: for an instance, every
# token between its name and its cell; otherwise every token after the
# name, so that a device's value or model never hides a VDD node.
proc energy::nodeIndices {tokens} {
    set kind [string tolower [string index [lindex $tokens 0] 0]]
    if {$kind eq "x"} {
        set last 0
        for {set index 1} {$index < [llength $tokens]} {incr index} {
            if {[string first = [lindex $tokens $index]] < 0} {
                set last $index
            }
        }
        if {$last < 2} {
            error "instance '[join $tokens]' has no nodes"
        }
        set indices {}
        for {set index 1} {$index < $last} {incr index} {
            lappend indices $index
        }
        return $indices
    }
    set indices {}
    for {set index 1} {$index < [llength $tokens]} {incr index} {
        lappend indices $index
    }
    return $indices
}

proc energy::cellOf {tokens} {
    set cell ""
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] < 0} {
            set cell $token
        }
    }
    return $cell
}

# Tokens at the given indices that name a net.
proc energy::countNet {tokens indices name} {
    set count 0
    foreach index $indices {
        if {[string equal -nocase [lindex $tokens $index] $name]} {
            incr count
        }
    }
    return $count
}

proc energy::replaceNet {tokens indices from to} {
    foreach index $indices {
        if {[string equal -nocase [lindex $tokens $index] $from]} {
            lset tokens $index $to
        }
    }
    return $tokens
}

# ----------------------------------------------------------------------
# Hierarchy rewrite
# ----------------------------------------------------------------------

proc energy::instanceAction {cell name} {
    variable instances
    set found {}
    foreach {pattern action} [dict get $instances $cell] {
        if {[regexp -nocase $pattern $name]} {
            lappend found $action
        }
    }
    if {[llength $found] == 0} {
        error "$cell: instance $name fits no group"
    }
    if {[llength $found] > 1} {
        error "$cell: instance $name fits more than one group ([join $found {, }])"
    }
    return [lindex $found 0]
}

# One element line inside a cell of the hierarchy. Returns the line to
# write; the state dict collects what is placed and what stays on VDD.
proc energy::rewriteElement {cell line stateName} {
    upvar 1 $stateName state

    set tokens [regexp -all -inline {\S+} $line]
    set name [lindex $tokens 0]
    set kind [string tolower [string index $name 0]]
    set nodes [nodeIndices $tokens]
    set onVdd [countNet $tokens $nodes VDD]

    if {$kind ne "x"} {
        if {$onVdd == 0} {
            return $line
        }
        if {$kind eq "c"} {
            dict lappend state kept "$cell.$name"
            return $line
        }
        error "$cell: element $name is on VDD and fits no group"
    }

    lassign [instanceAction $cell $name] action argument
    if {$action in {group inside} && [countNet $tokens $nodes VDDS] > 0} {
        error "$cell: instance $name is on VDDS, which seq_io alone may use"
    }
    switch -- $action {
        group {
            if {$onVdd == 0} {
                error "$cell: instance $name of group $argument has no VDD node"
            }
            dict lappend state placed "$cell.$name $argument"
            return [join [replaceNet $tokens $nodes VDD [net $argument]]]
        }
        vdds {
            if {$onVdd != 0 || [countNet $tokens $nodes VDDS] == 0} {
                error "$cell: instance $name of group $argument must be on VDDS alone"
            }
            dict lappend state placed "$cell.$name $argument"
            return $line
        }
        none {
            if {$onVdd != 0 || [countNet $tokens $nodes VDDS] != 0} {
                error "$cell: instance $name is on a supply but has no group"
            }
            return $line
        }
        inside {
            if {![string equal -nocase [cellOf $tokens] $argument]} {
                error "$cell: instance $name is a [cellOf $tokens], not a $argument"
            }
            return $line
        }
    }
    error "$cell: unknown action '$action'"
}

# A hierarchy file with every group's instances on its own supply net.
# Includes of other hierarchy files point at their generated copies in
# target; any other include stops the rewrite.
proc energy::rewriteHierarchy {text target stateName} {
    variable instances
    variable hierarchy
    upvar 1 $stateName state

    set out {}
    set cell ""
    foreach line [logicalLines $text] {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            lappend out $line
            continue
        }
        if {$first eq ".subckt"} {
            set cell [string tolower [lindex $tokens 1]]
            if {![dict exists $instances $cell]} {
                error "cell $cell is not one the rewrite knows"
            }
            if {[lsearch -exact -nocase [lrange $tokens 2 end] VDD] < 0} {
                error "cell $cell has no VDD port"
            }
            lappend out $line
            continue
        }
        if {$first eq ".ends"} {
            set cell ""
            lappend out $line
            continue
        }
        if {$first eq ".include"} {
            set file [file tail [string trim [lindex $tokens 1] {"'}]]
            if {$file ni $hierarchy || $cell ne ""} {
                error "include of $file is not one the rewrite knows"
            }
            lappend out ".include \"[file join $target energy_$file]\""
            continue
        }
        if {[string index $first 0] eq "."} {
            lappend out $line
            continue
        }
        if {$cell eq ""} {
            error "element outside a cell: '$line'"
        }
        lappend out [rewriteElement $cell $line state]
    }
    return [join $out \n]
}

# ----------------------------------------------------------------------
# Slice rewrite
# ----------------------------------------------------------------------

# Group of one extracted device on VDD, from its gate and channel nets.
proc energy::sliceGroup {drain gate source} {
    variable sliceRules
    set channel {}
    foreach terminal [list $drain $source] {
        if {![string equal -nocase $terminal VDD]} {
            lappend channel $terminal
        }
    }
    if {[llength $channel] == 0} {
        set channel VDD
    }
    set found {}
    foreach {gatePattern channelPattern group} $sliceRules {
        if {![regexp -nocase $gatePattern $gate]} {
            continue
        }
        set all 1
        foreach terminal $channel {
            if {![regexp -nocase $channelPattern $terminal]} {
                set all 0
            }
        }
        if {$all && $group ni $found} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        set what [expr {[llength $found] == 0 ? "no group" : "groups [join $found {, }]"}]
        error "slice: device with drain $drain, gate $gate, source $source fits $what"
    }
    return [lindex $found 0]
}

# Group of a device of a cell with listed devices, or "" when no
# pattern names it; counts holds the devices that each pattern matched.
proc energy::deviceGroup {cell name countsName} {
    variable cellDevices
    upvar 1 $countsName counts

    set found {}
    set patterns {}
    foreach {pattern group} [dict get $cellDevices $cell] {
        if {[regexp -nocase $pattern $name]} {
            lappend found $group
            lappend patterns $pattern
            dict set counts $cell $pattern [expr {[dict get $counts $cell $pattern] + 1}]
        }
    }
    if {[llength $found] > 1} {
        error "$cell: device $name fits more than one pattern ([join $patterns {, }])"
    }
    return [lindex $found 0]
}

# One element line of a cell with listed devices. A listed device moves
# to its group's net with all its VDD terminals, body included.
proc energy::rewriteListed {cell line countsName stateName} {
    upvar 1 $countsName counts $stateName state

    set tokens [regexp -all -inline {\S+} $line]
    set name [lindex $tokens 0]
    set group [deviceGroup $cell $name counts]
    if {$group eq ""} {
        return $line
    }
    if {[string tolower [string index $name 0]] ne "x"
            || ![regexp {^sky130_fd_pr__[np]fet_01v8$} [lindex $tokens 5]]} {
        error "$cell: $name of group $group is not a MOSFET"
    }
    dict lappend state placed "$cell.$name $group"
    return [join [replaceNet $tokens {1 2 3 4} VDD [net $group]]]
}

# The cells netlist with the slice's devices and the listed devices of
# other leaf cells on their groups' nets. A slice device goes with all
# its VDD terminals, body included; one with VDD on its body alone, and
# every capacitor to VDD, stays on VDD.
proc energy::rewriteCells {text stateName} {
    variable groups
    variable sliceRules
    variable cellDevices
    upvar 1 $stateName state

    set known {}
    foreach {group source label} $groups {
        lappend known $group
    }
    set named {}
    foreach {gatePattern channelPattern group} $sliceRules {
        lappend named $group
    }
    set counts {}
    set seen {slice 0}
    dict for {cell rules} $cellDevices {
        dict set seen $cell 0
        foreach {pattern group} $rules {
            dict set counts $cell $pattern 0
            lappend named $group
        }
    }
    foreach group $named {
        if {$group ni $known} {
            error "group $group of the rewrite has no supply source"
        }
    }

    set out {}
    set cell ""
    foreach line [logicalLines $text] {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt"} {
            set cell [string tolower [lindex $tokens 1]]
            if {[dict exists $seen $cell]} {
                dict incr seen $cell
            }
        } elseif {$first eq ".ends"} {
            set cell ""
        }
        if {$first eq "" || [string index $first 0] in {* .}} {
            lappend out $line
            continue
        }
        if {[dict exists $cellDevices $cell]} {
            lappend out [rewriteListed $cell $line counts state]
            continue
        }
        if {$cell ne "slice"} {
            lappend out $line
            continue
        }

        set name [lindex $tokens 0]
        set kind [string tolower [string index $name 0]]
        if {$kind eq "x" && [regexp {^sky130_fd_pr__[np]fet_01v8$} [lindex $tokens 5]]} {
            lassign [lrange $tokens 1 4] drain gate source body
            if {[countNet $tokens {1 2 3} VDD] == 0} {
                if {[string equal -nocase $body VDD]} {
                    dict lappend state bodies "slice.$name"
                }
                lappend out $line
                continue
            }
            set group [sliceGroup $drain $gate $source]
            dict lappend state placed "slice.$name $group"
            lappend out [join [replaceNet $tokens {1 2 3 4} VDD [net $group]]]
            continue
        }
        if {$kind eq "c" && [llength $tokens] >= 4} {
            if {[countNet $tokens {1 2} VDD] > 0} {
                dict lappend state kept "slice.$name"
            }
            lappend out $line
            continue
        }
        if {[lsearch -exact -nocase [lrange $tokens 1 end] VDD] >= 0} {
            error "slice: element $name is on VDD and fits no group"
        }
        lappend out $line
    }

    dict for {cell count} $seen {
        if {$count != 1} {
            error "cells netlist: $count $cell cells, not one"
        }
    }
    dict for {cell patterns} $counts {
        foreach {pattern count} $patterns {
            if {$count == 0} {
                error "$cell: pattern $pattern matches no device"
            }
        }
    }
    return [join $out \n]
}

# ----------------------------------------------------------------------
# Deck and probe rewrite
# ----------------------------------------------------------------------

proc energy::replaceOne {text pattern replacement what} {
    set count [regexp -all -line -- $pattern $text]
    if {$count != 1} {
        error "$what: $count lines match '$pattern', not one"
    }
    regsub -line -- $pattern $text $replacement text
    return $text
}

# Column name of each group in the waveform, and of what stays on VDD.
proc energy::columns {} {
    variable groups
    set names {}
    foreach {group source label} $groups {
        lappend names i_$group
    }
    lappend names i_main
    return $names
}

# Saves of the group currents, after the probe's thread line.
proc energy::rewriteProbe {text} {
    variable groups

    set saves {}
    foreach {group source label} $groups {
        lappend saves "i($source)"
    }
    return [replaceOne $text {^(set num_threads=1)$} "\\1\nsave [join $saves]" \
                "probe, thread line"]
}

# idd keeps the sum of every supply, and each group's current is written
# beside the waveform's own columns.
proc energy::rewriteWave {text} {
    variable groups

    set lets {}
    set drawn {}
    foreach {group source label} $groups {
        lappend lets "let i_$group = -i($source)"
        if {$source ne "vseqio"} {
            append drawn " - i($source)"
        }
    }
    lappend lets "let i_main = -i(vsupply)"

    set text [replaceOne $text {^(let idd = .*-\s*i\(vsupply\).*-\s*i\(vseqio\).*)$} \
                  "\\1$drawn\n[join $lets \n]" "probe, idd"]
    set text [replaceOne $text {^(wrdata pattern\.wave .*)$} \
                  "\\1 [join [columns]]\nrusage all" "probe, wrdata"]
    return $text
}

proc energy::rewriteDeck {text target header} {
    variable hierarchy
    variable groups

    foreach file [list {*}$hierarchy pattern_probe.inc pattern_wave.inc] {
        # bit.sp includes the neighbour column, not the deck
        if {$file eq "neighbour_column.sp"} {
            continue
        }
        set text [replaceOne $text "^\\.include\\s+\"?\\S*/$file\"?\\s*\$" \
                      ".include \"[file join $target energy_$file]\"" "deck, $file"]
    }

    set sources {}
    set nets {}
    foreach {group source label} $groups {
        if {$source eq "vseqio"} {
            continue
        }
        lappend nets [net $group]
        lappend sources [format "%-12s %-24s 0 {supply}" $source [net $group]]
    }
    set text [replaceOne $text {^(vsupply\s+vdd\s+0\s.*)$} \
                  "\\1\n.global [join $nets]\n[join $sources \n]" "deck, vsupply"]
    set text [replaceOne $text {^vseqio\s+vdds\s+0\s.*$} \\0 "deck, vseqio"]

    set lines [split $text \n]
    set lines [linsert $lines 1 "* generated by benches/energy.tcl" \
                   ".include \"[dict get $header header]\"" \
                   ".include \"[dict get $header cells]\""]
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------

# Energy of each column in pJ a timed read, integrated as energy_pj is:
# measure_pattern.tcl's own windows and sum with the column in place of
# idd.
proc energy::groupEnergies {vectorPath wavePath names} {
    set vectors [pattern::readVectors $vectorPath]
    set saved $pattern::required
    lappend pattern::required {*}$names
    try {
        pattern::readWaveform $wavePath
    } finally {
        set pattern::required $saved
    }
    set figures [pattern::measure $vectors]

    set drawn $pattern::column(idd)
    set windows [pattern::cycleWindows [llength $vectors]]
    set result {}
    try {
        foreach name $names {
            set pattern::column(idd) $pattern::column($name)
            set sum 0.0
            set reads 0
            foreach vector $vectors cycle $windows {
                if {[dict get $vector reset] || ![dict get $vector timed]} {
                    continue
                }
                set sum [expr {$sum + [pattern::energy $cycle]}]
                incr reads
            }
            if {$reads == 0} {
                error "$vectorPath: no timed read"
            }
            dict set result $name [expr {1e12 * $sum / $reads}]
        }
    } finally {
        set pattern::column(idd) $drawn
    }

    foreach line $figures {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set result figure_$name $value
    }
    return $result
}

# ----------------------------------------------------------------------
# Bench: the run inside signoff
# ----------------------------------------------------------------------

proc energy::environment {} {
    set settings [gen::signoffSettings {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST
        SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP}]
    if {[dict get $settings SIGNOFF_CORNER] ne "tt"
            || abs([dict get $settings SIGNOFF_VDD] - 1.8) > 1e-9
            || abs([dict get $settings SIGNOFF_TEMP] - 27) > 1e-9} {
        error "the run must be at tt, 1.8 V, 27 C, not [dict get $settings SIGNOFF_CORNER],\
               [dict get $settings SIGNOFF_VDD] V, [dict get $settings SIGNOFF_TEMP] C"
    }
    return $settings
}

# Generated copies of the short deck and its netlists in the run folder.
proc energy::writeCopy {short folder settings} {
    variable root
    variable hierarchy

    set state {placed {} kept {} bodies {}}
    foreach file $hierarchy {
        set text [rewriteHierarchy [readText [file join $root spice $file]] $folder state]
        writeText [file join $folder energy_$file] \
            "* generated by benches/energy.tcl from spice/$file\n$text\n"
    }
    set cells [rewriteCells [readText [dict get $settings SIGNOFF_NETLIST]] state]
    writeText [file join $folder energy_cells.spice] \
        "* generated by benches/energy.tcl from the run's cells\n$cells\n"
    set probe [rewriteProbe [readText [file join $root benches pattern_probe.inc]]]
    writeText [file join $folder energy_pattern_probe.inc] \
        "* generated by benches/energy.tcl from benches/pattern_probe.inc\n$probe\n"
    set wave [rewriteWave [readText [file join $root benches pattern_wave.inc]]]
    writeText [file join $folder energy_pattern_wave.inc] \
        "* generated by benches/energy.tcl from benches/pattern_wave.inc\n$wave\n"

    set header [dict create header [dict get $settings SIGNOFF_HEADER] \
                    cells [file join $folder energy_cells.spice]]
    set deck [rewriteDeck [readText [file join $short pattern_fast.sp]] $folder $header]
    writeText [file join $folder energy_fast.sp] [string map [list {$ROOT} $root] $deck]
    return $state
}

proc energy::bench {short} {
    set settings [environment]
    set folder [file normalize [dict get $settings SIGNOFF_DIR]]
    set short [file normalize $short]
    set state [writeCopy $short $folder $settings]

    cd $folder
    if {[catch {exec /usr/bin/time -f "%U %S" -o cpu.time \
                    ngspice -b energy_fast.sp >& energy_fast.log} message]} {
        error "ngspice energy_fast.sp failed (see [file join $folder energy_fast.log]): $message"
    }
    set lineNumber 0
    foreach line [split [readText energy_fast.log] \n] {
        incr lineNumber
        if {[regexp {^\s*Error\y|failed!|checkvalid|^\s*FATAL\y} $line]} {
            error "energy_fast.log:$lineNumber: [string trim $line]"
        }
    }
    lassign [readText cpu.time] user system

    set result [groupEnergies [file join $short pattern_fast.vec] pattern.wave [columns]]
    if {[dict get $result figure_bit_errors] != 0} {
        error "the run has [dict get $result figure_bit_errors] bit errors"
    }
    dict set result cpu_s [expr {$user + $system}]
    foreach key {placed kept bodies} {
        dict set result count_$key [llength [dict get $state $key]]
    }
    writeText energy.result $result
    writeText energy.placed [join [dict get $state placed] \n]\n
    foreach {name value} $result {
        if {[string match i_* $name]} {
            puts [format "energy_%s_pj = %.6g" [string range $name 2 end] $value]
        }
    }
    puts "energy_pj = [dict get $result figure_energy_pj]"
    puts [format "cpu_s = %.1f" [dict get $result cpu_s]]
}

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

proc energy::table {result} {
    variable groups

    set rows {}
    set sum 0.0
    foreach {group source label} $groups {
        set value [dict get $result i_$group]
        set sum [expr {$sum + $value}]
        lappend rows [list $label $value]
    }
    set total [dict get $result figure_energy_pj]
    set main [dict get $result i_main]
    lappend rows [list "sum of the groups" $sum]
    lappend rows [list "left on VDD (bodies, capacitors, TRIM ties)" $main]
    lappend rows [list "energy_pj of the run (measure_pattern.tcl)" $total]
    lappend rows [list "energy_pj less the sum of the groups" [expr {$total - $sum}]]
    return $rows
}

proc energy::markdown {rows result command revision} {
    set lines {}
    lappend lines "# Read energy by block group" ""
    lappend lines "The 11-cycle cut of pattern_fast (five timed reads) ran at tt, 1.80 V,\
        27 C, on the extracted slice, with each block group on its own supply\
        source in a generated copy of the netlist. Each figure is the group's\
        supply energy over the timed reads' cycles, from one rising clock edge\
        to the next, divided by the number of timed reads, as energy_pj is\
        computed. The ISO driver (XI1, XH1) and the FIRE_N merge with the SAE\
        driver and the FIRE inverter are taken out of the timing and\
        sense-enable blocks by device name, and those blocks' rows hold the\
        rest of them."
    lappend lines "" "| Group | Energy (pJ a read) |" "|---|---|"
    foreach row $rows {
        lassign $row label value
        lappend lines [format "| %s | %.4f |" $label $value]
    }
    lappend lines ""
    lappend lines "Body terminals of slice devices whose drain, gate and source are off\
        VDD ([dict get $result count_bodies] devices: mux legs, isolation and\
        equalizers) and the slice's extracted capacitors to VDD\
        ([dict get $result count_kept]) stay on the macro's VDD, as do the bench's\
        TRIM ties; that remainder is the row left on VDD. The output latches\
        include the bench's 20 fF load on each DOUT. One ngspice run took\
        [format %.0f [dict get $result cpu_s]] s of CPU."
    lappend lines "" "Command: `$command`, at revision $revision." ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

# Writes the short cut and its configuration with this tool as a command
# bench, runs it at tt through signoff, and prints the table.
proc energy::main {} {
    variable root
    variable folder

    cd $root
    set short $folder/short
    file delete -force $folder
    exec [info nameofexecutable] [file join $root benches gen_pattern.tcl] \
        fast -short -dir $short >@ stdout 2>@ stderr

    set config "# generated by benches/energy.tcl\n[readText [file join $short short.toml]]"
    if {![regexp {\ncells\s*=\s*(\[[^\]]*\])} $config -> cells]} {
        error "$short/short.toml: no cells list"
    }
    append config "\n\[\[bench\]\]\nname    = \"energy\"\n"
    append config "command = \"tclsh benches/energy.tcl -bench $short\"\n"
    append config "cell    = $cells\nminutes = 30\n"
    writeText $folder/energy.toml $config

    set run $folder/signoff
    if {[catch {exec signoff sim $folder/energy.toml energy --corner tt --at temp=27 \
                    --out $run >@ stdout 2>@ stderr} message]} {
        error "signoff sim failed: $message"
    }
    set found [glob -nocomplain $run/spec/energy/*/energy.result]
    if {[llength $found] != 1} {
        error "$run: [llength $found] energy results, not one"
    }
    set result [readText [lindex $found 0]]

    set rows [table $result]
    puts ""
    foreach row $rows {
        lassign $row label value
        puts [format "%-48s %8.4f pJ" $label $value]
    }
    set revision [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append revision " with uncommitted changes"
    }
    writeText $folder/energy.md [markdown $rows $result "make energy" $revision]
    puts "\n$folder/energy.md, run folder [file dirname [lindex $found 0]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "-bench"} {
            energy::bench [lindex $argv 1]
        } else {
            energy::main
        }
    } message]} {
        puts stderr "energy: $message"
        exit 1
    }
}
