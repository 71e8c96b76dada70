# sourced by the testbench runners, which set root, rtl and work

# compiles testbench $1 with the parameter list $3 and runs it; the log is $work/$2.log
simulate_set() {
    local top=$1 name=$2 options=()
    for parameter in $3; do
        options+=(-P "$top.$parameter")
    done

    iverilog -g2012 -Wall -s "$top" "${options[@]}" -o "$work/$name.vvp" "$rtl" "$root/rtl/tb/$top.sv" \
        > "$work/$name.build.log" 2>&1 || { cat "$work/$name.build.log" >&2; exit 1; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || { tail -20 "$work/$name.log" >&2; exit 1; }
}
