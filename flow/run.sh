#!/usr/bin/env bash
# run.sh: the vastapline logic (rtl/vastapline_logic.sv: sequencer and code row)
# through the stock OpenROAD-flow-scripts flow ($FLOW_HOME, platform ihp-sg13g2)
# to a routed, filled and extracted design, then timed at the slow and the fast
# library corner with the 5% derate of flow/constraint.sdc (flow/sta.tcl).
# Prints, only when every step ran and every report was read:
#   route_violations = N       detailed-route DRC violations + antenna-violating nets
#   setup_slack_slow_ns = X    hold_slack_slow_ns = X
#   setup_slack_fast_ns = X    hold_slack_fast_ns = X
#   electrical_violations = N  Liberty's max slew, capacitance and fanout, both corners
#   outputs_not_one_flop = N   outputs whose fan-in is not a single flip-flop (the
#                              76 outputs, the 70 bank lines among them, must be 0)
#   cpu_s = N  wall_s = N      the run's own CPU (all processes) and wall time
# Exits non-zero, printing no figure, when a tool is missing, the flow fails, or
# a report is missing or unreadable. Works in build/flow/ (emptied first); the
# kit's files are read where $FLOW_HOME keeps them. NUM_CORES is 2 at most.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=$root/build/flow
cores=${NUM_CORES:-2}
[ "$cores" -gt 2 ] 2>/dev/null && cores=2

die() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || die "FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)"
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -f "$FLOW_HOME/Makefile" ] || die "$FLOW_HOME/Makefile is missing"
[ -d "$platform" ] || die "$platform is missing"
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null 2>&1 || die "$tool not found"
done
slow_lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
for f in "$slow_lib" "$fast_lib"; do
  [ -f "$f" ] || die "$f is missing"
done

rm -rf "$work" || die "cannot empty $work"
mkdir -p "$work" || die "cannot make $work"
design=ihp-sg13g2/vastapline_logic/base
results=$work/results/$design
reports=$work/reports/$design
logs=$work/logs/$design

cpu=0
wall=0
# timed LOG CMD...: runs CMD with its output in LOG, adds its CPU (user + system,
# children included) and wall seconds, and returns its status.
timed() {
  local log=$1 tf=$work/time.txt rc
  shift
  { TIMEFORMAT='%3R %3U %3S'; time "$@" >"$log" 2>&1; } 2>"$tf"
  rc=$?
  read -r r u s <"$tf"
  cpu=$(awk -v c="$cpu" -v u="$u" -v s="$s" 'BEGIN { printf "%.1f", c + u + s }')
  wall=$(awk -v c="$wall" -v r="$r" 'BEGIN { printf "%.1f", c + r }')
  return $rc
}

# 1. The stock flow, synthesis to the final extraction and GDS.
if ! timed "$work/flow.log" make -C "$FLOW_HOME" \
     DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" VASTAPLINE_ROOT="$root" \
     NUM_CORES="$cores" finish; then
  tail -40 "$work/flow.log" >&2
  die "the OpenROAD flow failed (log: $work/flow.log)"
fi
for f in "$results/5_route.odb" "$results/6_final.odb" "$results/6_final.spef" \
         "$results/6_final.gds" "$logs/5_2_route.json"; do
  [ -s "$f" ] || die "$f is missing or empty"
done
# The detailed router's DRC report: present, and empty when the route is clean.
[ -f "$reports/5_route_drc.rpt" ] || die "$reports/5_route_drc.rpt is missing"

# 2. Route violations: the detailed router's DRC count and antenna-violating nets,
#    both from its metrics; the DRC report's entries must agree with the count.
read -r drc ant < <(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
vals = [m.get(k) for k in keys]
if any(not isinstance(v, int) or v < 0 for v in vals):
    sys.exit(f"unreadable {dict(zip(keys, vals))}")
print(*vals)
PY
) || die "cannot read the route metrics in $logs/5_2_route.json"
[ -n "${ant:-}" ] || die "cannot read the route metrics in $logs/5_2_route.json"
rpt=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
[ "$rpt" = "$drc" ] || die "5_route_drc.rpt lists $rpt violations, the metrics $drc"

# 3. Slack at each library corner, one session each.
declare -A setup hold
elec=0
for corner in slow fast; do
  lib=$slow_lib
  [ $corner = fast ] && lib=$fast_lib
  if ! STA_LIB=$lib STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
       STA_SDC=$here/constraint.sdc STA_CORNER=$corner \
       timed "$work/sta_$corner.log" openroad -no_init -no_splash -threads 1 -exit "$here/sta.tcl"; then
    tail -20 "$work/sta_$corner.log" >&2
    die "timing at the $corner corner failed (log: $work/sta_$corner.log)"
  fi
  setup[$corner]=$(sed -nE 's/^setup_slack_ns = (-?[0-9.]+)$/\1/p' "$work/sta_$corner.log")
  hold[$corner]=$(sed -nE 's/^hold_slack_ns = (-?[0-9.]+)$/\1/p' "$work/sta_$corner.log")
  e=$(sed -nE 's/^electrical_violations = ([0-9]+)$/\1/p' "$work/sta_$corner.log")
  [ "$(echo "${setup[$corner]}" | wc -w)" = 1 ] && [ "$(echo "${hold[$corner]}" | wc -w)" = 1 ] &&
    [ "$(echo "$e" | wc -w)" = 1 ] || die "no slack figures in $work/sta_$corner.log"
  elec=$((elec + e))
  one= all=
  read -r one of all < <(sed -nE 's/^outputs_one_flop = ([0-9]+ of [0-9]+)$/\1/p' "$work/sta_$corner.log")
  [ -n "${all:-}" ] && [ "$all" -gt 0 ] || die "no output count in $work/sta_$corner.log"
  notone=$((all - one))
done

echo "route_violations = $((drc + ant))"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "electrical_violations = $elec"
echo "outputs_not_one_flop = $notone"
echo "cpu_s = $cpu"
echo "wall_s = $wall"
