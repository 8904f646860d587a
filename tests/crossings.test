# ----------------------------------------------------------------------
# crossings.test  scaled slice netlists and configurations
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]
set cases   [file join $root tests cases]
set out     [file join $root build tests crossings]
file mkdir $out

# Exit status and output of one of crossings.py's steps on a case file.
proc step {script} {
    global benches
    set status [catch {
        exec python3 -B -c "import sys\nsys.path.insert(0, '$benches')\nimport crossings\n$script" 2>@1
    } output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
        {child process exited abnormally}]
    return [list $status [lindex $lines end]]
}

# Capacitor lines and first line of a case netlist scaled to LEVEL.
proc scale {case level} {
    global benches cases out
    set status [catch {
        exec python3 -B -c [join [list \
            "import sys" \
            "sys.path.insert(0, '$benches')" \
            "import crossings" \
            "lines = open('[file join $cases $case]').read().splitlines()" \
            "path, total = crossings.write_scaled_slice(lines, '$level', '$out')" \
            "text = open(path).read().splitlines()" \
            "print(text\[0\].split(':')\[1\].strip())" \
            "print('\\n'.join(l for l in text if l\[:1\] in 'CX'))" \
            "print('%.3g %.3g' % tuple(total))"] \n] 2>@1
    } output]
    return [list $status {*}[split [string trim $output] \n]]
}

# The slice's [[cell]] lines of a case configuration given as a netlist.
proc netlist {case} {
    global cases out
    set path [file join $out config.toml]
    file delete $path
    lassign [step "crossings.write_wiring_config('[file join $cases $case]', '$path', 'build/slice_high.spice', 'a test')"] \
        status message
    if {$status} {
        return [list $status [string map [list $cases/ {}] $message]]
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

test scale-high {every capacitor times 1.35, the device line untouched} -body {
    scale wiring_slice.spice high
} -result [list 0 \
    {build/extracted/slice.spice with every capacitor times 1.35} \
    {X0 BL BLB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15} \
    {Cw0 BL BLB 1.35e-15} {Cw1 BL VSS 3.375e-16} {Cw2 BLB VSS 5.4e-17} \
    {1.29e-15 1.74e-15}]

test scale-low {every capacitor times 0.80} -body {
    scale wiring_slice.spice low
} -result [list 0 \
    {build/extracted/slice.spice with every capacitor times 0.80} \
    {X0 BL BLB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15} \
    {Cw0 BL BLB 8e-16} {Cw1 BL VSS 2e-16} {Cw2 BLB VSS 3.2e-17} \
    {1.29e-15 1.03e-15}]

test config {the slice's layout entry becomes a netlist entry, the others stay} -body {
    netlist wiring_config.toml
} -result {0 {name = "slice"} {netlist = "build/slice_high.spice"}}

# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

test garbled {a capacitor line without its second net} -body {
    lindex [scale wiring_garbled.spice high] 0
} -result 1

test config-none {no drawn slice in the configuration} -body {
    netlist wiring_config_none.toml
} -result {1 {wiring_config_none.toml: the slice's [[cell]] (layout, parasitics c) found 0 times}}

test config-twice {the slice's entry repeated} -body {
    netlist wiring_config_twice.toml
} -result {1 {wiring_config_twice.toml: the slice's [[cell]] (layout, parasitics c) found 2 times}}

test level {a wiring level that has no scale} -body {
    lindex [scale wiring_slice.spice middle] 0
} -result 1

cleanupTests
