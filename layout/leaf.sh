#!/usr/bin/env bash
# layout/leaf.sh CELL: draw one periphery leaf (layout/CELL.tcl), then DRC, LVS and capacitance extraction
set -u -o pipefail
CELL=${1:?usage: layout/leaf.sh CELL}
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/layout
W=$OUT/$CELL
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PY=${PYTHON_EXE:-python3}
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
DECK=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
L=$ROOT/layout
REF=$ROOT/build/netlist/$CELL.spice
status=0
fail() { echo "FAIL $CELL: $*"; status=1; }
die() { echo "FAIL $CELL: $*"; echo "RESULT $CELL FAIL"; exit 1; }
mag() { timeout 1800 magic -dnull -noconsole -rcfile "$RC" "$@" </dev/null; }

for tool in magic netgen klayout make; do command -v "$tool" >/dev/null || die "missing tool: $tool"; done
for file in "$RC" "$DECK" "$SETUP" "$L/$CELL.tcl"; do [ -f "$file" ] || die "missing file: $file"; done
rm -rf "$W" "$OUT/$CELL.gds" "$OUT/${CELL}_ext.spice"
mkdir -p "$W"
cd "$ROOT" || die "no project root"

# 1. schematic netlist, its ports in order, and the drawing
make -s "build/netlist/$CELL.spice" > "$W/netlist.log" 2>&1 || die "make build/netlist/$CELL.spice (see $W/netlist.log)"
PORTS=$(sed -n "/^\.subckt $CELL /,/^[^+]/p" "$REF" | grep -E '^(\.subckt|\+)' \
        | sed "s/^\.subckt $CELL //; s/^+ //" | tr '\n' ' ' | sed 's/  */ /g; s/ *$//')
[ -n "$PORTS" ] || die "no .subckt $CELL in $REF"
(cd "$OUT" && mag "$L/$CELL.tcl") > "$W/draw.log" 2>&1
grep -E "^Error" "$W/draw.log"
grep -E '^CELL ' "$W/draw.log"
[ -s "$OUT/$CELL.gds" ] || die "no $CELL.gds (see $W/draw.log)"

# 2. DRC: Magic's full rules and the kit's KLayout deck (one thread)
(cd "$W" && FM_GDS=../$CELL.gds FM_TOP=$CELL mag "$L/magic_drc.tcl") > "$W/magic_drc.log" 2>&1
magic_count=$(sed -n 's/^DRC_COUNT //p' "$W/magic_drc.log")
if ! grep -q '^STYLE drc(full)' "$W/magic_drc.log" || [ -z "$magic_count" ]; then
    fail "Magic DRC did not run its full rules (see $W/magic_drc.log)"; magic_count=none
fi
klayout -b -r "$DECK" -rd input="$OUT/$CELL.gds" -rd report="$W/klayout.lyrdb" -rd top_cell="$CELL" \
    -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > "$W/klayout.log" 2>&1
klayout_count=$("$PY" "$L/lyrdb_count.py" "$W/klayout.lyrdb" "$CELL")
if [ -z "$klayout_count" ] || ! grep -q '^release 20' "$W/klayout.log"; then
    fail "the KLayout deck did not finish (see $W/klayout.log)"; klayout_count=none
fi
echo "DRC $CELL Magic drc(full): $magic_count   KLayout sky130A_mr.drc: $klayout_count"
[ "$magic_count" = 0 ] || fail "Magic DRC: $magic_count faults (see $W/magic_drc.log)"
[ "$klayout_count" = 0 ] || fail "KLayout DRC: $klayout_count faults (see $W/klayout.lyrdb)"

# 3. LVS against the schematic's netlist. Magic names a drawn res_high_po of a kit width by its fixed-width
# class (res_high_po_1p41, length only), which netgen does not equate with the schematic's W and L.
LVSREF=$W/${CELL}_ref.spice
sed -E 's/ sky130_fd_pr__res_high_po W=(0|1|2|5)\.(35|69|41|85|73) / sky130_fd_pr__res_high_po_\1p\2 /' "$REF" > "$LVSREF" \
    || die "no LVS reference"
(cd "$W" && FM_GDS=../$CELL.gds FM_TOP=$CELL FM_OUT=${CELL}_lay.spice FM_MODE=lvs FM_PORTS="$PORTS" \
    mag "$L/extract.tcl") > "$W/extract_lvs.log" 2>&1
if [ -s "$W/${CELL}_lay.spice" ]; then
    (cd "$W" && netgen -batch lvs "${CELL}_lay.spice $CELL" "$LVSREF $CELL" "$SETUP" lvs.out) > "$W/netgen.log" 2>&1
    v=$(grep -h '^Final result' "$W/lvs.out" 2>/dev/null | tail -1)
    # netgen's final line leaves out size mismatches
    grep -q 'Property errors were found' "$W/lvs.out" 2>/dev/null && v="$v Property errors were found."
    echo "LVS $CELL: ${v:-no verdict}"
    [ "$v" = "Final result: Circuits match uniquely." ] || fail "LVS (see $W/lvs.out)"
else
    fail "Magic extracted no $CELL (see $W/extract_lvs.log)"
fi

# 4. capacitance-only extraction
(cd "$W" && FM_GDS=../$CELL.gds FM_TOP=$CELL FM_OUT=../${CELL}_ext.spice FM_MODE=cap FM_PORTS="$PORTS" \
    mag "$L/extract.tcl") > "$W/extract_cap.log" 2>&1
got=$(sed -n "/^\.subckt $CELL /,/^[^+.]/p" "$OUT/${CELL}_ext.spice" 2>/dev/null | grep -E '^(\.subckt|\+)' \
      | sed "s/^\.subckt $CELL //; s/^+ //" | tr '\n' ' ' | sed 's/  */ /g; s/ *$//')
if [ "$got" = "$PORTS" ] && grep -q '^C' "$OUT/${CELL}_ext.spice"; then
    echo "EXT $CELL $(grep -c '^X' "$OUT/${CELL}_ext.spice") devices, $(grep -c '^C' "$OUT/${CELL}_ext.spice") capacitors"
else
    fail "build/layout/${CELL}_ext.spice lacks the subckt $CELL with its ports in order, or its capacitors"
fi

[ $status = 0 ] && echo "RESULT $CELL PASS" || echo "RESULT $CELL FAIL"
exit $status
