#!/usr/bin/env bash
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cp "$root"/tests/cases/logic_model_*.tab "$work/" || exit 1

iverilog -g2012 -o "$work/logic_tb.vvp" -s logic_tb \
    "$root/rtl/porvex_cal.sv" "$root/model/porvex_model.sv" "$root/bench/logic_tb.sv" \
    > "$work/logic_compile.log" 2>&1
if [ $? -ne 0 ]; then
    cat "$work/logic_compile.log"
    echo "logic.sh: compilation failed" >&2
    exit 1
fi

(cd "$work" && vvp -n logic_tb.vvp > logic.log 2>&1)
status=$?
grep -E '^logic_tb: FAIL|^done_us = ' "$work/logic.log"

# Exactly one failure count, from a run that ended by itself
result=$(grep -cE '^failures = [0-9]+$' "$work/logic.log")
if [ $status -ne 0 ] || [ "$result" -ne 1 ]; then
    tail -20 "$work/logic.log"
    echo "logic.sh: simulation failed (vvp status $status)" >&2
    exit 1
fi
grep -E '^failures = [0-9]+$' "$work/logic.log"
