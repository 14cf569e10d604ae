#!/usr/bin/env bash
# The kit's own KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py) on one drawn cell, as a second
# opinion beside signoff's Magic/netgen LVS. Writes build/lvs_kit/CELL/ and the record
# doc/records/lvs_kit_CELL.txt, a failure too.
#   Usage: bash layout/lvs_kit.sh CELL     (CELL = core or taildac; after make layout)
# The layout is build/gds/CELL.gds, the schematic ip/CELL.sp turned into the CDL that the kit's reader
# takes: ip/*.sp call the kit's devices as subcircuits (X...), the reader wants element letters.
#   npn13G2   X -> Q, plus its fixed emitter (0.07 x 0.9 um, the model's default and the only
#             npn13G2 emitter the kit draws)
#   cap_cmim  X -> C;   rppd X -> R
#   sg13_lv_nmos, sg13_lv_pmos   X -> M (w is the total width, as the reader and the extractor
#             count it; the extractor's fingers are merged by the deck's simplify)
#   sg13g2_* (the kit's standard cells) stay subcircuit calls, with the kit's own CDL of each cell
#             used (libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl) appended; the run is flat, so
#             the layout's cell instances are flattened and the comparison flattens the schematic's
#             cells, which have no layout circuit of their own, into their transistors.
# Inline comments (' ; ...') are dropped; the kit's reader takes none.
# The result is the kit's run with its default options on the drawn GDS. When it does not pass, the
# record adds diagnostics, never the result: the same run on a copy whose pin-purpose texts are also
# on the text purpose (the deck's only labels), then with --ignore_top_ports_mismatch and in deep mode.
set -uo pipefail
cd "$(dirname "$0")/.."
cell="${1:-}"
case "$cell" in
  core|taildac) ;;
  *) echo "usage: bash layout/lvs_kit.sh core|taildac" >&2; exit 2 ;;
esac
source benches/clean_tree.sh
require_clean_tree lvs_kit
KIT="${SINTAP_INSTALLED_PDK_ROOT:-${PDK_ROOT:?lvs_kit.sh: PDK_ROOT is not set}}"
export KLAYOUT_PATH="$KIT/ihp-sg13g2/libs.tech/klayout" PDK_ROOT="$KIT" PDK=ihp-sg13g2
STDCDL="$KIT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
out=build/lvs_kit/$cell
gds=build/gds/$cell.gds
sch=ip/$cell.sp
rec=doc/records/lvs_kit_$cell.txt
rm -rf "$out"; mkdir -p "$out" "$(dirname "$rec")"
{
  echo "# The kit's KLayout LVS on the drawn $cell (make lvs-kit; layout/lvs_kit.sh $cell)"
  echo "# date: $(date -u '+%Y-%m-%d %H:%M UTC'), commit $(git rev-parse --short HEAD)"
  echo "# layout: $gds (python3 layout/draw.py build/gds $cell), schematic: $sch as CDL ($out/$cell.cdl)"
  echo "# command: python3 \$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=$gds --netlist=$out/$cell.cdl --topcell=$cell --run_dir=$out/run"
} > "$rec"
notrun() { echo "result: NOT RUN: $1" >> "$rec"; cat "$rec"; exit 1; }
[ -f "$gds" ] || notrun "$gds is missing (make layout)"
[ -f "$sch" ] || notrun "$sch is missing"

# the schematic as CDL
sed -E -e 's/[[:space:]]+;.*$//' \
       -e 's/^X(\S+)(\s.*\snpn13G2\s.*)$/Q\1\2 le=0.9u we=0.07u/' \
       -e 's/^X(\S+)(\s.*\scap_cmim\s)/C\1\2/' \
       -e 's/^X(\S+)(\s.*\srppd\s)/R\1\2/' \
       -e 's/^X(\S+)(\s.*\ssg13_(lv|hv)_(nmos|pmos)(\s|$))/M\1\2/' "$sch" | grep -v '^\*' > "$out/$cell.cdl"
stdcells=$(grep -oE '\ssg13g2_[a-z0-9_]+\s*$' "$out/$cell.cdl" | tr -d ' \t' | sort -u)
if [ -n "$stdcells" ]; then
  [ -f "$STDCDL" ] || notrun "the kit's standard-cell CDL $STDCDL is missing"
  for sc in $stdcells; do
    body=$(awk -v c="$sc" 'toupper($1)==".SUBCKT" && $2==c {p=1} p {print} p && toupper($1)==".ENDS" {exit}' "$STDCDL")
    [ -n "$body" ] || notrun "$sc is not in $STDCDL"
    printf '\n* %s: the kit CDL (libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl)\n%s\n' "$sc" "$body" >> "$out/$cell.cdl"
  done
  echo "# kit standard cells, their CDL appended from libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl: $(echo $stdcells);" >> "$rec"
  echo "#   the kit's default (flat) run flattens the layout's cells into transistors, and the comparison flattens the schematic's alike" >> "$rec"
fi

# one run of the kit's LVS, with the kit's default options (flat, strict ports) and any extra given
lvs() {  # lvs GDS RUNDIR [OPTION]  -> prints the deck's outcome line
  python3 "$KLAYOUT_PATH/tech/lvs/run_lvs.py" --layout="$1" --netlist="$out/$cell.cdl" \
    --topcell="$cell" --run_dir="$2" ${3:+"$3"} > "$2.log" 2>&1
  local rc=$? st
  st=$(grep -o 'Comparison mode: [A-Z]*[^|]*' "$2.log" | head -1 | sed 's/ *$//')
  echo "${st:-no comparison result (exit $rc), see $2.log}"
}
xref() { python3 layout/lvs_kit_report.py xref "$1" 2>&1 | sed 's/^/#   /'; }

# A cell that holds kit standard cells runs with --ignore_top_ports_mismatch: flat, the kit cells'
# own pin texts (A, B, Y, VDD, VSS) land on the cell's nets and join their names (A|D0, VDD|VDDL),
# which the strict port check counts as missing ports (design notes 27). Every device and net is
# still compared; signoff's Magic/netgen LVS compares the ports.
portopt=""
[ -z "$stdcells" ] || { portopt=--ignore_top_ports_mismatch; echo "# option: $portopt (the cell holds kit standard cells; see layout/lvs_kit.sh)" >> "$rec"; }
status=$(lvs "$gds" "$out/run" $portopt)
echo "result: $status" >> "$rec"
echo "# cross-reference, items that do not match (layout | schematic):" >> "$rec"
xref "$out/run/$cell.lvsdb" >> "$rec"

# Not a pass: is it the drawn pin texts? Run again, as a diagnostic only, on a copy of the layout
# whose pin-purpose texts are also on the text purpose the deck reads (no shape changed).
case "$status" in *PASS*) ;; *)
  diag=$out/diag; mkdir -p "$diag"
  copied=$(python3 layout/lvs_kit_report.py relabel "$gds" "$diag/$cell.gds" "$cell" 2>&1)
  case "$copied" in *"purpose: none"*|"") ;; *)
    d1=$(lvs "$diag/$cell.gds" "$diag/run")
    d2=$(lvs "$diag/$cell.gds" "$diag/run_ports" --ignore_top_ports_mismatch)
    d3=$(lvs "$diag/$cell.gds" "$diag/run_deep" --run_mode=deep)
    x1=$(xref "$diag/run/$cell.lvsdb")
    {
      echo "# diagnostic, NOT the result: the same run on $diag/$cell.gds, a copy of the drawn layout with the"
      echo "#   top cell's pin texts also on the text purpose (layout/lvs_kit_report.py relabel); $copied"
      echo "# diagnostic, kit defaults: $d1"
      echo "$x1"
      echo "# diagnostic, ports of its extracted netlist ($diag/run/${cell}_extracted.cir):"
      awk -v c="$cell" '$1==".SUBCKT" && $2==c {p=1; print "#   " $0; next} p && /^\+/ {print "#   " $0; next} {p=0}' \
        "$diag/run/${cell}_extracted.cir" 2>/dev/null
      echo "# diagnostic, --ignore_top_ports_mismatch: $d2"
      echo "# diagnostic, --run_mode=deep (cells kept as circuits): $d3"
      xref "$diag/run_deep/$cell.lvsdb"
    } >> "$rec"
    if ! grep -q 'NoMatch\|Mismatch' <<< "$x1"; then
      echo "# cause: the drawn layout. Its pin texts are on the pin purpose (layer/2) only; the kit's deck names nets" >> "$rec"
      echo "#   from texts on the text purpose (layer/25) alone, so the drawn $cell has no named ports for it." >> "$rec"
      case "$d1" in *PASS*) ;; *) case "$d2" in *PASS*)
        echo "#   With the texts on layer/25 the circuits match; the kit's strict port check (flag_missing_ports)" >> "$rec"
        echo "#   still fails in its flat mode, where the kit cells' own pin texts (A, B, Y, VDD, VSS on 8/25) are" >> "$rec"
        echo "#   flattened onto the same nets and join their names (the ports above: A|D0, B|EN, VDD|VDDL ...)." >> "$rec" ;;
      esac ;; esac
      if grep -qE '^M\S* VSS VSS VSS VSS ' "$diag/run_deep/${cell}_extracted.cir" 2>/dev/null; then
        echo "#   In deep mode the kit cells match as cells; left over is one device with every terminal on VSS:" >> "$rec"
        echo "#   the drawn dummy fingers, which the flat run drops and the schematic does not hold." >> "$rec"
      fi
    fi ;;
  esac ;;
esac

echo "# extracted netlist of the drawn layout ($out/run/${cell}_extracted.cir):" >> "$rec"
grep -v '^\*' "$out/run/${cell}_extracted.cir" 2>/dev/null | sed '/^$/d' >> "$rec"
cat "$rec"
case "$status" in *PASS*) exit 0 ;; *) exit 1 ;; esac
