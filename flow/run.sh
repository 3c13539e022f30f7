#!/usr/bin/env bash
# fm_ctrl through the kit's stock OpenROAD flow (ORFS) on sky130hd, then OpenSTA at the slow and fast
# corners, one at a time, with 5% derates on the flow's OpenRCX parasitics (6_final.spef).
# Prints route_violations, setup_slack_ns and hold_slack_ns; any step, report or number that fails stops it non-zero.
# No LVS: the flow's `make lvs` fails as installed (its sky130hd deck can't read a resistor of the cells' CDL).
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
# Yosys's abc can hang with TERM unset and a long TMPDIR.
export TMPDIR=/tmp FM_ROOT=$ROOT
STA=$FLOW_HOME/../tools/install/OpenROAD/bin/sta
[ -x "$STA" ] || STA=$(command -v sta)

orfs() { make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2 "$@"; }
say() { echo "flow/run.sh: $*" >&2; }
fail() { say "$*"; exit 1; }

start=$(date +%s)
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
say "ORFS in $WORK (log: flow.log)"
if ! orfs finish >flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "ORFS failed (build/flow/flow.log)"
fi

RES=$WORK/results/sky130hd/fm_ctrl/base
LOG=$WORK/logs/sky130hd/fm_ctrl/base
for f in "$RES/6_final.odb" "$RES/6_final.v" "$RES/6_final.spef" "$RES/6_final.gds" "$LOG/5_2_route.json"; do
  [ -s "$f" ] || fail "missing $f"
done

# Detailed route's DRC count, from its metrics; its report must agree.
drc=$(python3 - "$LOG/5_2_route.json" <<'PY'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PY
) || fail "no DRC count in 5_2_route.json"
[ -f "$WORK/reports/sky130hd/fm_ctrl/base/5_route_drc.rpt" ] || fail "missing 5_route_drc.rpt"
listed=$(grep -c 'violation type:' "$WORK/reports/sky130hd/fm_ctrl/base/5_route_drc.rpt" || true)
[ "$listed" = "$drc" ] || fail "5_route_drc.rpt lists $listed violations, the metrics $drc"

# One corner loaded at a time, with the flow's own Liberty files (config.mk).
for corner in slow fast; do
  var=${corner^^}_LIB_FILES
  lib=$(orfs -s "print-$var" | sed -n "s/^$var: //p")
  [ -n "$lib" ] && [ -f "$lib" ] || fail "no Liberty file for $corner ('$lib')"
  FM_LIB=$lib FM_NETLIST=$RES/6_final.v FM_SPEF=$RES/6_final.spef FM_SDC=$ROOT/flow/constraint.sdc \
    "$STA" -no_init -exit "$ROOT/flow/sta.tcl" >"sta_$corner.log" 2>&1 \
    || { tail -n 20 "sta_$corner.log" >&2; fail "OpenSTA failed at $corner (build/flow/sta_$corner.log)"; }
  say "$corner: $(grep '^fm_slack' "sta_$corner.log" | tr '\n' ' ')"
done

# Worst of both corners; an unparsed or infinite slack (nothing timed) fails.
figures=$(python3 - sta_slow.log sta_fast.log <<'PY'
import sys
worst = {}
for log in sys.argv[1:]:
    rows = [line.split() for line in open(log) if line.startswith("fm_slack ")]
    for kind in ("setup", "hold"):
        found = [float(r[2]) for r in rows if r[1] == kind]
        if len(found) != 1 or not abs(found[0]) < 1e3:
            sys.exit(f"{log}: {kind} slack {found}")
        worst[kind] = min(worst.get(kind, found[0]), found[0])
print(worst["setup"], worst["hold"])
PY
) || fail "slack figures could not be read"
read -r setup hold <<<"$figures"

say "done in $(( $(date +%s) - start )) s"
echo "route_violations = $drc"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
