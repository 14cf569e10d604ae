#!/usr/bin/env bash
# sar -- command bench of the calibration SAR (rows sar_bench and sar_reset; no corners).
# Builds the two Icarus benches from source (iverilog -g2012) into build/sar/ and runs them:
#   tests/sar/tb_sar_cal.sv  self-checking bench      -> "failures = N", "cases = N"
#                            (includes tests/sar/amp_law.svh, the model's amplitude law, and
#                            tests/sar/model_params.svh, its parameters per corner: make sar-params)
#   tests/sar/tb_reset.sv    reset test               -> "unknown_outputs = N", "checks = N"
# Figures go to stdout; each bench's diagnostics (MISS / UNKNOWN lines) go to stderr.
# Exits non-zero when a tool fails or a figure line is missing.
# build/sar/sar_cal.vvp (the d_cosim image) is made by `make sar`, never here, so that this
# bench cannot rewrite it under a transistor run that has it loaded.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"
out=build/sar
mkdir -p "$out"

status=0

# run_tb TOP FILE FIGURE...: build, run, print the figure lines, check that each is there
run_tb() {
    local top=$1 src=$2
    shift 2
    local vvp="$out/$top.vvp" log="$out/$top.log"
    rm -f "$vvp" "$log"
    if ! iverilog -g2012 -Wall -I tests/sar -o "$vvp.tmp" -s "$top" rtl/sar_cal.sv "$src" >"$out/$top.build.log" 2>&1; then
        cat "$out/$top.build.log" >&2
        echo "sar.sh: iverilog failed on $src" >&2
        status=1
        return
    fi
    mv "$vvp.tmp" "$vvp"
    if ! vvp -n "$vvp" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "sar.sh: vvp failed on $vvp" >&2
        status=1
    fi
    grep -E '^(MISS|UNKNOWN|NOTE)' "$log" | head -n 50 >&2 || true
    local fig line
    for fig in "$@"; do
        line=$(grep -E "^$fig = [0-9]+$" "$log" | tail -n 1 || true)
        if [[ -z "$line" ]]; then
            echo "sar.sh: '$fig = N' missing from $log" >&2
            status=1
        else
            echo "$line"
        fi
    done
}

command -v iverilog >/dev/null || { echo "sar.sh: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "sar.sh: vvp not found" >&2; exit 1; }

run_tb tb_sar_cal tests/sar/tb_sar_cal.sv failures cases
run_tb tb_reset tests/sar/tb_reset.sv unknown_outputs checks

exit $status
