#!/usr/bin/env bash
# bench.sh -- command bench `flow` (rows flow_route, setup_slow, hold_slow, setup_fast, hold_fast;
# no corners: the flow times its slow and fast corners itself). Reads the routed SAR that
# `make flow` (flow/run.sh) leaves in build/flow and prints, as `name = number`:
#   route_violations (DRC markers + antenna violations), setup/hold_slack_slow/fast_ns,
#   cells, cell_area_um2, die_w_um, die_h_um, flow_run_s (the flow's wall time).
# Exits non-zero when a file is missing, a tool fails or a figure is missing. SINTAP_FLOW_DIR
# points it at another flow folder (the tests' garbled cases).
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
command -v openroad >/dev/null || { echo "bench.sh: openroad not found" >&2; exit 1; }
flow_dir="${SINTAP_FLOW_DIR:-$root/build/flow}"
res="$flow_dir/results/ihp-sg13g2/sar_cal/base"
for f in 6_final.odb 6_final.spef; do
    [[ -s "$res/$f" ]] || { echo "bench.sh: $res/$f missing: run make flow" >&2; exit 1; }
done
[[ -s "$flow_dir/run_s.txt" ]] || { echo "bench.sh: $flow_dir/run_s.txt missing" >&2; exit 1; }
lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"
out="${SIGNOFF_DIR:-$flow_dir/bench}"
mkdir -p "$out"
export FLOW_RESULTS="$res" FLOW_SDC="$root/flow/constraint.sdc" FLOW_OUT="$out"

status=0
# run NAME SCRIPT FIGURE...: one openroad session, its log kept, each figure line checked
run() {
    local name=$1 script=$2
    shift 2
    local log="$out/$name.log"
    if ! openroad -no_init -exit "$root/flow/$script" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "bench.sh: openroad failed on $script ($name)" >&2
        status=1
        return
    fi
    local fig line
    for fig in "$@"; do
        line=$(grep -E "^$fig = -?[0-9.]+$" "$log" | tail -n 1 || true)
        if [[ -z "$line" ]]; then
            echo "bench.sh: '$fig = N' missing from $log" >&2
            status=1
        else
            echo "$line"
        fi
    done
}

FLOW_CORNER=slow FLOW_LIB="$lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
    run timing_slow timing.tcl setup_slack_slow_ns hold_slack_slow_ns
FLOW_CORNER=fast FLOW_LIB="$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    run timing_fast timing.tcl setup_slack_fast_ns hold_slack_fast_ns
run route route.tcl route_violations drc_markers antenna_violations cells cell_area_um2 die_w_um die_h_um
run_s=$(cat "$flow_dir/run_s.txt")
[[ "$run_s" =~ ^[0-9]+$ ]] || { echo "bench.sh: $flow_dir/run_s.txt holds '$run_s', not seconds" >&2; exit 1; }
echo "flow_run_s = $run_s"
echo "figures: the routed SAR's layout (the kit's stock OpenROAD flow), slack at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell corners with 5 % derate, nominal RC"
exit $status
