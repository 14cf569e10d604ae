#!/usr/bin/env bash
# The kit's own KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py) on the drawn core, as a second
# opinion beside signoff's Magic/netgen LVS. Writes build/lvs_kit/ and the record
# docs/records/lvs_kit_core.txt.  Usage: bash layout/lvs_kit.sh  (after make layout)
# The kit's reader takes CDL element letters (Q, C, R) where ip/core.sp calls the kit's devices
# as subcircuits (X...): the same lines with the letter changed, plus the npn13G2's fixed emitter
# (0.07 x 0.9 um, the model's default and the only npn13G2 emitter the kit draws), are its input.
set -uo pipefail
cd "$(dirname "$0")/.."
KIT="${SINTAP_INSTALLED_PDK_ROOT:-${PDK_ROOT:?lvs_kit.sh: PDK_ROOT is not set}}"
export KLAYOUT_PATH="$KIT/ihp-sg13g2/libs.tech/klayout" PDK_ROOT="$KIT" PDK=ihp-sg13g2
out=build/lvs_kit
rec=docs/records/lvs_kit_core.txt
rm -rf "$out"; mkdir -p "$out" "$(dirname "$rec")"
sed -E -e 's/^X(\S+)(\s.*\snpn13G2\s.*)$/Q\1\2 le=0.9u we=0.07u/' \
       -e 's/^X(\S+)(\s.*\scap_cmim\s)/C\1\2/' \
       -e 's/^X(\S+)(\s.*\srppd\s)/R\1\2/' ip/core.sp | grep -v '^\*' > "$out/core.cdl"
{
  echo "# The kit's KLayout LVS on the drawn core (make lvs-kit; layout/lvs_kit.sh)"
  echo "# date: $(date -u '+%Y-%m-%d %H:%M UTC'), commit $(git rev-parse --short HEAD 2>/dev/null)"
  echo "# layout: build/gds/core.gds (python3 layout/draw.py build/gds), schematic: ip/core.sp"
  echo "# command: python3 \$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/core.gds --netlist=$out/core.cdl --topcell=core --run_dir=$out"
} > "$rec"
if [ ! -f build/gds/core.gds ]; then
  echo "result: NOT RUN: build/gds/core.gds is missing (make layout)" >> "$rec"; cat "$rec"; exit 1
fi
python3 "$KLAYOUT_PATH/tech/lvs/run_lvs.py" --layout=build/gds/core.gds --netlist="$out/core.cdl" \
  --topcell=core --run_dir="$out" > "$out/run.log" 2>&1
rc=$?
status=$(grep -o 'Comparison mode: [A-Z]*[^|]*' "$out/run.log" | head -1 | sed 's/ *$//')
echo "result: ${status:-no comparison result (exit $rc), see $out/run.log}" >> "$rec"
echo "# extracted netlist ($out/core_extracted.cir):" >> "$rec"
grep -v '^\*' "$out/core_extracted.cir" 2>/dev/null | sed '/^$/d' >> "$rec"
cat "$rec"
case "$status" in *PASS*) exit 0 ;; *) exit 1 ;; esac
