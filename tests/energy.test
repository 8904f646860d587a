# ----------------------------------------------------------------------
# energy.test  group energies and the supply rewrite
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches energy.tcl]

proc withinTolerance {expected actual} {
    foreach {value tolerance} $expected {name got} $actual {
        if {abs($got - $value) > $tolerance * max(abs($value), 1e-12)} {
            return 0
        }
    }
    return 1
}
customMatch within withinTolerance

# Energies of the group columns of a case, in pJ a timed read.
proc groups {data {names {i_flat i_first i_last}}} {
    global cases
    set result [energy::groupEnergies [file join $cases energy.vec] \
                    [file join $cases $data] $names]
    set values {}
    foreach name $names {
        lappend values $name [dict get $result $name]
    }
    return $values
}

proc rewrite {file} {
    global cases
    set state {placed {} kept {} bodies {}}
    set text [energy::rewriteHierarchy [energy::readText [file join $cases $file]] /gen state]
    return [list $text $state]
}

proc rewriteCells {file} {
    global cases
    set state {placed {} kept {} bodies {}}
    set text [energy::rewriteCells [energy::readText [file join $cases $file]] state]
    return [list $text $state]
}

proc lineOf {text name} {
    return [lindex [regexp -line -inline "^$name .*\$" $text] 0]
}

# ----------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------

# 1 mA over each 12 ns read at 1.8 V is 21.6 pJ; a current in the untimed
# first cycle alone gives nothing; 4 mA from 25.2 ns and a ramp from
# 25.05 ns, in the second of two timed reads only, gives 85.5 pJ over two
# reads.
test integrate-1.1 {known energies of three group currents} -body {
    groups energy_groups.data
} -match within -result {21.6 1e-6 0 1e-9 42.75 1e-6}

test integrate-1.2 {the run's energy_pj from the same waveform} -body {
    dict get [energy::groupEnergies [file join $cases energy.vec] \
                  [file join $cases energy_groups.data] i_flat] figure_energy_pj
} -result 64.8

test integrate-1.3 {idd is restored after the groups} -body {
    groups energy_groups.data
    expr {[lindex $pattern::column(idd) 0] == 0.003}
} -result 1

test integrate-2.1 {a missing group column fails} -body {
    groups energy.data
} -returnCodes error -match glob -result {*column 'i_flat' is missing}

test integrate-2.2 {a garbled value fails} -body {
    groups energy_groups_garbled.data
} -returnCodes error -match glob -result {*a value is not a number}

test integrate-2.3 {a missing waveform fails} -body {
    groups no_such.data
} -returnCodes error -match glob -result {couldn't open*no_such.data*}

# ----------------------------------------------------------------------
# Hierarchy rewrite
# ----------------------------------------------------------------------

test hierarchy-1.1 {a group's instance moves to its net, port list as it is} -body {
    lineOf [lindex [rewrite energy_vasram.sp] 0] XTIM
} -result {XTIM PRE_N_S SAE_N FIRE_N RWL WLE REN ISO PRE_N NEW_PORT vdd_timing VSS timing}

test hierarchy-1.2 {the array level and seq_io keep their supplies} -body {
    set text [lindex [rewrite energy_vasram.sp] 0]
    list [lineOf $text XARR] [lineOf $text XIO]
} -result {{XARR WL0 PRE_N DOUT0 VDD VSS array} {XIO  CLK CLK_I VDDS VSS seq_io}}

test hierarchy-1.3 {instances placed, by group} -body {
    dict get [lindex [rewrite energy_vasram.sp] 1] placed
} -result {{vasram.XIO seq_io} {vasram.XTIM timing} {vasram.XWL0 wl_drivers}}

test hierarchy-2.1 {an instance that fits no group fails} -body {
    rewrite energy_vasram_stray.sp
} -returnCodes error -result {vasram: instance XRE fits no group}

test hierarchy-2.2 {a device on VDD at the macro level fails} -body {
    rewrite energy_vasram_device.sp
} -returnCodes error -result {vasram: element MP1 is on VDD and fits no group}

test hierarchy-2.3 {an instance other than seq_io on VDDS fails} -body {
    rewrite energy_vasram_vdds.sp
} -returnCodes error -result {vasram: instance XWL0 is on VDDS, which seq_io alone may use}

test hierarchy-2.4 {the product's macro rewrites} -body {
    set state {placed {} kept {} bodies {}}
    energy::rewriteHierarchy [energy::readText [file join $root spice vasram.sp]] /gen state
    llength [dict get $state placed]
} -result 23

# ----------------------------------------------------------------------
# Slice rewrite
# ----------------------------------------------------------------------

test slice-1.1 {each extracted device on VDD in its group} -body {
    lsearch -all -inline [dict get [lindex [rewriteCells energy_cells.spice] 1] placed] slice.*
} -result {{slice.X1 column_precharge} {slice.X2 dataline_precharge}\
    {slice.X3 sense_amp} {slice.X5 write_driver} {slice.X6 write_driver}\
    {slice.X7 array}}

test slice-1.2 {body and capacitor stay on VDD} -body {
    set state [lindex [rewriteCells energy_cells.spice] 1]
    list [dict get $state bodies] [dict get $state kept]
} -result {slice.X4 slice.C1}

test slice-1.3 {every VDD terminal of a placed device moves, body too} -body {
    lineOf [lindex [rewriteCells energy_cells.spice] 0] X2
} -result {X2 dlb PRE_N vdd_dataline_precharge vdd_dataline_precharge sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.18}

test slice-1.4 {other cells are not touched} -body {
    lineOf [lindex [rewriteCells energy_cells.spice] 0] XP1
} -result {XP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1 as=0.1 pd=1 ps=1}

test slice-2.1 {a slice device that fits no group fails} -body {
    rewriteCells energy_cells_stray.spice
} -returnCodes error -result {slice: device with drain VDD, gate SAE, source xfoo fits no group}

test slice-2.2 {a netlist without the slice fails} -body {
    rewriteCells energy_vasram.sp
} -returnCodes error -result {cells netlist: 0 slice cells, not one}

# ----------------------------------------------------------------------
# Listed devices of leaf cells
# ----------------------------------------------------------------------

proc withRules {cell rules body} {
    set saved $energy::cellDevices
    dict set energy::cellDevices $cell $rules
    try {
        uplevel 1 $body
    } finally {
        set energy::cellDevices $saved
    }
}

test cells-1.1 {an ISO driver device moves with all its VDD terminals} -body {
    lineOf [lindex [rewriteCells energy_cells.spice] 0] XI1A
} -result {XI1A ISO FIRE_N vdd_iso vdd_iso sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58}

test cells-1.2 {FIRE_N precharge and SAE driver move with all their VDD terminals} -body {
    set text [lindex [rewriteCells energy_cells.spice] 0]
    list [lineOf $text XPRE] [lineOf $text XDP]
} -result {{XPRE FIRE_N RD_EN vdd_fire_sae vdd_fire_sae sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58} {XDP SAE FIRE_N vdd_fire_sae vdd_fire_sae sky130_fd_pr__pfet_01v8 w=5.0 l=0.18 ad=1.45 as=1.45 pd=10.6 ps=10.6}}

test cells-1.3 {unlisted devices of the same cells stay on VDD} -body {
    set text [lindex [rewriteCells energy_cells.spice] 0]
    list [lineOf $text XQ4P] [lineOf $text XEPRE]
} -result {{XQ4P PRE_N PR2 VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58} {XEPRE END_N RD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26}}

test cells-1.4 {listed devices placed, NMOS included} -body {
    lsearch -all -inline -not [dict get [lindex [rewriteCells energy_cells.spice] 1] placed] slice.*
} -result {{timing.XI1A iso} {timing.XI1D iso} {timing.XH1A iso}\
    {sae_delay.XPRE fire_sae} {sae_delay.XKEEP fire_sae} {sae_delay.XFOOT fire_sae}\
    {sae_delay.XL0S fire_sae} {sae_delay.XL0T fire_sae} {sae_delay.XDN fire_sae}\
    {sae_delay.XDP fire_sae} {sae_delay.XFN fire_sae} {sae_delay.XFP fire_sae}}

test cells-2.1 {a pattern that matches no device fails} -body {
    rewriteCells energy_cells_unmatched.spice
} -returnCodes error -result {timing: pattern ^XH1[A-D]$ matches no device}

test cells-2.2 {a netlist without the timing cell fails} -body {
    rewriteCells energy_cells_no_timing.spice
} -returnCodes error -result {cells netlist: 0 timing cells, not one}

test cells-2.3 {a netlist without the sae_delay cell fails} -body {
    rewriteCells energy_cells_no_sae_delay.spice
} -returnCodes error -result {cells netlist: 0 sae_delay cells, not one}

test cells-2.4 {a netlist with two timing cells fails} -body {
    rewriteCells energy_cells_twice.spice
} -returnCodes error -result {cells netlist: 2 timing cells, not one}

test cells-2.5 {a device that two patterns match fails} -body {
    withRules timing {{^XI1[A-F]$} iso {^XI1A$} iso {^XH1[A-D]$} iso} {
        rewriteCells energy_cells.spice
    }
} -returnCodes error -result {timing: device XI1A fits more than one pattern (^XI1[A-F]$, ^XI1A$)}

test cells-2.6 {a listed element that is not a MOSFET fails} -body {
    withRules timing {{^XI1[A-F]$} iso {^XH1[A-D]$} iso {^CWISO$} iso} {
        rewriteCells energy_cells.spice
    }
} -returnCodes error -result {timing: CWISO of group iso is not a MOSFET}

test cells-2.7 {a listed group without a supply source fails} -body {
    withRules timing {{^XI1[A-F]$} isolation} {
        rewriteCells energy_cells.spice
    }
} -returnCodes error -result {group isolation of the rewrite has no supply source}

test cells-3.1 {the product's cells as signoff inlines them} -body {
    set text {}
    foreach file {timing.sp sae_delay.sp} {
        append text [energy::readText [file join $root spice $file]] \n
    }
    regexp {\.subckt slice .*?\.ends slice} \
        [energy::readText [file join $cases energy_cells.spice]] slice
    append text $slice \n
    set state {placed {} kept {} bodies {}}
    energy::rewriteCells $text state
    set count {}
    foreach entry [dict get $state placed] {
        dict incr count [lindex $entry 1]
    }
    list [dict get $count iso] [dict get $count fire_sae]
} -result {10 23}

# ----------------------------------------------------------------------
# Deck and probe
# ----------------------------------------------------------------------

test probe-1.1 {idd keeps every group's current} -body {
    lineOf [energy::rewriteWave [energy::readText [file join $root benches pattern_wave.inc]]] {let idd =}
} -match glob -result {let idd = -i(vsupply) - i(vseqio) - i(v_timing) * - i(v_array)}

test probe-2.1 {a waveform include without its idd line fails} -body {
    energy::rewriteWave [energy::readText [file join $cases energy_probe_no_idd.inc]]
} -returnCodes error -match glob -result {probe, idd: 0 lines match*}

test deck-1.1 {a source for every group but seq_io} -body {
    set deck [energy::rewriteDeck [energy::readText [file join $root benches pattern_fast.sp]] \
                  /gen {header /h.spice cells /c.spice}]
    llength [regexp -all -line -inline {^v_\S+ +vdd_\S+ +0 \{supply\}$} $deck]
} -result 14

test deck-1.2 {the hierarchy and probe come from the copies} -body {
    set deck [energy::rewriteDeck [energy::readText [file join $root benches pattern_fast.sp]] \
                  /gen {header /h.spice cells /c.spice}]
    set includes [regexp -all -line -inline {^\.include .*$} $deck]
    list [lrange $includes 0 1] [lsearch -all -inline $includes {*/gen/*}] \
        [lsearch -all -inline -regexp $includes {\$ROOT/(spice/(bit|array|vasram)\.sp|benches/pattern_(probe|wave))}]
} -result {{{.include "/h.spice"} {.include "/c.spice"}} {{.include "/gen/energy_bit.sp"} {.include "/gen/energy_array.sp"} {.include "/gen/energy_vasram.sp"} {.include "/gen/energy_pattern_probe.inc"} {.include "/gen/energy_pattern_wave.inc"}} {}}

test environment-1.1 {a run away from tt, 1.8 V, 27 C fails} -setup {
    array set saved [array get ::env SIGNOFF_*]
    foreach {name value} [list SIGNOFF_DIR $cases SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 \
                              SIGNOFF_TEMP 85 \
                              SIGNOFF_HEADER [file join $cases energy_cells.spice] \
                              SIGNOFF_NETLIST [file join $cases energy_cells.spice]] {
        set ::env($name) $value
    }
} -body {
    energy::environment
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env [array get saved]
} -returnCodes error -match glob -result {the run must be at tt, 1.8 V, 27 C, not tt, 1.8 V, 85 C}

cleanupTests
