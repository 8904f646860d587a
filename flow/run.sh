#!/bin/sh
# ----------------------------------------------------------------------
# run.sh  stock ORFS flow and timing of the sequencer
# ----------------------------------------------------------------------
# Only the figures go to stdout, because signoff reads every line there as
# "name = number". Progress and errors go to stderr, tool output to logs.

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
start=$(date +%s)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Tools
for variable in FLOW_HOME PDK_ROOT; do
    eval value=\${$variable:-}
    [ -n "$value" ] || fail "$variable is not set"
done
for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || fail "$tool is missing"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 "$@"
}

setting() {
    value=$(orfs -s "print-$1" 2> /dev/null | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "ORFS gives no $1"
    echo "$value"
}

# ----------------------------------------------------------------------
# Synthesis to detailed route
# ----------------------------------------------------------------------

echo "flow: ORFS synthesis to detailed route in $work" >&2
if ! orfs route > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "ORFS stopped (log in $work/flow.log)"
fi

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
rules=$(setting RCX_RULES)
[ -f "$results/5_route.odb" ] || fail "no routed database"

# ----------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------
# The DRC report lists one "violation type" entry for each violation and
# is empty when none is left, so the count is checked against the route
# step's metrics as well.

drc_report=$reports/5_route_drc.rpt
metrics=$logs/5_2_route.json
[ -f "$drc_report" ] || fail "no detailed-route DRC report"
[ -f "$metrics" ] || fail "no detailed-route metrics"
listed=$(grep -c "violation type" "$drc_report" || true)
counted=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors":[[:space:]]*\([0-9][0-9]*\),\{0,1\}[[:space:]]*$/\1/p' "$metrics")
case $counted in
    ''|*[!0-9]*) fail "no single DRC count in $metrics" ;;
esac
[ "$listed" -eq "$counted" ] ||
    fail "DRC report lists $listed violations, metrics count $counted"

# ----------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------

for corner in slow fast lv; do
    liberty=$(setting "$(echo "$corner" | tr '[:lower:]' '[:upper:]')_LIB_FILES")
    figures=$work/timing_$corner.txt
    rm -f "$figures"
    if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty \
        TIMING_ODB=$results/5_route.odb TIMING_SDC=$root/flow/sequencer.sdc \
        TIMING_RULES=$rules TIMING_FIGURES=$figures \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" \
        > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        fail "timing at the $corner corner stopped (log in $work/timing_$corner.log)"
    fi
    grep "^timing:" "$work/timing_$corner.log" >&2 || true
    [ -f "$figures" ] || fail "timing at the $corner corner wrote no figures"
done

slack_slow=$(sed -n 's/^slack_slow_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/timing_slow.txt")
slack_fast=$(sed -n 's/^slack_fast_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/timing_fast.txt")
clock_to_output=$(sed -n 's/^clk_to_out_slow_ns = \([0-9][0-9.]*\)$/\1/p' "$work/timing_slow.txt")
clock_to_output_lv=$(sed -n 's/^clk_to_out_lv_ns = \([0-9][0-9.]*\)$/\1/p' "$work/timing_lv.txt")
hold_lv=$(sed -n 's/^hold_lv_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/timing_lv.txt")
setup_lv=$(sed -n 's/^setup_lv_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/timing_lv.txt")
recovery_lv=$(sed -n 's/^recovery_lv_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/timing_lv.txt")
clear_skew=$(sed -n 's/^clear_skew_slow_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/timing_slow.txt")
[ -n "$slack_slow" ] || fail "no slow-corner slack"
[ -n "$slack_fast" ] || fail "no fast-corner slack"
[ -n "$clock_to_output" ] || fail "no slow-corner clock to output"
[ -n "$clock_to_output_lv" ] || fail "no low-voltage clock to output"
[ -n "$hold_lv" ] || fail "no low-voltage hold slack"
[ -n "$setup_lv" ] || fail "no low-voltage register setup slack"
[ -n "$recovery_lv" ] || fail "no low-voltage recovery slack"
[ -n "$clear_skew" ] || fail "no slow-corner clear skew"

# ----------------------------------------------------------------------
# Figures and run time
# ----------------------------------------------------------------------

echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "route_violations = $counted"
echo "clk_to_out_slow_ns = $clock_to_output"
echo "clk_to_out_lv_ns = $clock_to_output_lv"
echo "hold_lv_ns = $hold_lv"
echo "setup_lv_ns = $setup_lv"
echo "recovery_lv_ns = $recovery_lv"
echo "clear_skew_slow_ns = $clear_skew"

# The second line of times holds the user and system time of the tools.
wall=$(( $(date +%s) - start ))
times > "$work/times.txt"
cpu=$(awk 'NR == 2 {
    total = 0
    for (field = 1; field <= 2; field++) {
        split($field, part, "m")
        total += part[1] * 60 + part[2]
    }
    printf "%.0f", total
}' "$work/times.txt")
[ -n "$cpu" ] || fail "no CPU time from times"
echo "flow: CPU time $cpu s, wall time $wall s" | tee "$work/run_time.txt" >&2
