#!/usr/bin/env bash
# run.sh -- the SAR (rtl/sar_cal.sv) through the kit's stock OpenROAD flow, OpenROAD-flow-scripts
# in $FLOW_HOME, with flow/config.mk. Everything it writes is under build/flow/ (cleared first):
#   results/ihp-sg13g2/sar_cal/base/  6_final.odb, 6_final.v (the gate netlist), 6_final.gds, 6_final.spef
#   logs/, reports/                   the flow's own logs and reports
#   run_s.txt                         the flow's wall time in seconds
# Exits non-zero when the flow fails or a final file is missing.
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
out="$root/build/flow"
rm -rf "$out"
mkdir -p "$out"
cd "$out"
start=$(date +%s)
# TMPDIR short: Yosys's abc hangs where TMPDIR is long and TERM unset
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" SINTAP_ROOT="$root" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${FLOW_CORES:-4}" >flow.log 2>&1 || {
    tail -n 40 flow.log >&2
    echo "run.sh: the flow failed (build/flow/flow.log)" >&2
    exit 1
}
echo $(( $(date +%s) - start )) >run_s.txt
res=results/ihp-sg13g2/sar_cal/base
for f in 6_final.odb 6_final.v 6_final.gds 6_final.spef 6_final.sdc; do
    [[ -s "$res/$f" ]] || { echo "run.sh: $res/$f missing" >&2; exit 1; }
done
echo "flow: done in $(cat run_s.txt) s; results in build/flow/$res"
