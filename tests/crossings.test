# ----------------------------------------------------------------------
# crossings.test  slice netlists of the wiring levels and configurations
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]
set cases   [file join $root tests cases]
set out     [file join $root build tests crossings]
file mkdir $out

# Exit status and output lines of a script on crossings.py, case paths cut
# to the file name; a failing script gives its last line only.
proc step {script} {
    global benches cases
    set status [catch {
        exec python3 -B -c "import sys\nsys.path.insert(0, '$benches')\nimport crossings\n$script" 2>@1
    } output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
        {child process exited abnormally}]
    if {$status} {
        set lines [lrange $lines end end]
    }
    return [list $status {*}[split [string map [list $cases/ {}] [join $lines \n]] \n]]
}

# The signoff-style case EXTRACTED with its capacitors from the Magic cases
# NOMINAL and STYLE: first line, capacitor lines, whether the other lines
# stayed, and the whole slice's capacitance before and after.
proc wiring {extracted nominal style} {
    global cases out
    lassign [lmap name [list $extracted $nominal $style] {file join $cases $name}] \
        extracted nominal style
    step [join [list \
        "path, own, level = crossings.wiring_slice('$extracted', '$nominal', '$style', 'test', '$out')" \
        "text = open(path).read().splitlines()" \
        "print(text\[0\].split(':', 1)\[1\].strip())" \
        "print('\\n'.join(l for l in text if l\[:1\] == 'C'))" \
        "kept = \[l.rstrip('\\n') for l in open('$extracted') if l\[:1\] != 'C'\]" \
        "same = \[l for l in text\[1:\] if l\[:1\] != 'C'\] == kept" \
        "print('other lines kept' if same else 'other lines changed')" \
        "print('%.4g %.4g' % (sum(own.values()), sum(level.values())))"] \n]
}

# Nets of the Magic case NOMINAL named after the signoff-style case EXTRACTED.
proc names {extracted nominal} {
    global cases
    lassign [lmap name [list $extracted $nominal] {file join $cases $name}] extracted nominal
    step [join [list \
        "ports, devices, _ = crossings.read_netlist('$extracted')" \
        "_, other, _ = crossings.read_netlist('$nominal')" \
        "names = crossings.match_nets(ports, devices, other, '$nominal', '$extracted')" \
        "print(' '.join('%s=%s' % n for n in sorted(names.items()) if n\[0\] != n\[1\]))"] \n]
}

# The slice's [[cell]] lines of a case configuration given as a netlist.
proc netlist {case} {
    global cases out
    set path [file join $out config.toml]
    file delete $path
    lassign [step "crossings.write_wiring_config('[file join $cases $case]', '$path', 'build/slice_high.spice', 'a test')"] \
        status message
    if {$status} {
        return [list $status $message]
    }
    set lines {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^(name|netlist|layout|parasitics)\s} $line]} {
            lappend lines [regsub -all {\s+} $line { }]
        }
    }
    close $file
    return [list $status {*}$lines]
}

# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

test names {each storage node bound to its own cell, whatever the device order} -body {
    names wiring_extracted.spice wiring_nominal.spice
} -result {0 {a_253_1723#=xc1_qb a_253_487#=xc0_qb a_322_1697#=xc1_q a_322_461#=xc0_q}}

test high {every capacitor from the maximum style, by net pair} -body {
    wiring wiring_extracted.spice wiring_nominal.spice wiring_max.spice
} -result [list 0 \
    {wiring_extracted.spice with each capacitor from wiring_max.spice} \
    {Cw0 BL BLB 3.6e-16} {Cw1 BL VSS 6e-15} {Cw2 BL WL0 1.3e-16} \
    {Cw3 xc0_q xc0_qb 2.2e-16} {Cw4 VSS xc1_q 5e-17} {Cw5 BLB xc1_qb 3e-17} \
    {Cw6 WL1 xc1_qb 0} {other lines kept} {5.661e-15 6.79e-15}]

test low {every capacitor from the minimum style, by net pair} -body {
    wiring wiring_extracted.spice wiring_nominal.spice wiring_min.spice
} -result [list 0 \
    {wiring_extracted.spice with each capacitor from wiring_min.spice} \
    {Cw0 BL BLB 2.6e-16} {Cw1 BL VSS 4.5e-15} {Cw2 BL WL0 8e-17} \
    {Cw3 xc0_q xc0_qb 1.9e-16} {Cw4 VSS xc1_q 3.5e-17} {Cw5 BLB xc1_qb 1.7e-17} \
    {Cw6 WL1 xc1_qb 1.47e-18} {other lines kept} {5.661e-15 5.083e-15}]

test config {the slice's layout entry becomes a netlist entry, the others stay} -body {
    netlist wiring_config.toml
} -result {0 {name = "slice"} {netlist = "build/slice_high.spice"}}

# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

test garbled {signoff's extraction with a capacitor line without its second net} -body {
    wiring wiring_garbled.spice wiring_nominal.spice wiring_max.spice
} -result {1 {wiring_garbled.spice:4: unread line: Cw1 BL 2.5e-16}}

test style-garbled {a capacitor value that is not a number} -body {
    wiring wiring_extracted.spice wiring_nominal.spice wiring_max_garbled.spice
} -result {1 {wiring_max_garbled.spice:15: unread line: C3 a_253_487# a_322_461# 0.22ff}}

test style-missing {a capacitor of the nominal style missing in the kit style} -body {
    wiring wiring_extracted.spice wiring_nominal.spice wiring_max_missing.spice
} -result {1 {wiring_max_missing.spice: net pairs differ from wiring_nominal.spice: BLB-xc1_qb}}

test style-extra {a kit style's capacitor on a pair that signoff's extraction leaves out} -body {
    wiring wiring_extracted.spice wiring_nominal.spice wiring_max_extra.spice
} -result {1 {wiring_max_extra.spice: WL0-xc1_q has no capacitor in wiring_extracted.spice}}

test style-devices {a kit style whose devices differ from the nominal style's} -body {
    wiring wiring_extracted.spice wiring_nominal.spice wiring_max_devices.spice
} -result {1 {wiring_max_devices.spice: the devices differ from wiring_nominal.spice}}

test stale {a nominal value that differs from signoff's} -body {
    wiring wiring_extracted.spice wiring_nominal_stale.spice wiring_max.spice
} -result {1 {wiring_nominal_stale.spice: xc0_q-xc0_qb is 2.1e-16 F against 2e-16 F in wiring_extracted.spice}}

test rewired {a device whose nets match no device of signoff's} -body {
    wiring wiring_extracted.spice wiring_nominal_rewired.spice wiring_max.spice
} -result {1 {wiring_nominal_rewired.spice: 1 devices of wiring_extracted.spice match no single device, first X4 xc1_q WL1 BL VSS}}

test floating {a capacitor on a net that no device reaches} -body {
    wiring wiring_extracted.spice wiring_nominal_floating.spice wiring_max.spice
} -result {1 {wiring_nominal_floating.spice: net a_999_999# of a capacitor matches no net of wiring_extracted.spice}}

test config-none {no drawn slice in the configuration} -body {
    netlist wiring_config_none.toml
} -result {1 {wiring_config_none.toml: the slice's [[cell]] (layout, parasitics c) found 0 times}}

test config-twice {the slice's entry repeated} -body {
    netlist wiring_config_twice.toml
} -result {1 {wiring_config_twice.toml: the slice's [[cell]] (layout, parasitics c) found 2 times}}

cleanupTests
