#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/woosa_search.sv}
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"
source "$root/rtl/tb/icarus.sh"

# name, then parameters of reset_tb
sets=(
    "full_low|INPUTS=1'b0"
    "full_high|INPUTS=1'b1"
    "pair_high|POSITIONS=9'b000010000 CANDIDATES=6'b000011 WAIT_CYCLES=32 INPUTS=1'b1"
)

unknown=0
for entry in "${sets[@]}"; do
    name=${entry%%|*}
    simulate_set reset_tb "$name" "${entry#*|}"

    for figure in at_power_up during_reset after_reset; do
        value=$(sed -n "s/^unknown_$figure = \([0-9]\+\)$/\1/p" "$work/$name.log")
        [ -n "$value" ] || { echo "$name printed no unknown_$figure" >&2; exit 1; }
        declare "$figure=$value"
    done

    # outputs that are known before any reset would make the test prove nothing
    if [ "$at_power_up" -eq 0 ]; then
        echo "$name: no output is unknown at power-up" >&2
        exit 1
    fi
    echo "${name}_unknown_at_power_up = $at_power_up"
    unknown=$((unknown + during_reset + after_reset))
done

echo "unknown_outputs = $unknown"
