#!/usr/bin/env bash
set -u -o pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/layout
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PY=${PYTHON_EXE:-python3}
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
DECK=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
L=$ROOT/layout
bus() { local r; for r in $(seq 15 -1 0); do printf '%s%s ' "$1" "$r"; done; }
PORTS="$(bus VDDC)$(bus VDDR)$(bus VDDRB)$(bus RWL)VSS SK $(bus BL)"
PORTS=${PORTS% }
CELLPORTS="VDDC VDDR VSS RWL BL SK VDDRB"
status=0
fail() { echo "FAIL $*"; status=1; }
die() { echo "FAIL $*"; echo "RESULT FAIL"; exit 1; }
mag() { timeout 1800 magic -dnull -noconsole -rcfile "$RC" "$@" </dev/null; }

for tool in magic netgen klayout make; do command -v "$tool" >/dev/null || die "missing tool: $tool"; done
for file in "$RC" "$DECK" "$SETUP"; do [ -f "$file" ] || die "missing kit file: $file"; done
"$PY" -c 'import klayout.db, klayout.lay' 2>/dev/null || die "$PY has no klayout module"

case $OUT in */build/layout) rm -rf "$OUT" ;; *) die "unexpected output folder $OUT" ;; esac
mkdir -p "$OUT/drc" "$OUT/lvs" "$OUT/ext"
cd "$ROOT" || die "no project root"

# 1. netlist and drawing
make -s build/netlist/fm_bitcell.spice > "$OUT/netlist.log" 2>&1 || die "make build/netlist/fm_bitcell.spice (see $OUT/netlist.log)"
(cd "$OUT" && mag "$L/fm_array.tcl") > "$OUT/draw.log" 2>&1
grep -E "^Error" "$OUT/draw.log"
grep -E '^(CELL|ARRAY) ' "$OUT/draw.log"
for gds in fm_bitcell fm_array; do [ -s "$OUT/$gds.gds" ] || die "no $gds.gds (see $OUT/draw.log)"; done
"$PY" "$L/flatten.py" "$OUT/fm_array.gds" fm_array "$OUT/fm_array_flat.gds" || die "flattening failed"

# 2. DRC: Magic's full rules on the flat array, the kit's KLayout deck (one thread) on the hierarchy
(cd "$OUT/drc" && FM_GDS=../fm_array_flat.gds FM_TOP=fm_array mag "$L/magic_drc.tcl") > "$OUT/drc/magic.log" 2>&1
magic_count=$(sed -n 's/^DRC_COUNT //p' "$OUT/drc/magic.log")
if ! grep -q '^STYLE drc(full)' "$OUT/drc/magic.log" || [ -z "$magic_count" ]; then
    fail "Magic DRC did not run its full rules (see $OUT/drc/magic.log)"; magic_count=none
fi
klayout -b -r "$DECK" -rd input="$OUT/fm_array.gds" -rd report="$OUT/drc/klayout.lyrdb" -rd top_cell=fm_array \
    -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > "$OUT/drc/klayout.log" 2>&1
klayout_count=$("$PY" "$L/lyrdb_count.py" "$OUT/drc/klayout.lyrdb" fm_array)
if [ -z "$klayout_count" ] || ! grep -q '^release 20' "$OUT/drc/klayout.log"; then
    fail "the KLayout deck did not finish (see $OUT/drc/klayout.log)"; klayout_count=none
fi
echo "DRC Magic drc(full): $magic_count   KLayout sky130A_mr.drc: $klayout_count"
[ "$magic_count" = 0 ] || fail "Magic DRC: $magic_count faults (see $OUT/drc/magic.log)"
[ "$klayout_count" = 0 ] || fail "KLayout DRC: $klayout_count faults (see $OUT/drc/klayout.lyrdb)"

# 3. LVS: the cell alone and the flat array against the reference netlist
REF=$ROOT/build/netlist/fm_array_lvs.spice
"$PY" "$L/ref_netlist.py" build/netlist/fm_bitcell.spice "$REF" || die "no reference netlist"
(cd "$OUT/lvs" && FM_GDS=../fm_bitcell.gds FM_TOP=fm_bitcell FM_OUT=fm_bitcell_lay.spice FM_MODE=lvs \
    FM_PORTS="$CELLPORTS" mag "$L/extract.tcl") > "$OUT/lvs/extract_cell.log" 2>&1
(cd "$OUT/lvs" && FM_GDS=../fm_array_flat.gds FM_TOP=fm_array FM_OUT=fm_array_lay.spice FM_MODE=lvs \
    FM_PORTS="$PORTS" mag "$L/extract.tcl") > "$OUT/lvs/extract.log" 2>&1
verdict() { grep -h '^Final result' "$1" 2>/dev/null | tail -1; }
for top in fm_bitcell fm_array; do
    if [ ! -s "$OUT/lvs/${top}_lay.spice" ]; then
        fail "Magic extracted no $top (see $OUT/lvs)"; continue
    fi
    (cd "$OUT/lvs" && netgen -batch lvs "${top}_lay.spice $top" "$REF $top" "$SETUP" "$top.out") \
        > "$OUT/lvs/netgen_$top.log" 2>&1
    v=$(verdict "$OUT/lvs/$top.out")
    # netgen's final line leaves out size mismatches
    grep -q 'Property errors were found' "$OUT/lvs/$top.out" && v="$v Property errors were found."
    echo "LVS $top: ${v:-no verdict}"
    [ "$v" = "Final result: Circuits match uniquely." ] || fail "LVS $top (see $OUT/lvs/$top.out)"
done

# 4. capacitance-only extraction of the array
(cd "$OUT/ext" && FM_GDS=../fm_array_flat.gds FM_TOP=fm_array FM_OUT=../fm_array_ext.spice FM_MODE=cap \
    FM_PORTS="$PORTS" mag "$L/extract.tcl") > "$OUT/ext/extract.log" 2>&1
got=$(sed -n '/^\.subckt fm_array /,/^[^+.]/p' "$OUT/fm_array_ext.spice" 2>/dev/null | grep -E '^(\.subckt|\+)' \
      | sed 's/^\.subckt fm_array //; s/^+ //' | tr '\n' ' ' | sed 's/ *$//')
if [ "$got" = "$PORTS" ] && grep -q '^C' "$OUT/fm_array_ext.spice"; then
    echo "EXT $(grep -c '^X' "$OUT/fm_array_ext.spice") devices, $(grep -c '^C' "$OUT/fm_array_ext.spice") capacitors in build/layout/fm_array_ext.spice"
else
    fail "build/layout/fm_array_ext.spice lacks the subckt fm_array with its ports in order, or its capacitors"
fi

# 5. the periphery leaves, each alone (layout/leaf.sh), and the DAC's resistor bodies against its schematic
for leaf in fm_header fm_column fm_dac; do
    out=$(bash "$L/leaf.sh" "$leaf"); rc=$?
    grep -E '^(CELL|DRC|LVS|EXT|FAIL) ' <<< "$out"
    [ $rc = 0 ] || fail "$leaf (see $OUT/$leaf)"
done
"$PY" "$L/resistors.py" "$OUT/fm_dac/fm_dac_lay.spice" build/netlist/fm_dac.spice > "$OUT/resistors.log" 2>&1 \
    && sed 's/^/RES /' "$OUT/resistors.log" || { sed 's/^/RES /' "$OUT/resistors.log"; fail "DAC resistor bodies"; }

# 6. fm_macro: the array and the leaves placed and strapped (layout/fm_macro.tcl, which checks DRC over
# the seam of each pair of neighbours first), then DRC, LVS and C extraction of the whole
MPORTS=$(sed -n '/^\.subckt fm_macro /,/^[^+]/p' spice/fm_macro.spice | grep -E '^(\.subckt|\+)' \
         | sed 's/^\.subckt fm_macro //; s/^+ //' | tr '\n' ' ' | sed 's/  */ /g; s/ *$//')
mkdir -p "$OUT/macro"
(cd "$OUT" && mag "$L/fm_macro.tcl") > "$OUT/macro/draw.log" 2>&1
grep -E '^(Error|SEAM|MACRO)' "$OUT/macro/draw.log"
if [ -s "$OUT/fm_macro.gds" ] && [ -s "$OUT/fm_macro.lef" ]; then
    "$PY" "$L/flatten.py" "$OUT/fm_macro.gds" fm_macro "$OUT/fm_macro_flat.gds" || fail "flattening fm_macro failed"
    (cd "$OUT/macro" && FM_GDS=../fm_macro_flat.gds FM_TOP=fm_macro mag "$L/magic_drc.tcl") > "$OUT/macro/magic_drc.log" 2>&1
    m=$(sed -n 's/^DRC_COUNT //p' "$OUT/macro/magic_drc.log")
    grep -q '^STYLE drc(full)' "$OUT/macro/magic_drc.log" && [ -n "$m" ] || m=none
    klayout -b -r "$DECK" -rd input="$OUT/fm_macro.gds" -rd report="$OUT/macro/klayout.lyrdb" -rd top_cell=fm_macro \
        -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > "$OUT/macro/klayout.log" 2>&1
    k=$("$PY" "$L/lyrdb_count.py" "$OUT/macro/klayout.lyrdb" fm_macro)
    grep -q '^release 20' "$OUT/macro/klayout.log" && [ -n "$k" ] || k=none
    echo "DRC fm_macro Magic drc(full): $m   KLayout sky130A_mr.drc: $k"
    [ "$m" = 0 ] || fail "fm_macro Magic DRC: $m (see $OUT/macro/magic_drc.log)"
    [ "$k" = 0 ] || fail "fm_macro KLayout DRC: $k (see $OUT/macro/klayout.lyrdb)"
    # LVS reference: the array's, the leaves' (the DAC's with the kit's fixed-width resistor classes), the level
    cat "$REF" build/netlist/fm_header.spice build/netlist/fm_column.spice "$OUT/fm_dac/fm_dac_ref.spice" \
        spice/fm_macro.spice > "$OUT/macro/fm_macro_ref.spice"
    (cd "$OUT/macro" && FM_GDS=../fm_macro_flat.gds FM_TOP=fm_macro FM_OUT=fm_macro_lay.spice FM_MODE=lvs \
        FM_PORTS="$MPORTS" mag "$L/extract.tcl") > "$OUT/macro/extract_lvs.log" 2>&1
    (cd "$OUT/macro" && netgen -batch lvs "fm_macro_lay.spice fm_macro" "fm_macro_ref.spice fm_macro" "$SETUP" lvs.out) \
        > "$OUT/macro/netgen.log" 2>&1
    v=$(verdict "$OUT/macro/lvs.out")
    grep -q 'Property errors were found' "$OUT/macro/lvs.out" 2>/dev/null && v="$v Property errors were found."
    echo "LVS fm_macro: ${v:-no verdict}"
    [ "$v" = "Final result: Circuits match uniquely." ] || fail "LVS fm_macro (see $OUT/macro/lvs.out)"
    (cd "$OUT/macro" && FM_GDS=../fm_macro_flat.gds FM_TOP=fm_macro FM_OUT=../fm_macro_ext.spice FM_MODE=cap \
        FM_PORTS="$MPORTS" mag "$L/extract.tcl") > "$OUT/macro/extract_cap.log" 2>&1
    got=$(sed -n '/^\.subckt fm_macro /,/^[^+.]/p' "$OUT/fm_macro_ext.spice" 2>/dev/null | grep -E '^(\.subckt|\+)' \
          | sed 's/^\.subckt fm_macro //; s/^+ //' | tr '\n' ' ' | sed 's/  */ /g; s/ *$//')
    if [ "$got" = "$MPORTS" ] && grep -q '^C' "$OUT/fm_macro_ext.spice"; then
        echo "EXT fm_macro $(grep -c '^X' "$OUT/fm_macro_ext.spice") devices, $(grep -c '^C' "$OUT/fm_macro_ext.spice") capacitors"
    else
        fail "build/layout/fm_macro_ext.spice lacks the subckt fm_macro with its ports in order, or its capacitors"
    fi
    grep -q '^MACRO fm_macro$' "$OUT/fm_macro.lef" && grep -q '^END fm_macro' "$OUT/fm_macro.lef" \
        && echo "LEF fm_macro $(grep -c '^  PIN ' "$OUT/fm_macro.lef") pins in build/layout/fm_macro.lef" \
        || fail "build/layout/fm_macro.lef has no MACRO fm_macro"
else
    fail "no fm_macro.gds and .lef: a seam failed or the drawing stopped (see $OUT/macro/draw.log)"
fi

# 7. well junctions, 8. pictures
"$PY" "$L/wells.py" "$OUT/fm_bitcell.gds" "$OUT/fm_array.gds" "$OUT/fm_wells.json" xschem/fm_bitcell.sizes.json \
    > "$OUT/wells.log" 2>&1 \
    && sed 's/^/WELL /' "$OUT/wells.log" || fail "well junctions (see $OUT/wells.log)"
"$PY" "$L/png.py" "$OUT/fm_bitcell.gds" fm_bitcell "$OUT/fm_bitcell.png" 500 1100 > "$OUT/png.log" 2>&1
"$PY" "$L/png.py" "$OUT/fm_array.gds" fm_array "$OUT/fm_array.png" 700 1500 >> "$OUT/png.log" 2>&1
"$PY" "$L/png.py" "$OUT/fm_macro.gds" fm_macro "$OUT/fm_macro.png" 1000 1360 >> "$OUT/png.log" 2>&1
for png in fm_bitcell fm_array fm_macro; do
    size=$(stat -c %s "$OUT/$png.png" 2>/dev/null || echo 0)
    if [ "$size" -gt 0 ] && [ "$size" -lt 307200 ]; then echo "PNG $png.png $size bytes"; else fail "picture $png.png ($size bytes)"; fi
done

[ $status = 0 ] && echo "RESULT PASS" || echo "RESULT FAIL"
exit $status
