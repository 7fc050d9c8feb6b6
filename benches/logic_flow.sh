#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_flow.sh  Stock OpenROAD flow and routed slack of lo_cal
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-${1:-}}
if [ -z "$work" ]; then
    echo "usage: benches/logic_flow.sh WORK_DIR (or set SIGNOFF_DIR)" >&2
    exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

export TMPDIR=/tmp
fail() { echo "logic_flow: $*" >&2; exit 1; }
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow scripts under $flow_home"

# ---------------------------------------------------------------- flow
# The flow starts from an empty folder every time, so it reads the RTL as it
# stands now and no stale result survives a failed step.
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
orfs=(make --no-print-directory --file="$flow_home/Makefile"
      FLOW_HOME="$flow_home"
      DESIGN_CONFIG="$root/flow/lo_cal/config.mk"
      WORK_HOME="$work/orfs"
      NUM_CORES=2)

logs=$work/orfs/logs/ihp-sg13g2/lo_cal/base
results=$work/orfs/results/ihp-sg13g2/lo_cal/base

cd "$work"
"${orfs[@]}" "$logs/6_report.log" "$results/6_final.sdc" >"$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }
for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# ---------------------------------------------------------------- routed timing
# Both corners share the extracted SPEF. The derates are set again here
# because they must hold in these figures whatever the written SDC kept.
cat >"$work/figures.tcl" <<'EOF'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -violators

foreach corner $::env(CORNERS) {
    puts [format "corner %-4s setup %7.3f ns  hold %7.3f ns" $corner \
        [sta::worst_slack -corner $corner -max] [sta::worst_slack -corner $corner -min]]
}
puts [format "figure setup %.4f" [sta::worst_slack -max]]
puts [format "figure hold %.4f"  [sta::worst_slack -min]]
EOF
"${orfs[@]}" run RUN_SCRIPT="$work/figures.tcl" RUN_LOG_NAME_STEM=figures \
    >"$work/timing.log" 2>&1 \
    || { tail -n 30 "$work/timing.log" >&2; fail "the timing run failed, see $work/timing.log"; }

number='-?[0-9]+(\.[0-9]+)?'
setup=$(sed -nE "s/^figure setup ($number)\$/\1/p" "$work/timing.log")
hold=$(sed -nE "s/^figure hold ($number)\$/\1/p" "$work/timing.log")
[ "$(wc -w <<<"$setup")" = 1 ] || fail "no setup slack in $work/timing.log"
[ "$(wc -w <<<"$hold")" = 1 ]  || fail "no hold slack in $work/timing.log"
awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s > -1e3 && s < 1e3 && h > -1e3 && h < 1e3) }' \
    || fail "slack out of range (setup $setup, hold $hold): a clock is missing"
grep -E '^corner ' "$work/timing.log" >&2 || fail "no slack by corner in $work/timing.log"

# ---------------------------------------------------------------- route violations
# The detailed router prints its count after every pass; the last one stands.
violations=$(sed -nE 's/.*Number of violations = ([0-9]+)\.?$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
