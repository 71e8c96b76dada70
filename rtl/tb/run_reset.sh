#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/woosa_search.sv}
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

# name, then parameters of reset_tb
sets=(
    "full_low|INPUTS=1'b0"
    "full_high|INPUTS=1'b1"
    "pair_high|POSITIONS=9'b000010000 CANDIDATES=6'b000011 WAIT_CYCLES=32 INPUTS=1'b1"
)

unknown=0
for entry in "${sets[@]}"; do
    name=${entry%%|*}
    options=()
    for parameter in ${entry#*|}; do
        options+=(-P "reset_tb.$parameter")
    done

    iverilog -g2012 -Wall -s reset_tb "${options[@]}" -o "$work/$name.vvp" "$rtl" "$root/rtl/tb/reset_tb.sv" \
        > "$work/$name.build.log" 2>&1 || { cat "$work/$name.build.log" >&2; exit 1; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || { tail -20 "$work/$name.log" >&2; exit 1; }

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
