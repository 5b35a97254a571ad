#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
results=$work/results/sky130hd/porvex_cal/base
reports=$work/reports/sky130hd/porvex_cal/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "flow: $*" >&2; exit 1; }

figure() {
    local value
    value=$(awk -v name="$2" '$1 == "figure" && $2 == name { print $3 }' "$work/report_$1.log")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 in $work/report_$1.log"
    echo "$value"
}

lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

# FLOW
# Every run starts clean, so the RTL and SDC are read afresh. make runs in the work
# folder because the final report writes a scratch file in its own folder.
for folder in logs objects reports results; do
    rm -rf "${work:?}/$folder/sky130hd/porvex_cal"
done
mkdir -p "$work"
(cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1 ||
    { tail -30 "$work/flow.log" >&2; fail "ORFS stopped, see $work/flow.log"; }

# CORNERS
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    FLOW_RESULTS=$results FLOW_LIBERTY=$lib FLOW_SDC=$root/flow/porvex_cal.sdc \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" \
        > "$work/report_$corner.log" 2>&1 ||
        { tail -20 "$work/report_$corner.log" >&2; fail "timing at $corner failed"; }
done

# ROUTING
[[ -f $reports/5_route_drc.rpt ]] || fail "no detailed-route report in $reports"
violations=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
[[ $violations =~ ^[0-9]+$ ]] || fail "cannot read $reports/5_route_drc.rpt"

# FIGURES
declare -A figures
for corner in slow fast; do
    for name in setup hold area core_area; do
        figures[$corner.$name]=$(figure "$corner" "$name")
    done
done
echo "setup_slack_ns = $(lower "${figures[slow.setup]}" "${figures[fast.setup]}")"
echo "hold_slack_ns = $(lower "${figures[slow.hold]}" "${figures[fast.hold]}")"
echo "fast_setup_slack_ns = ${figures[fast.setup]}"
echo "route_violations = $violations"
echo "area_um2 = ${figures[slow.area]}"
echo "core_area_um2 = ${figures[slow.core_area]}"
