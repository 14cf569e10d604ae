#!/usr/bin/env bash
# sar -- command bench of the calibration SAR (rows sar_bench and sar_reset; no corners).
# Builds the two Icarus benches from source (iverilog -g2012) into build/sar/ and runs each twice:
# on the RTL (rtl/sar_cal.sv) and on the flow's gate netlist (6_final.v of `make flow`, with the kit
# cells' Verilog sg13g2_stdcell.v and sg13g2_udp.v, zero-delay):
#   tests/sar/tb_sar_cal.sv  self-checking bench      -> "failures = N", "cases = N"
#                            (includes tests/sar/amp_law.svh, the model's amplitude law, and
#                            tests/sar/model_params.svh, its parameters per corner: make sar-params)
#   tests/sar/tb_reset.sv    reset test               -> "unknown_outputs = N", "checks = N"
# Each netlist's figures print as failures_rtl, failures_gates, ...; the rows read the sums
# (failures, cases, unknown_outputs, checks), printed only when both netlists gave their figures.
# Each bench's diagnostics (MISS / UNKNOWN lines) go to stderr.
# Exits non-zero when a tool fails, the gate netlist is missing or a figure line is missing.
# The d_cosim images (build/sar/sar_cal.vvp, build/flow/sar_gates.vvp) are made by make, never
# here, so that this bench cannot rewrite one under a transistor run that has it loaded.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"
out=build/sar
mkdir -p "$out"

status=0
kit="${SINTAP_INSTALLED_PDK_ROOT:-${PDK_ROOT:-}}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
gates=build/flow/results/ihp-sg13g2/sar_cal/base/6_final.v
declare -A fig

# run_tb NAME TOP FILE FIGURE... -- SOURCES: build, run, keep each figure as fig[FIGURE_NAME]
run_tb() {
    local name=$1 top=$2 src=$3
    shift 3
    local figs=()
    while [[ $1 != -- ]]; do figs+=("$1"); shift; done
    shift
    local vvp="$out/${top}_$name.vvp" log="$out/${top}_$name.log"
    rm -f "$vvp" "$log"
    if ! iverilog -g2012 -Wall -I tests/sar -o "$vvp.tmp" -s "$top" "$@" "$src" >"$out/${top}_$name.build.log" 2>&1; then
        cat "$out/${top}_$name.build.log" >&2
        echo "sar.sh: iverilog failed on $src ($name)" >&2
        status=1
        return
    fi
    mv "$vvp.tmp" "$vvp"
    if ! vvp -n "$vvp" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "sar.sh: vvp failed on $vvp" >&2
        status=1
    fi
    grep -E '^(MISS|UNKNOWN|NOTE)' "$log" | sed "s/^/$name: /" | head -n 50 >&2 || true
    local f line
    for f in "${figs[@]}"; do
        line=$(grep -E "^$f = [0-9]+$" "$log" | tail -n 1 || true)
        if [[ -z "$line" ]]; then
            echo "sar.sh: '$f = N' missing from $log" >&2
            status=1
        else
            fig[${f}_$name]=${line##* }
            echo "${f}_$name = ${line##* }"
        fi
    done
}

command -v iverilog >/dev/null || { echo "sar.sh: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "sar.sh: vvp not found" >&2; exit 1; }
[[ -s $gates ]] || { echo "sar.sh: the gate netlist $gates is missing: run make flow" >&2; exit 1; }
[[ -s $kit/sg13g2_stdcell.v && -s $kit/sg13g2_udp.v ]] || { echo "sar.sh: the kit cells' Verilog is missing ($kit)" >&2; exit 1; }

run_tb rtl tb_sar_cal tests/sar/tb_sar_cal.sv failures cases -- rtl/sar_cal.sv
run_tb rtl tb_reset tests/sar/tb_reset.sv unknown_outputs checks -- rtl/sar_cal.sv
run_tb gates tb_sar_cal tests/sar/tb_sar_cal.sv failures cases -- "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v" "$gates"
run_tb gates tb_reset tests/sar/tb_reset.sv unknown_outputs checks -- "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v" "$gates"

# the rows' figures: each summed over both netlists, only when both are there
for f in failures cases unknown_outputs checks; do
    if [[ -n ${fig[${f}_rtl]:-} && -n ${fig[${f}_gates]:-} ]]; then
        echo "$f = $(( fig[${f}_rtl] + fig[${f}_gates] ))"
    else
        echo "sar.sh: $f not summed: a netlist gave no figure" >&2
        status=1
    fi
done
echo "figures: Icarus, zero-delay; the RTL (rtl/sar_cal.sv) and the flow's gate netlist (6_final.v) with the kit cells' Verilog"
exit $status
