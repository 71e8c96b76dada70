#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/woosa_search.sv}
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
source "$root/rtl/tb/icarus.sh"

# name, then parameters of logic_tb
sets=(
    "full_wait16|POSITIONS=9'h1ff CANDIDATES=6'h3f WAIT_CYCLES=16 SEEDED_RUNS=6"
    "full_wait640|POSITIONS=9'h1ff CANDIDATES=6'h3f WAIT_CYCLES=640 SEEDED_RUNS=1"
    "pair|POSITIONS=9'b000010000 CANDIDATES=6'b000011 WAIT_CYCLES=32 SEEDED_RUNS=4"
    "sparse|POSITIONS=9'b100100010 CANDIDATES=6'b101100 WAIT_CYCLES=16 SEEDED_RUNS=4"
)

total_failures=0
total_comparisons=0
total_cycles=0
for entry in "${sets[@]}"; do
    name=${entry%%|*}
    simulate_set logic_tb "$name" "${entry#*|}"

    # a set whose counts are missing has not run
    for figure in failures comparisons cycles; do
        value=$(sed -n "s/^$figure = \([0-9]\+\)$/\1/p" "$work/$name.log")
        [ -n "$value" ] || { echo "$name printed no $figure" >&2; tail -20 "$work/$name.log" >&2; exit 1; }
        eval "total_$figure=\$((total_$figure + value))"
    done
    grep -v '^[a-z]* = ' "$work/$name.log" | grep -v '\$finish called' | head -20 || true
done

echo "comparisons = $total_comparisons"
echo "cycles = $total_cycles"
echo "failures = $total_failures"
