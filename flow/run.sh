#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/woosa_search/base
logs=$work/logs/sky130hd/woosa_search/base

# a fresh work folder, so that no stale result is timed
rm -rf "$work"
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        > "$work/make.log" 2>&1; then
    tail -40 "$work/make.log" >&2
    echo "flow failed, see $work/make.log" >&2
    exit 1
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# violations left by the last detailed route iteration
route_drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json")

# final database at both corners, with the derate of the SDC
cat > "$work/final_timing.tcl" <<'TCL'
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack $min_max -corner $corner]
        # an unconstrained design reports an infinite slack
        if {abs($slack) > 1e6} { error "no $check path at $corner" }
        puts "${check}_slack_${corner}_ns = [format %.4f $slack]"
    }
}
puts "antenna_nets = [check_antennas]"
TCL
FLOW_RESULTS=$results FLOW_SDC=$root/flow/woosa_search.sdc \
    openroad -no_init -threads 2 -exit "$work/final_timing.tcl" > "$work/final_timing.log" 2>&1 \
    || { tail -20 "$work/final_timing.log" >&2; exit 1; }

figures=$(grep -E '^[a-z_]+ = -?[0-9.]+$' "$work/final_timing.log" || true)
echo "$figures"
echo "route_drc = $route_drc"
[[ $route_drc =~ ^[0-9]+$ ]] || { echo "route violations unreadable: $route_drc" >&2; exit 1; }
for name in setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns antenna_nets; do
    grep -q "^$name = " <<< "$figures" || { echo "$name was not reported" >&2; exit 1; }
done

value() { sed -n "s/^$1 = //p" <<< "$figures"; }
awk -v a="$(value setup_slack_slow_ns)" -v b="$(value setup_slack_fast_ns)" \
    'BEGIN { printf "setup_slack_ns = %.4f\n", a < b ? a : b }'
awk -v a="$(value hold_slack_slow_ns)" -v b="$(value hold_slack_fast_ns)" \
    'BEGIN { printf "hold_slack_ns = %.4f\n", a < b ? a : b }'
echo "violations = $((route_drc + $(value antenna_nets)))"
