#!/usr/bin/env bash
# Takes the clock generator through the stock OpenROAD flow and prints its violations and slack, from the project root.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/clock_flow}
config=$root/flow/clock_gen/config.mk
sdc=$root/flow/clock_gen/constraint.sdc
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rc_dir=$PDK_ROOT/sky130A/libs.tech/openlane

fail() {
    echo "clock_flow: $*" >&2
    exit 1
}

# flow, always from scratch
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
results=$work/results/sky130hd/clock_gen/base
reports=$work/reports/sky130hd/clock_gen/base
logs=$work/logs/sky130hd/clock_gen/base

# Yosys's abc can hang under a long TMPDIR where TERM is unset.
export TMPDIR=/tmp
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
        NUM_CORES=2 finish) >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "clock_flow: flow took $((SECONDS - start)) s, log in $work/flow.log" >&2
[[ -s $results/6_final.odb ]] || fail "no 6_final.odb"

# routing violations
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "no detailed route report"
drc=$(grep -c 'violation type' "$drc_report" || true)
[[ -f $logs/5_2_route.json ]] || fail "no router metrics"
drc_metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$logs/5_2_route.json")
[[ $drc_metric =~ ^[0-9]+$ ]] || fail "no DRC count in 5_2_route.json"
# a count of 0 from a report in another format would otherwise pass
((drc == drc_metric)) || fail "route report lists $drc violations, the router's metric $drc_metric"

# timing and antennas on the final database
cat >"$work/report.tcl" <<'EOF'
read_liberty $::env(CLOCK_FLOW_LIB)
read_db $::env(CLOCK_FLOW_ODB)
read_sdc $::env(CLOCK_FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CLOCK_FLOW_RC)

# unconstrained endpoints or unclocked registers
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if { [string trim $problems] ne "" } {
  puts $problems
  error "check_setup is not clean"
}

set report $::env(CLOCK_FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $report

puts "figure setup_ns [worst_slack -max]"
puts "figure hold_ns [worst_slack -min]"
puts "figure antennas [check_antennas]"
exit 0
EOF

corner_figures() {
    local corner=$1 lib=$2 rc=$3 output
    output=$(CLOCK_FLOW_LIB=$lib_dir/$lib CLOCK_FLOW_RC=$rc_dir/$rc CLOCK_FLOW_ODB=$results/6_final.odb \
        CLOCK_FLOW_SDC=$sdc CLOCK_FLOW_REPORT=$work/timing_$corner.rpt \
        openroad -exit -no_init -no_splash "$work/report.tcl" 2>&1) || {
        echo "$output" >&2
        fail "the $corner timing report failed"
    }
    echo "$output" >"$work/timing_$corner.log"
    grep '^figure ' <<<"$output" || true
}

slow=$(corner_figures slow sky130_fd_sc_hd__ss_n40C_1v60.lib rules.openrcx.sky130A.max.calibre)
fast=$(corner_figures fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre)

# one figure from a corner's report; a missing or infinite one fails
figure() {
    local value
    value=$(awk -v name="$2" '$2 == name { print $3 }' <<<"$1")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 figure"
    awk -v x="$value" 'BEGIN { exit !(x > -1e3 && x < 1e3) }' || fail "$2 is $value, no path was timed"
    echo "$value"
}

setup_slow=$(figure "$slow" setup_ns)
hold_slow=$(figure "$slow" hold_ns)
setup_fast=$(figure "$fast" setup_ns)
hold_fast=$(figure "$fast" hold_ns)
antennas=$(figure "$slow" antennas)
[[ $antennas =~ ^[0-9]+$ ]] || fail "antenna count is $antennas"

least() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", (a < b ? a : b) }'
}

echo "violations = $((drc + antennas))"
echo "slack_slow_ns = $(least "$setup_slow" "$hold_slow")"
echo "slack_fast_ns = $(least "$setup_fast" "$hold_fast")"
