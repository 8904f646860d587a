#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# model.tcl  model parameters, Icarus read and transistor read
# ----------------------------------------------------------------------
# The command of the model bench. It runs in the project's root with the
# environment that signoff gives a command bench and works in SIGNOFF_DIR.
# Any failed simulation, measure or check stops it with a non-zero exit.

namespace eval model {
    variable here   [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $here]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable codes  8
    variable bits   8

    # nets that the eight slices share, by the slice's port names, and the
    # deck's net for each; D is each bit's own, so bits 1 to 7 get one each
    variable shared {
        SAE sae  ISO iso  PRE_N pre_n  WR_EN wre
        SEL0 sel0  SEL0_N sel0_n  SEL1 sel1  SEL1_N sel1_n
    }

    # the stages of a read, as pairs of measured edges
    variable stages {
        t_clk_q_ns    clk    wl_en
        t_settle_ns   wl_en  ren
        t_wordline_ns ren    rwl
        t_window_ns   rwl    sae
        t_resolve_ns  sae    latch
        t_output_ns   latch  dout
    }
}

source [file join $model::root benches gen_pattern.tcl]

# ----------------------------------------------------------------------
# Files and environment
# ----------------------------------------------------------------------

# the file helpers of gen_pattern.tcl
interp alias {} model::readText  {} gen::readText
interp alias {} model::writeText {} gen::writeText

proc model::environment {} {
    set settings [gen::signoffSettings {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}]
    if {![file isdirectory [dict get $settings SIGNOFF_DIR]]} {
        error "SIGNOFF_DIR: no folder [dict get $settings SIGNOFF_DIR]"
    }
    return $settings
}

# TRIM code tied by a bench, from its three 10 kohm ties to 0 or vdd.
proc model::trimCode {path} {
    set bits {}
    foreach line [split [readText $path] \n] {
        if {![regexp -nocase {^rtrim(\d)\s+trim(\d)\s+(\S+)\s+10k\s*$} $line -> bit pin rail]} {
            continue
        }
        if {$bit != $pin || $bit > 2 || [dict exists $bits $bit]} {
            error "$path: TRIM tie '$line' is not one of three distinct bits"
        }
        switch -- [string tolower $rail] {
            0       {dict set bits $bit 0}
            vdd     {dict set bits $bit 1}
            default {error "$path: TRIM tie '$line' goes neither to 0 nor to vdd"}
        }
    }
    if {[dict size $bits] != 3} {
        error "$path: [dict size $bits] TRIM ties found, not 3"
    }
    return [expr {4 * [dict get $bits 2] + 2 * [dict get $bits 1] + [dict get $bits 0]}]
}

# Copy of a deck with the corner's header and cells after its title line.
proc model::runnableDeck {template target settings} {
    variable root

    set lines [split [readText $template] \n]
    set includes [list \
        ".include \"[dict get $settings SIGNOFF_HEADER]\"" \
        ".include \"[dict get $settings SIGNOFF_NETLIST]\""]
    set lines [linsert $lines 1 {*}$includes]
    writeText $target [string map [list {$ROOT} $root] [join $lines \n]]
}

# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

# Figures printed as "name = number" in a log, the last of each name. A
# line that reports an error or a failed measure fails the run, because
# ngspice keeps its exit status at 0 for both.
proc model::figures {path} {
    variable number

    set values {}
    set lineNumber 0
    foreach line [split [readText $path] \n] {
        incr lineNumber
        if {[regexp {^\s*Error\y|failed!|checkvalid|^\s*FATAL\y} $line]} {
            error "$path:$lineNumber: [string trim $line]"
        }
        if {[regexp "^\\s*(\\w+)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc model::figure {values name path} {
    if {![dict exists $values $name]} {
        error "$path: no figure $name"
    }
    return [dict get $values $name]
}

proc model::ngspice {folder deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice $deck failed (see [file join $folder $log]): $message"
    }
    return [figures [file join $folder $log]]
}

# ----------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------

proc model::spiceNumber {text} {
    variable number

    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase "^($number)(meg|\[fpnumakg\])?\[a-z\]*\$" $text -> value scale]} {
        error "'$text' is not a number"
    }
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Capacitance in fF on each port of the slice subcircuit, from its
# capacitors. A capacitor between two nets counts on both, as if the other
# end were still. The schematic slice has no capacitors and gives zeros.
proc model::sliceWiring {netlist} {
    set lines {}
    foreach line [split [readText $netlist] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports ""
    set wiring {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$ports eq ""} {
            if {$keyword eq ".subckt" && [string tolower [lindex $fields 1]] eq "slice"} {
                set ports [lmap port [lrange $fields 2 end] {string toupper $port}]
                foreach port $ports {
                    dict set wiring $port 0.0
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return $wiring
        }
        if {[string match c* $keyword]} {
            if {[llength $fields] < 4} {
                error "$netlist: capacitor line '$line' is short"
            }
            set value [expr {1e15 * [spiceNumber [lindex $fields 3]]}]
            foreach net [lrange $fields 1 2] {
                set net [string toupper $net]
                if {[dict exists $wiring $net]} {
                    dict set wiring $net [expr {[dict get $wiring $net] + $value}]
                }
            }
        }
    }
    error "$netlist: no complete subcircuit slice"
}

# The other seven slices' wiring on the nets they share with bit 0.
proc model::writePathLoads {path wiring} {
    variable bits
    variable shared

    set others [expr {$bits - 1}]
    set lines [list "* generated by benches/model/model.tcl" ""]
    set nets $shared
    for {set row 0} {$row < 16} {incr row} {
        lappend nets WL$row wl$row
    }
    foreach {port net} $nets {
        if {![dict exists $wiring $port]} {
            error "the slice has no port $port"
        }
        lappend lines [format "cw_%s %s 0 %.6gf" $net $net [expr {$others * [dict get $wiring $port]}]]
    }
    if {![dict exists $wiring D]} {
        error "the slice has no port D"
    }
    for {set bit 1} {$bit < $bits} {incr bit} {
        lappend lines [format "cw_dq%d dq%d 0 %.6gf" $bit $bit [dict get $wiring D]]
    }
    writeText $path [join $lines \n]\n
}

# ----------------------------------------------------------------------
# Read path deck
# ----------------------------------------------------------------------

# Reads of bit 0: four at the pattern's code (a 0 and a 1 through each mux
# leg), then one at each other code. Each value read is the complement of
# the one before, and the first that of the reset output, so DOUT0 moves
# in every read.
proc model::pathReads {code} {
    variable codes

    set reads {}
    foreach address {1 0 2 3} {
        lappend reads [list $address $code]
    }
    set addresses {1 0 2 3 1 0 2}
    set index 0
    for {set other 0} {$other < $codes} {incr other} {
        if {$other != $code} {
            lappend reads [list [lindex $addresses $index] $other]
            incr index
        }
    }
    return $reads
}

proc model::writePathStimulus {path period code reads} {
    set cycles [list [list N 0 0 reset]]
    set trim [list $code]
    foreach read $reads {
        lassign $read address readCode
        lappend cycles [list R $address [gen::word fast $address] timed]
        lappend trim $readCode
    }
    gen::writeStimulus $path fast $period $cycles

    # TRIM pins through 10 kohm, stepped at the start of a cycle
    set channel [open $path a]
    puts $channel ""
    set drive $gen::drive
    set gen::drive 10k
    for {set bit 2} {$bit >= 0} {incr bit -1} {
        gen::source $channel TRIM$bit [lmap value $trim {expr {($value >> $bit) & 1}}] $period
    }
    set gen::drive $drive
    close $channel
    return [llength $cycles]
}

# Transient and one measure per edge of each read, each in its own cycle
# window and under its own name. The maximum step is the pattern benches'
# own: against a 50 ps step it moved no window by more than 1 ps here.
proc model::writePathControl {path period count reads} {
    set stop [expr {($count + 0.5) * $period}]
    set lines [list \
        "* generated by benches/model/model.tcl" \
        "" \
        [format ".tran 10p %.6g 0 2n" $stop] \
        "" \
        ".control" \
        "set num_threads=1" \
        "save v(clk) v(half) v(wl_en_q) v(ren) v(wle) v(rwl) v(sae) v(wl0) v(wl1) v(xbit0.q) v(xbit0.q_n) v(dout0)" \
        "run"]
    set index 0
    foreach read $reads {
        incr index
        lassign $read address code
        set value [expr {[gen::word fast $address] & 1}]
        set from [format %.6g [expr {($index + 0.25) * $period}]]
        set to   [format %.6g [expr {($index + 1.25) * $period}]]
        set latch [expr {$value ? "xbit0.q_n" : "xbit0.q"}]
        set edge  [expr {$value ? "rise" : "fall"}]
        foreach {name node direction} [list \
                clk   clk                  rise \
                wl_en wl_en_q              rise \
                ren   ren                  rise \
                wle   wle                  rise \
                rwl   rwl                  rise \
                wl    wl[expr {$address >> 1}] rise \
                sae   sae                  rise \
                latch $latch               fall \
                dout  dout0                $edge] {
            lappend lines "meas tran ${name}_$index when v($node)=v(half) $direction=1 from=$from to=$to"
        }
    }
    lappend lines ".endc"
    writeText $path [join $lines \n]\n
}

# Stage delays in ns of each read, from the measured edges in seconds.
proc model::pathStages {values reads path} {
    variable stages

    set result {}
    set index 0
    foreach read $reads {
        incr index
        set edges {}
        foreach name {clk wl_en ren wle rwl wl sae latch dout} {
            dict set edges $name [figure $values ${name}_$index $path]
        }
        set stage [dict create code [lindex $read 1]]
        foreach {name from to} $stages {
            set delay [expr {1e9 * ([dict get $edges $to] - [dict get $edges $from])}]
            if {!($delay > 0)} {
                error "read $index: $name is $delay ns, not positive"
            }
            dict set stage $name $delay
        }
        dict set stage access_ns \
            [expr {1e9 * ([dict get $edges dout] - [dict get $edges clk])}]
        dict set stage wle_ns \
            [expr {1e9 * ([dict get $edges wle] - [dict get $edges wl_en])}]
        dict set stage wl_lag_ps \
            [expr {1e12 * ([dict get $edges wl] - [dict get $edges rwl])}]
        lappend result $stage
    }
    return $result
}

# Parameters from the stages: every delay from the slowest read at the
# pattern's code, so that their sum is that read's access, and each other
# code's window from its own read.
proc model::pathParameters {stages code} {
    variable codes

    set worst ""
    set lag ""
    foreach stage $stages {
        if {[dict get $stage code] != $code} {
            continue
        }
        if {$worst eq "" || [dict get $stage access_ns] > [dict get $worst access_ns]} {
            set worst $stage
        }
        if {$lag eq "" || [dict get $stage wl_lag_ps] > $lag} {
            set lag [dict get $stage wl_lag_ps]
        }
    }
    if {$worst eq ""} {
        error "no read at code $code"
    }

    set parameters {}
    foreach name {t_clk_q_ns t_settle_ns t_wordline_ns t_resolve_ns t_output_ns} {
        dict set parameters $name [dict get $worst $name]
    }
    dict set parameters t_window${code}_ns [dict get $worst t_window_ns]
    foreach stage $stages {
        set other [dict get $stage code]
        if {$other != $code} {
            if {[dict exists $parameters t_window${other}_ns]} {
                error "two reads at code $other"
            }
            dict set parameters t_window${other}_ns [dict get $stage t_window_ns]
        }
    }
    for {set index 0} {$index < $codes} {incr index} {
        if {![dict exists $parameters t_window${index}_ns]} {
            error "no read at code $index"
        }
    }
    return [list $parameters [dict get $worst access_ns] [dict get $worst wle_ns] $lag]
}

# Smallest increase of the window from one code to the next, in ps.
proc model::windowStep {parameters} {
    variable codes

    set smallest ""
    for {set index 1} {$index < $codes} {incr index} {
        set step [expr {1e3 * ([dict get $parameters t_window${index}_ns]
                               - [dict get $parameters t_window[expr {$index - 1}]_ns])}]
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
        }
    }
    return $smallest
}

# ----------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------

proc model::writeParameters {path parameters} {
    variable codes

    set names {t_clk_q_ns t_settle_ns t_wordline_ns}
    for {set index 0} {$index < $codes} {incr index} {
        lappend names t_window${index}_ns
    }
    lappend names t_resolve_ns t_output_ns i_cell_ua c_bitline_ff c_dataline_ff
    set text ""
    foreach name $names {
        set value [dict get $parameters $name]
        if {!($value > 0)} {
            error "$name is $value, not positive"
        }
        append text [format "%-14s %.6g\n" $name $value]
    }
    writeText $path $text
}

# The cycle list of read_top.sv: operation, address, data, timed, reset.
proc model::writeCycles {path cycles} {
    set text ""
    foreach cycle $cycles {
        lassign $cycle op address data flags
        set code [dict get {N 0 W 1 R 2} $op]
        set timed [expr {"timed" in [split $flags ,]}]
        set reset [expr {"reset" in [split $flags ,]}]
        append text [format "%d %d %02x %d %d\n" $code $address $data $timed $reset]
    }
    writeText $path $text
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Parameters from the block simulations, with the figures that explain
# them: the read path deck's own access, strobe to WLE, and the selected
# wordline's lag on the replica wordline.
proc model::blockParameters {folder settings period code} {
    variable here
    variable root

    set reads [pathReads $code]
    set count [writePathStimulus read_path.stim $period $code $reads]
    writePathLoads read_path.loads [sliceWiring [dict get $settings SIGNOFF_NETLIST]]
    writePathControl read_path.control $period $count $reads
    runnableDeck [file join $here read_path.sp] read_path.sp $settings
    set sequencer [string map [list {$ROOT} $root] \
                       [gen::sequencerModel fast]]
    set deck [readText read_path.sp]
    if {[regsub -all -line {^\.model\s+sequencer_model\s+d_cosim\s.*$} $deck \
             [string map {\\ \\\\ & \\&} $sequencer] deck] != 1} {
        error "read_path.sp: no single sequencer_model line"
    }
    writeText read_path.sp $deck
    set values [ngspice $folder read_path.sp read_path.log]
    lassign [pathParameters [pathStages $values $reads read_path.log] $code] \
        parameters access wle lag

    runnableDeck [file join $here slice_lines.sp] slice_lines.sp $settings
    set values [ngspice $folder slice_lines.sp slice_lines.log]
    foreach name {i_cell_ua cell_low_v supply_v c_bitline_ff c_read_ff} {
        set $name [figure $values $name slice_lines.log]
    }
    if {!($cell_low_v < 0.5 * $supply_v)} {
        error "slice_lines.log: the cell read for its current flipped ($cell_low_v V)"
    }
    dict set parameters i_cell_ua $i_cell_ua
    dict set parameters c_bitline_ff $c_bitline_ff
    dict set parameters c_dataline_ff [expr {$c_read_ff - $c_bitline_ff}]

    return [list $parameters [dict create path_access_ns $access wle_ns $wle wl_lag_ps $lag]]
}

proc model::modelRead {folder period code} {
    variable root
    variable here

    writeCycles read_top.cycles [gen::shortCycles fast]
    set sources [list [file join $root model vasram_model.sv] \
                     [file join $root rtl sequencer.sv] \
                     [file join $here read_top.sv]]
    if {[catch {exec iverilog -g2012 -o read_top.vvp {*}$sources >& iverilog.log} message]} {
        error "iverilog failed (see [file join $folder iverilog.log]): $message"
    }
    set arguments [list +params=model.params +cycles=read_top.cycles \
                       +period_ns=[expr {$period * 1e9}] +trim=$code]
    if {[catch {exec vvp -n read_top.vvp {*}$arguments >& vvp.log} message]} {
        error "vvp failed (see [file join $folder vvp.log]): $message"
    }

    set values [figures [file join $folder vvp.log]]
    set result {}
    foreach name {access_ns errors reads_timed split_mv} {
        dict set result $name [figure $values $name vvp.log]
    }
    if {[dict get $result errors] != 0} {
        error "vvp.log: the model read [dict get $result errors] wrong or unmoved bits"
    }
    return $result
}

# The 11-cycle cut of pattern_fast, run and measured as the bench is.
proc model::transistorRead {short settings} {
    variable root

    cd $short
    runnableDeck pattern_fast.sp short_fast.sp $settings
    ngspice $short short_fast.sp short_fast.log
    set measure [file join $root benches measure_pattern.tcl]
    if {[catch {exec [info nameofexecutable] $measure pattern_fast.vec pattern.wave \
                    > measure.log 2>@1} message]} {
        error "measure_pattern.tcl failed (see [file join $short measure.log]): $message"
    }

    set values [figures [file join $short measure.log]]
    set result {}
    foreach name {access_ns bit_errors split_mv rwl_lead_ps reads_timed} {
        dict set result $name [figure $values $name measure.log]
    }
    if {[dict get $result bit_errors] != 0} {
        error "measure.log: the transistor read has [dict get $result bit_errors] bit errors"
    }
    return $result
}

proc model::errorPct {model transistor} {
    if {!($transistor > 0)} {
        error "transistor access of $transistor ns"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc model::main {} {
    variable root
    variable number

    set settings [environment]
    set folder [file normalize [dict get $settings SIGNOFF_DIR]]
    set code [trimCode [file join $root benches pattern_fast.sp]]

    # short cut of the fast pattern, written into the run folder
    set short [file join $folder short]
    exec [info nameofexecutable] [file join $root benches gen_pattern.tcl] \
        fast -short -dir $short
    set vectors [file join $short pattern_fast.vec]
    if {![regexp -line "^period_ns\\s+($number)\\s*\$" [readText $vectors] -> period]} {
        error "$vectors: no period_ns line"
    }
    set period [expr {1e-9 * $period}]

    cd $folder
    lassign [blockParameters $folder $settings $period $code] parameters path
    writeParameters model.params $parameters
    set model [modelRead $folder $period $code]
    set transistor [transistorRead $short $settings]
    if {[dict get $transistor reads_timed] != [dict get $model reads_timed]} {
        error "[dict get $transistor reads_timed] timed reads in the transistor run,\
               [dict get $model reads_timed] in the model run"
    }

    set lines [list \
        [format "access_error_pct = %.4g" \
             [errorPct [dict get $model access_ns] [dict get $transistor access_ns]]] \
        [format "model_access_ns = %.5g" [dict get $model access_ns]] \
        [format "transistor_access_ns = %.5g" [dict get $transistor access_ns]] \
        [format "split_mv = %.5g" [dict get $model split_mv]] \
        [format "transistor_split_mv = %.5g" [dict get $transistor split_mv]] \
        [format "window_step_min_ps = %.4g" [windowStep $parameters]] \
        [format "path_access_ns = %.5g" [dict get $path path_access_ns]] \
        [format "wle_ns = %.5g" [dict get $path wle_ns]] \
        [format "wl_lag_ps = %.4g" [dict get $path wl_lag_ps]] \
        [format "transistor_rwl_lead_ps = %.4g" [dict get $transistor rwl_lead_ps]] \
        [format "trim_code = %d" $code]]
    foreach {name value} $parameters {
        lappend lines [format "%s = %.5g" $name $value]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
