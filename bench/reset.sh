#!/usr/bin/env bash
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

iverilog -g2012 -o "$work/reset_tb.vvp" -s reset_tb \
    "$root/rtl/porvex_cal.sv" "$root/bench/reset_tb.sv" > "$work/reset_compile.log" 2>&1
if [ $? -ne 0 ]; then
    cat "$work/reset_compile.log"
    echo "reset.sh: compilation failed" >&2
    exit 1
fi

(cd "$work" && vvp -n reset_tb.vvp > reset.log 2>&1)
status=$?
result=$(grep -cE '^unknown_outputs = [0-9]+$' "$work/reset.log")
if [ $status -ne 0 ] || [ "$result" -ne 1 ]; then
    tail -20 "$work/reset.log"
    echo "reset.sh: simulation failed (vvp status $status)" >&2
    exit 1
fi
grep -E '^reset_tb: ' "$work/reset.log"
grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log"
