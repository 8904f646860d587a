# ----------------------------------------------------------------------
# measure_pattern.test  pattern measurement on synthetic waveforms
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set measure [file join $root benches measure_pattern.tcl]
set cases   [file join $root tests cases]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Returns the exit status, standard output and standard error of one run.
# The input paths in the error text are replaced by "vectors" and
# "waveform" so that the expected messages do not depend on the checkout.
proc run {vectors waveform} {
    global measure cases

    set vectors  [file join $cases $vectors]
    set waveform [file join $cases $waveform]

    lassign [chan pipe] errorRead errorWrite
    set failed [catch {
        exec [info nameofexecutable] $measure $vectors $waveform 2>@ $errorWrite
    } output options]
    close $errorWrite
    set message [string trimright [read $errorRead] \n]
    close $errorRead

    set status 0
    if {$failed} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $errorCode 2]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    set message [string map [list $vectors vectors $waveform waveform] $message]
    return [list $status $output $message]
}

proc figures {vectors waveform} {
    lassign [run $vectors $waveform] status output message
    if {$status != 0} {
        error "exit status $status: $message"
    }
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

# The expected result is a value and a relative tolerance.
proc withinTolerance {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch within withinTolerance

# ----------------------------------------------------------------------
# Bit errors
# ----------------------------------------------------------------------

test errors-1.1 {clean pattern} -body {
    figures clean.vec clean.data
} -result {bit_errors = 0
split_mv = 150
split_0_mv = 150
split_1_mv = 150
tail_split_mv = 100
latch_split_mv = 40
latch_ratio_pct = 40
access_ns = 2.5
energy_pj = 36
bl_min_mv = 1500
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3727.78
latch_min_pct = 100
reads_timed = 2}

test errors-1.2 {wrong bits on reads, one and then two} -body {
    figure [figures wrong_read.vec wrong_read.data] bit_errors
} -result 3

test errors-1.3 {two output bits moving during a write} -body {
    figure [figures write_disturb.vec write_disturb.data] bit_errors
} -result 2

test errors-1.3a {two outputs moving past the next clock edge, inside the write's strobes} -body {
    figure [figures write_disturb_strobed.vec write_disturb_strobed.data] bit_errors
} -result 2

test errors-1.4 {stray word lines in a write, a no-op and a read} -body {
    figure [figures stray_wordline.vec stray_wordline.data] bit_errors
} -result 4

test errors-1.5 {selected word line not raised in a write and a read} -body {
    figure [figures missing_wordline.vec missing_wordline.data] bit_errors
} -result 2

test errors-1.6 {faults in reset cycles are not counted} -body {
    figure [figures reset_ignored.vec reset_ignored.data] bit_errors
} -result 0

test errors-1.7 {every kind of fault in one pattern} -body {
    figures errors.vec errors.data
} -result {bit_errors = 7
bl_min_mv = 1500
latch_min_pct = 100
reads_timed = 0}

# ----------------------------------------------------------------------
# Access time
# ----------------------------------------------------------------------

# CLK ramps over 0.4 ns and DOUT over 0.8 ns, both centred on their
# VDD/2 crossings, so a measurement taken from the ramp starts would read
# 0.2 ns long. The slowest bit crosses 3.1 ns after CLK.
test access-2.1 {slowest output at a known delay} -body {
    figure [figures delay.vec delay.data] access_ns
} -match within -result {3.1 0.02}

test access-2.2 {known delay at 1.62 V, all figures} -body {
    figures delay.vec delay.data
} -result {bit_errors = 0
split_mv = 150
split_0_mv = 150
tail_split_mv = 100
latch_split_mv = 40
latch_ratio_pct = 40
access_ns = 3.1
energy_pj = 32.4
bl_min_mv = 1320
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3725.31
reads_timed = 1}

# ----------------------------------------------------------------------
# Swapped edges and signs
# ----------------------------------------------------------------------

# Output bit 2 is inverted, so it rises on the timed read that expects it
# to fall. Both reads count an error and the access time is left out.
test swap-3.1 {output bit moving the wrong way} -body {
    figures inverted_dout.vec inverted_dout.data
} -result {bit_errors = 2
split_mv = 150
split_0_mv = 150
split_1_mv = 150
tail_split_mv = 100
latch_split_mv = 40
latch_ratio_pct = 40
energy_pj = 36
bl_min_mv = 1500
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3727.78
reads_timed = 1}

# The split of bit 6, a read of 0, leans the wrong way at both SAE
# levels, so no latch ratio can be formed and none is printed.
test swap-3.2 {data lines of bit 6 swapped} -body {
    figures swapped_split.vec swapped_split.data
} -result {bit_errors = 0
split_mv = -150
split_0_mv = -150
split_1_mv = 150
tail_split_mv = -100
latch_split_mv = 40
access_ns = 2.5
energy_pj = 36
bl_min_mv = 1500
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3727.78
reads_timed = 1}

test swap-3.3 {missing CLK rising edge} -body {
    run missing_edge.vec missing_edge.data
} -result {1 {} {measure_pattern: 2 rising clock edges for 3 cycles in the vector file}}

test swap-3.4 {extra CLK rising edge} -body {
    run extra_edge.vec extra_edge.data
} -result {1 {} {measure_pattern: 4 rising clock edges for 3 cycles in the vector file}}

# ----------------------------------------------------------------------
# Worst case over reads
# ----------------------------------------------------------------------

# The slow read has the larger split, so both figures must come from
# different reads.
test worst-4.1 {slow read first} -body {
    figures slow_first.vec slow_first.data
} -result {bit_errors = 0
split_mv = 120
split_0_mv = 120
split_1_mv = 120
tail_split_mv = 100
latch_split_mv = 40
latch_ratio_pct = 40
access_ns = 2.9
energy_pj = 36
bl_min_mv = 1500
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3727.78
reads_timed = 2}

test worst-4.2 {slow read last} -body {
    figures slow_last.vec slow_last.data
} -result {bit_errors = 0
split_mv = 120
split_0_mv = 120
split_1_mv = 120
tail_split_mv = 100
latch_split_mv = 40
latch_ratio_pct = 40
access_ns = 2.9
energy_pj = 36
bl_min_mv = 1500
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3727.78
reads_timed = 2}

# ----------------------------------------------------------------------
# Damaged waveforms
# ----------------------------------------------------------------------

test damaged-5.1 {missing column} -body {
    run clean.vec missing_column.data
} -result {1 {} {measure_pattern: waveform: column 'sae' is missing}}

test damaged-5.2 {value that is not a number} -body {
    run clean.vec not_a_number.data
} -result {1 {} {measure_pattern: waveform:23: a value is not a number}}

test damaged-5.3 {short row} -body {
    run clean.vec short_row.data
} -result {1 {} {measure_pattern: waveform:23: 93 values for 94 columns}}

test damaged-5.6 {missing replica word line column} -body {
    run clean.vec missing_rwl.data
} -result {1 {} {measure_pattern: waveform: column 'rwl' is missing}}

test damaged-5.7 {missing latch node column} -body {
    run clean.vec missing_latch.data
} -result {1 {} {measure_pattern: waveform: column 'qn5' is missing}}

test damaged-5.8 {latch node value that is not a number} -body {
    run clean.vec garbled_latch.data
} -result {1 {} {measure_pattern: waveform:23: a value is not a number}}

test damaged-5.9 {missing latch node column} -body {
    run clean.vec missing_q.data
} -result {1 {} {measure_pattern: waveform: column 'q2' is missing}}

test damaged-5.10 {missing data line column} -body {
    run clean.vec missing_dlb.data
} -result {1 {} {measure_pattern: waveform: column 'dlb7' is missing}}

test damaged-5.11 {garbled Q_N value} -body {
    run clean.vec garbled_qn.data
} -result {1 {} {measure_pattern: waveform:23: a value is not a number}}

test damaged-5.12 {no waveform file} -body {
    run clean.vec no_such.data
} -result {1 {} {measure_pattern: couldn't open "waveform": no such file or directory}}

test damaged-5.4 {no header and no rows} -body {
    run clean.vec empty.data
} -result {1 {} {measure_pattern: waveform: empty waveform}}

# Every generated file carries a comment line, so the zero-byte file is
# made here.
test damaged-5.5 {zero-byte file} -setup {
    close [file tempfile emptyPath]
} -body {
    run clean.vec $emptyPath
} -cleanup {
    file delete $emptyPath
} -result {1 {} {measure_pattern: waveform: empty waveform}}

# ----------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------

# A constant 3 mA from 1.8 V over a 12 ns period
test energy-6.1 {constant supply power per timed read} -body {
    figure [figures energy.vec energy.data] energy_pj
} -match within -result [list [expr {3e-3 * 1.8 * 12e-9 * 1e12}] 0.01]

test energy-6.2 {constant supply power, all figures} -body {
    figures energy.vec energy.data
} -result {bit_errors = 0
split_mv = 150
split_0_mv = 150
split_1_mv = 150
tail_split_mv = 100
latch_split_mv = 40
latch_ratio_pct = 40
access_ns = 2.5
energy_pj = 64.8
bl_min_mv = 1500
wl_open_ns = 5.8
rwl_lead_ps = 150
row_end_ps = 4727.78
reads_timed = 2}

# ----------------------------------------------------------------------
# Word-line open time
# ----------------------------------------------------------------------

# The selected word line crosses VDD/2 0.4 ns after CLK and falls 6.3 ns
# later in one timed read, 3.1 ns in the other.
test wlopen-7.1 {longest opening first} -body {
    figure [figures wl_long_first.vec wl_long_first.data] wl_open_ns
} -match within -result {6.3 0.005}

test wlopen-7.2 {longest opening last} -body {
    figure [figures wl_long_last.vec wl_long_last.data] wl_open_ns
} -match within -result {6.3 0.005}

test wlopen-7.3 {an untimed read's opening does not count} -body {
    figure [figures wl_untimed.vec wl_untimed.data] wl_open_ns
} -match within -result {2.6 0.005}

# 10 ns period: 0.4 ns after CLK to 0.2 ns past the middle
test wlopen-7.4 {clean pattern} -body {
    figure [figures clean.vec clean.data] wl_open_ns
} -match within -result {4.8 0.005}

# ----------------------------------------------------------------------
# Bitline low point
# ----------------------------------------------------------------------

# The deepest bitline, 1.8 - 0.62 V, is in an untimed read, before or
# after the timed one (1.8 - 0.31 V); a write after them drives its
# bitlines to 0 and does not count.
test blmin-8.1 {deepest bitline in an untimed read, first} -body {
    figure [figures bl_deep_first.vec bl_deep_first.data] bl_min_mv
} -match within -result {1180 0.001}

test blmin-8.2 {deepest bitline in an untimed read, last} -body {
    figure [figures bl_deep_last.vec bl_deep_last.data] bl_min_mv
} -match within -result {1180 0.001}

# ----------------------------------------------------------------------
# Sense-amplifier latch nodes in writes
# ----------------------------------------------------------------------

# At 1.62 V, Q_N of bit 3 dips to 1.2 V in one write and Q of bit 6 to
# 1.5 V in another: 1.2 / 1.62 = 74.07 %. The reads in between resolve
# a latch node of every bit to 0, which does not count.
test latch-9.1 {lowest latch node in the first write} -body {
    figure [figures latch_low_first.vec latch_low_first.data] latch_min_pct
} -match within -result [list [expr {100 * 1.2 / 1.62}] 0.001]

test latch-9.2 {lowest latch node in the last write} -body {
    figure [figures latch_low_last.vec latch_low_last.data] latch_min_pct
} -match within -result [list [expr {100 * 1.2 / 1.62}] 0.001]

test latch-9.3 {latch nodes held at the supply} -body {
    figure [figures clean.vec clean.data] latch_min_pct
} -result 100

test latch-9.4 {no write, no figure} -body {
    regexp {latch_min_pct} [figures delay.vec delay.data]
} -result 0

# Every event but the clock comes 3 ns after the clock's edge. The write's
# dip to 1.2 V lies 0.5 ns past the next clock edge, inside the write's
# strobes, and each read's latch node lies inside the read's own. Access
# counts from the clock: 3 + 2.5 ns.
test latch-9.5 {windows that follow the strobes} -body {
    figures latch_strobed.vec latch_strobed.data
} -result {bit_errors = 0
split_mv = 150
split_0_mv = 150
split_1_mv = 150
tail_split_mv = 100
latch_split_mv = 40
latch_ratio_pct = 40
access_ns = 5.5
energy_pj = 32.4
bl_min_mv = 1320
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3725.31
latch_min_pct = 74.0741
reads_timed = 1}

test latch-9.6 {vector file without the strobe line} -body {
    run no_strobe.vec clean.data
} -result {1 {} {measure_pattern: vectors:3: expected 'strobe_ns <number>', got 'W  0 55 -'}}

test latch-9.7 {negative strobe delay} -body {
    run negative_strobe.vec clean.data
} -result {1 {} {measure_pattern: vectors:3: expected 'strobe_ns <number>', got 'strobe_ns -1'}}

# ----------------------------------------------------------------------
# Replica word-line lead
# ----------------------------------------------------------------------

# The replica word line crosses VDD/2 320 ps before the word line in one
# timed read and 90 ps in the other.
test rwl-10.1 {largest lead first} -body {
    figure [figures rwl_lead_first.vec rwl_lead_first.data] rwl_lead_ps
} -match within -result {320 0.005}

test rwl-10.2 {largest lead last} -body {
    figure [figures rwl_lead_last.vec rwl_lead_last.data] rwl_lead_ps
} -match within -result {320 0.005}

# The timed read's replica lags by 250 ps; the untimed read's 500 ps lead
# does not count.
test rwl-10.3 {replica lagging reads negative} -body {
    figure [figures rwl_lag.vec rwl_lag.data] rwl_lead_ps
} -match within -result {-250 0.005}

# ----------------------------------------------------------------------
# Row end
# ----------------------------------------------------------------------

# SAE crosses half the supply 1.5 ns after the edge, and the row of
# A[4:1] falls below 0.4 V 127.8 ps after it in one timed read and
# 72.2 ps before it in the other. The untimed read's row ends 1.9 ns late.
test rowend-11.1 {latest row end first} -body {
    figure [figures row_end_late_first.vec row_end_late_first.data] row_end_ps
} -match within -result {127.778 0.001}

test rowend-11.2 {latest row end last} -body {
    figure [figures row_end_late_last.vec row_end_late_last.data] row_end_ps
} -match within -result {127.778 0.001}

test rowend-11.3 {rows closed before SAE read negative} -body {
    figure [figures row_end_early.vec row_end_early.data] row_end_ps
} -match within -result {-72.2222 0.001}

# A 1 ns fall: 0.4 V lies 277.8 ps past the half-supply crossing, and
# the rising edge passes 0.4 V long before SAE.
test rowend-11.4 {slow fall judged at 0.4 V} -body {
    figure [figures row_end_slow.vec row_end_slow.data] row_end_ps
} -match within -result {677.778 0.001}

test rowend-11.5 {row that never falls below 0.4 V gives no figure} -body {
    figures row_end_open.vec row_end_open.data
} -result {bit_errors = 0
split_mv = 150
split_0_mv = 150
split_1_mv = 150
tail_split_mv = 100
latch_split_mv = 40
latch_ratio_pct = 40
access_ns = 2.5
energy_pj = 36
bl_min_mv = 1500
wl_open_ns = 4.825
rwl_lead_ps = 150
reads_timed = 1}

# ----------------------------------------------------------------------
# Read splits and latch nodes
# ----------------------------------------------------------------------

# At 1.62 V SAE rises over 1 ns and passes 0.5 V 191.4 ps before VDD/2.
# The timed read of 0x0F gives the reads of 1 their smallest split on bit
# 1 and the reads of 0 theirs on bit 5. As the tail starts, bit 1 has the
# smallest data-line split (90 mV) and bit 5 the smallest latch split
# (26 mV, 20 % of its 130 mV). Taken at VDD/2 the latch split would read
# 52 mV and the tail split 130 mV; taken on SAE's fall every split would
# read 1620 mV. The untimed read's 50 mV splits do not count.
test read-12.1 {known splits of each kind} -body {
    figures read_known.vec read_known.data
} -result {bit_errors = 0
split_mv = 130
split_0_mv = 190
split_1_mv = 130
tail_split_mv = 90
latch_split_mv = 26
latch_ratio_pct = 20
access_ns = 2.5
energy_pj = 32.4
bl_min_mv = 1320
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3725.31
reads_timed = 1}

test read-12.2 {latch nodes of one bit swapped} -body {
    set output [figures latch_swapped.vec latch_swapped.data]
    list [figure $output tail_split_mv] [figure $output latch_split_mv] \
        [figure $output latch_ratio_pct]
} -result {100 -40 -40}

# Read of 0x0F: reads of 1 down to 130 mV, 90 mV as the tail starts, the
# latch split down to 27 mV (30 %). Read of 0xF0: reads of 0 down to
# 140 mV, 120 mV as the tail starts and 30 mV on the latch (25 %).
test read-12.3 {smallest splits, read of 0x0F first} -body {
    figures read_worst_first.vec read_worst_first.data
} -result {bit_errors = 0
split_mv = 130
split_0_mv = 140
split_1_mv = 130
tail_split_mv = 90
latch_split_mv = 27
latch_ratio_pct = 25
access_ns = 2.5
energy_pj = 36
bl_min_mv = 1500
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3727.78
reads_timed = 2}

test read-12.4 {smallest splits, read of 0x0F last} -body {
    figures read_worst_last.vec read_worst_last.data
} -result {bit_errors = 0
split_mv = 130
split_0_mv = 140
split_1_mv = 130
tail_split_mv = 90
latch_split_mv = 27
latch_ratio_pct = 25
access_ns = 2.5
energy_pj = 36
bl_min_mv = 1500
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3727.78
reads_timed = 2}

# SAE idles at 0.6 V and rises from there, so it crosses VDD/2 25 ps
# early and never rises through 0.5 V: the tail figures are left out.
test read-12.5 {SAE never rising through 0.5 V} -body {
    figures tail_unreached.vec tail_unreached.data
} -result {bit_errors = 0
split_mv = 146.25
split_0_mv = 146.25
split_1_mv = 146.25
access_ns = 2.5
energy_pj = 36
bl_min_mv = 1500
wl_open_ns = 4.8
rwl_lead_ps = 150
row_end_ps = 3752.78
reads_timed = 1}

# A timed read of 0x00 has no read of 1 to judge.
test read-12.6 {no read of 1, no split of 1} -body {
    regexp {split_1_mv} [figures delay.vec delay.data]
} -result 0

cleanupTests
