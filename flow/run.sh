#!/usr/bin/env bash
# The sequencer (rtl/jerit_seq.sv) through the stock OpenROAD flow on sky130hd, and its sign-off figures.
#   flow/run.sh            from the project's root or anywhere; needs FLOW_HOME (ORFS's flow folder) and PDK_ROOT
# Builds afresh in build/flow (never inside $FLOW_HOME), times the routed database at the slow and fast
# corners one at a time (flow/sta.tcl), and prints "name = number" lines (flow/figures.py) on stdout;
# logs go to build/flow/run.log. A step that fails or a report that is missing exits non-zero, with no figure.
set -euo pipefail

cd "$(dirname "$0")/.."
ROOT=$PWD
: "${FLOW_HOME:?FLOW_HOME is not set (the flow folder of ORFS)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

WORK=$ROOT/build/flow
case "$WORK" in "$FLOW_HOME"*) echo "run.sh: refusing to build inside FLOW_HOME" >&2; exit 1;; esac
rm -rf "$WORK"
mkdir -p "$WORK"
LOG=$WORK/run.log
T0=$(date +%s)

# ---- the stock flow, to a routed and filled database (NUM_CORES = 2 in flow/config.mk) ----
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" finish >"$WORK/flow.log" 2>&1; then
  echo "run.sh: the flow failed; last lines of $WORK/flow.log:" >&2
  tail -20 "$WORK/flow.log" >&2
  exit 1
fi
T1=$(date +%s)

RES=$WORK/results/sky130hd/jerit_seq/base
REP=$WORK/reports/sky130hd/jerit_seq/base
LOGS=$WORK/logs/sky130hd/jerit_seq/base
for f in "$RES/6_final.odb" "$REP/5_route_drc.rpt" "$LOGS/5_2_route.log"; do
  [ -f "$f" ] || { echo "run.sh: $f is missing" >&2; exit 1; }
done

# ---- sign-off timing, one corner per session ----
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX=$PDK_ROOT/sky130A/libs.tech/openlane
sta_corner() {  # name liberty rules
  rm -f "$WORK/sta/$1.figures"
  if ! JERIT_CORNER=$1 JERIT_LIB=$2 JERIT_RULES=$3 JERIT_ODB=$RES/6_final.odb \
       JERIT_SDC=$ROOT/flow/jerit_seq.sdc JERIT_OUT=$WORK/sta \
       openroad -no_init -no_splash -threads 2 -exit "$ROOT/flow/sta.tcl" >"$WORK/sta_$1.log" 2>&1; then
    echo "run.sh: timing at the $1 corner failed; last lines of $WORK/sta_$1.log:" >&2
    tail -20 "$WORK/sta_$1.log" >&2
    exit 1
  fi
}
sta_corner slow "$LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib" "$RCX/rules.openrcx.sky130A.max.calibre"
sta_corner fast "$LIB/sky130_fd_sc_hd__ff_100C_1v95.lib" "$RCX/rules.openrcx.sky130A.min.calibre"
T2=$(date +%s)

{
  echo "flow: $((T1 - T0)) s; sign-off timing: $((T2 - T1)) s"
  cat "$WORK/sta/slow.figures" "$WORK/sta/fast.figures"
} >"$LOG"
python3 "$ROOT/flow/figures.py" --drc "$REP/5_route_drc.rpt" --route-log "$LOGS/5_2_route.log" \
  --corner slow="$WORK/sta/slow.figures" --corner fast="$WORK/sta/fast.figures"
