#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  chopgen through ORFS sky130hd, print DRC and slack
# ---------------------------------------------------------------------------
set -euo pipefail

die() { echo "run.sh: $*" >&2; exit 1; }

# paths
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=$(realpath "${FLOW_HOME:?FLOW_HOME is not set}")
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/chopflow}")
case "$work/" in
  "$flow_home"/*) die "work folder $work is inside FLOW_HOME" ;;
  "$root"/build/*) ;;
  "$root"/*) die "work folder $work is inside the committed tree" ;;
esac
logs=$work/logs/sky130hd/chopgen/base
reports=$work/reports/sky130hd/chopgen/base
log=$work/run.log

# tools
export NUM_CORES=4 TMPDIR=/tmp TERM=${TERM:-xterm}
orfs=(make --no-print-directory -f "$flow_home/Makefile" FLOW_VARIANT=base
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# flow, fresh, run from the work folder so stray files land there
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
cd "$work"
"${orfs[@]}" finish drc >"$log" 2>&1 || die "flow failed, see $log"

# timing, both corners
"${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=7_sta \
  >>"$log" 2>&1 || die "sta failed, see $log"

# violations: detailed route, antenna, KLayout DRC
route=$logs/5_2_route.json
drt=$(jq -er '.detailedroute__route__drc_errors' "$route") || die "no route DRC count"
ant=$(jq -er '.detailedroute__antenna__violating__nets' "$route") || die "no antenna count"
drc=$(<"$reports/6_drc_count.rpt") || die "no KLayout DRC count"
for n in "$drt" "$ant" "$drc"; do
  [[ $n =~ ^[0-9]+$ ]] || die "unparsable violation count '$n'"
done

# slack, minimum over slow and fast
slack() {
  awk -v check="$1" '$1 == "slack" && $3 == check {
      if ($4 !~ /^-?[0-9]+\.[0-9]+$/) { bad = 1; exit }
      n[$2]++; if (!seen++ || $4 < min) min = $4 }
    END { if (bad || n["slow"] != 1 || n["fast"] != 1) exit 1; print min }' "$logs/7_sta.log"
}
setup=$(slack setup) || die "setup slack missing for a corner"
hold=$(slack hold) || die "hold slack missing for a corner"

echo "violations = $((drt + ant + drc))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
