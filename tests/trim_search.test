# ----------------------------------------------------------------------
# trim_search.test  TRIM code search on tables with known answers
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set search [file join $root benches trim_search.py]
set cases  [file join $root tests cases]

# Exit status and output of a search on one table (the codes picked, or
# the error with the case folder's path taken out).
proc pick {table} {
    global search cases

    set status [catch {
        exec python3 $search --table [file join $cases $table] 2>@1
    } output]
    set lines {}
    foreach line [split $output \n] {
        if {[string match trim_code_* $line] || [string match trim_search:* $line]} {
            lappend lines [string map [list $cases/ {}] $line]
        }
    }
    return [list $status {*}$lines]
}

# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

test sweep-ss {the committed sweep at ss gives code 2 in both modes} -body {
    pick trim_sweep_ss.table
} -result {0 {trim_code_fast = 2} {trim_code_lv = 2}}

test between {the target between codes, a split of exactly 130 mV meeting it} -body {
    pick trim_between.table
} -result {0 {trim_code_fast = 3} {trim_code_lv = 4}}

test code-zero {code 0 already meets the target} -body {
    pick trim_code0.table
} -result {0 {trim_code_fast = 0} {trim_code_lv = 0}}

test cold-then-hot {the cold end binds in fast mode, the hot end in the low-voltage mode} -body {
    pick trim_cold_hot.table
} -result {0 {trim_code_fast = 5} {trim_code_lv = 6}}

test hot-then-cold {the same splits with the temperatures swapped} -body {
    pick trim_hot_cold.table
} -result {0 {trim_code_fast = 5} {trim_code_lv = 6}}

test gap-above {a code without a split above the pick does not matter} -body {
    pick trim_gap_above.table
} -result {0 {trim_code_fast = 2} {trim_code_lv = 2}}

# ----------------------------------------------------------------------
# Searches that must fail
# ----------------------------------------------------------------------

test none {no code reaches the target} -body {
    pick trim_none.table
} -result {1 {trim_search: lv mode: no code reaches 130 mV at both temperatures}}

test gap-below {a code without a split below the first that meets} -body {
    pick trim_gap.table
} -result {1 {trim_search: fast mode: code 1 has no split at -40 C}}

test missing-file {a table that does not exist} -body {
    pick trim_absent.table
} -result {1 {trim_search: cannot read trim_absent.table: No such file or directory}}

test missing-temperature {a mode without its hot line} -body {
    pick trim_missing_temp.table
} -result {1 {trim_search: trim_missing_temp.table: no line for lv mode at 85 C}}

test short-line {a line with seven splits} -body {
    pick trim_short_line.table
} -result {1 {trim_search: trim_short_line.table:3: 9 fields, not a mode, a temperature and 8 splits}}

test garbled {a split that is no number} -body {
    pick trim_garbled.table
} -result {1 {trim_search: trim_garbled.table:3: split '14x2.8' is not a number}}

cleanupTests
