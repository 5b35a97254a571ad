#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
errors=0

# COPIES
prepare() {
    local tree=$scratch/$1
    shift
    mkdir -p "$tree/rtl" "$tree/model" "$tree/bench" "$tree/tests/cases"
    cp "$root/rtl/porvex_cal.sv" "$tree/rtl/"
    cp "$root/model/porvex_model.sv" "$tree/model/"
    cp "$root"/bench/{logic_tb.sv,logic.sh,reset_tb.sv,reset.sh} "$tree/bench/"
    cp "$root"/tests/cases/logic_model_*.tab "$tree/tests/cases/"
    for change in "$@"; do
        (cd "$tree" && patch -p1 -s < "$root/$change") || { echo "FAIL $change does not apply"; errors=$((errors + 1)); }
    done
}

# RUNS
# expect is zero, nonzero or error (the script must exit non-zero)
check() {
    local tree=$1 script=$2 figure=$3 expect=$4 output status value verdict
    output=$(cd "$scratch/$tree" && SIGNOFF_DIR="$scratch/$tree/run_$figure" bash "bench/$script" 2>&1)
    status=$?
    value=$(printf '%s\n' "$output" | sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p")
    case $expect in
        zero)    [ $status -eq 0 ] && [ "$value" = 0 ] ;;
        nonzero) [ $status -eq 0 ] && [ -n "$value" ] && [ "$value" != 0 ] ;;
        error)   [ $status -ne 0 ] ;;
    esac
    if [ $? -eq 0 ]; then verdict=PASS; else verdict=FAIL; errors=$((errors + 1)); fi
    echo "$verdict $tree: $script exit $status, $figure ${value:-missing}, expected $expect"
}

prepare clean
check clean logic.sh failures zero
check clean reset.sh unknown_outputs zero

prepare stalled_search tests/cases/logic_stalled_search.patch
check stalled_search logic.sh failures nonzero

prepare count_not_cleared tests/cases/logic_count_not_cleared.patch
check count_not_cleared logic.sh failures nonzero

prepare nine_period_window tests/faults/nine_period_window.patch
check nine_period_window logic.sh failures nonzero

prepare code_no_reset tests/cases/reset_code_no_reset.patch
check code_no_reset reset.sh unknown_outputs nonzero

# A bench that cannot run must not report a figure
prepare missing_table
rm "$scratch/missing_table/tests/cases/logic_model_high.tab"
check missing_table logic.sh failures error

prepare broken_rtl
echo "module porvex_cal (" >> "$scratch/broken_rtl/rtl/porvex_cal.sv"
check broken_rtl logic.sh failures error
check broken_rtl reset.sh unknown_outputs error

if [ $errors -ne 0 ]; then
    echo "test_logic_benches: $errors failed"
    exit 1
fi
echo "test_logic_benches: all passed"
