# ----------------------------------------------------------------------
# step_check.test  comparison of the step check's figures
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]

# Exit status and output lines of a script on step_check.py; a failing
# script gives its last line only.
proc step {script} {
    global benches
    set status [catch {
        exec python3 -B -c "import sys\nsys.path.insert(0, '$benches')\nimport step_check\n$script" 2>@1
    } output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
        {child process exited abnormally}]
    if {$status} {
        set lines [lrange $lines end end]
    }
    return [list $status {*}$lines]
}

# Verdict of each figure, windowed figures against reference figures
# given as measure_pattern.tcl prints them, at the supply in V.
proc verdicts {reference windowed supply} {
    step [join [list \
        "reference = step_check.read_figures('''$reference''')" \
        "windowed = step_check.read_figures('''$windowed''')" \
        "for row in step_check.compare(reference, windowed, $supply):" \
        "    print(row\[0\], row\[-1\], '%.4g' % row\[4\] if row\[4\] is not None else '-')"] \n]
}

set reference {bit_errors = 0
split_mv = 200
access_ns = 4
energy_pj = 5
bl_min_mv = 10
wl_open_ns = 0.6
rwl_lead_ps = 40
row_end_ps = -20
latch_min_pct = 90
reads_timed = 5}

# ----------------------------------------------------------------------
# Bases of the 1%
# ----------------------------------------------------------------------

# The figure's own value for split, access, energy, wl_open and latch_min;
# 18 mV of the 1.8 V supply for bl_min; 6 ps of the 0.6 ns wordline
# opening for rwl_lead and row_end.
test step-1.1 {every figure just inside its 1%} -body {
    verdicts $reference {bit_errors = 0
split_mv = 201.9
access_ns = 3.961
energy_pj = 5.049
bl_min_mv = -7.9
wl_open_ns = 0.6059
rwl_lead_ps = 45.9
row_end_ps = -25.9
latch_min_pct = 89.11
reads_timed = 5} 1.8
} -result {0 {split_mv ok 2} {access_ns ok 0.04} {energy_pj ok 0.05} {bit_errors ok 0} {bl_min_mv ok 18} {wl_open_ns ok 0.006} {rwl_lead_ps ok 6} {latch_min_pct ok 0.9} {row_end_ps ok 6}}

test step-1.2 {every figure just outside its 1%} -body {
    verdicts $reference {bit_errors = 1
split_mv = 197.9
access_ns = 4.041
energy_pj = 4.949
bl_min_mv = 28.1
wl_open_ns = 0.5939
rwl_lead_ps = 33.9
row_end_ps = -13.9
latch_min_pct = 90.91
reads_timed = 5} 1.8
} -result {0 {split_mv FAIL 2} {access_ns FAIL 0.04} {energy_pj FAIL 0.05} {bit_errors FAIL 0} {bl_min_mv FAIL 18} {wl_open_ns FAIL 0.006} {rwl_lead_ps FAIL 6} {latch_min_pct FAIL 0.9} {row_end_ps FAIL 6}}

# At 1.40 V the bitline allows 14 mV.
test step-1.3 {bitline low point against a lower supply} -body {
    lindex [verdicts $reference [string map {{bl_min_mv = 10} {bl_min_mv = 25}} $reference] 1.4] 5
} -result {bl_min_mv FAIL 14}

# ----------------------------------------------------------------------
# Missing and garbled figures
# ----------------------------------------------------------------------

test step-2.1 {figure missing from the windowed run} -body {
    lindex [verdicts $reference [string map {{row_end_ps = -20} {}} $reference] 1.8] 9
} -result {row_end_ps FAIL -}

test step-2.2 {wordline opening missing from the reference} -body {
    lrange [verdicts [string map {{wl_open_ns = 0.6} {}} $reference] $reference 1.8] 6 7
} -result {{wl_open_ns FAIL -} {rwl_lead_ps FAIL -}}

test step-2.3 {garbled figure line} -body {
    verdicts $reference "bit_errors = 0\nsplit_mv 200" 1.8
} -result {1 {ValueError: line 2: 'split_mv 200' is not 'name = number'}}

cleanupTests
