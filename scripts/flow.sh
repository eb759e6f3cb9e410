#!/usr/bin/env bash
# sar_ctrl through the OpenROAD flow: prints violations, slack at slow and fast, power_uw
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=${NUM_CORES:-2}
# each signoff run gets its own folder, since runs of one bench may overlap
work=${SIGNOFF_DIR:-$root/build}/flow
design=ihp-sg13g2/sar_ctrl/base
results=$work/results/$design
reports=$work/reports/$design
sdc=$root/flow/constraint.sdc

# Yosys's abc can hang on a long TMPDIR when TERM is unset.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

die() {
  echo "flow: $*" >&2
  exit 1
}

flow_make() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

[ -f "$FLOW_HOME/Makefile" ] || die "no OpenROAD flow at $FLOW_HOME"
command -v openroad >/dev/null || die "openroad is not installed"
command -v yosys >/dev/null || die "yosys is not installed"

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
start=$SECONDS
if ! flow_make finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  die "the flow stopped, see $work/flow.log"
fi
echo "flow: finished in $((SECONDS - start)) s" >&2

# platform libraries
liberty() {
  local files
  files=$(flow_make "print-$1" 2>/dev/null | sed -n "s/^$1: *//p")
  read -r -a files <<< "$files"
  [ ${#files[@]} -eq 1 ] && [ -f "${files[0]}" ] \
    || die "expected one Liberty file in $1, got '${files[*]}'"
  echo "${files[0]}"
}
slow_lib=$(liberty SLOW_LIB_FILES)
fast_lib=$(liberty FAST_LIB_FILES)
typical_lib=$(liberty TYP_LIB_FILES)

measure() {
  local name=$1 log=$work/measure_$1.log
  shift
  if ! env "$@" RESULTS="$results" SDC="$sdc" \
      openroad -no_init -no_splash -exit "$root/flow/measure.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    die "measurement $name failed, see $log"
  fi
  grep '^FIGURE ' "$log" || die "measurement $name printed no figure"
}

value() {
  local found
  found=$(echo "$2" | awk -v name="$1" '$1 == "FIGURE" && $2 == name { print $3 }')
  [[ $found =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || die "no number for $1"
  echo "$found"
}

# routing violations
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || die "no detailed routing report at $drc_report"
route_log=$work/logs/$design/5_2_route.log
[ -f "$route_log" ] || die "no detailed routing log at $route_log"
route_count=$(sed -n 's/.*Number of violations = \([0-9]\+\).*/\1/p' "$route_log" | tail -n 1)
[ -n "$route_count" ] || die "no violation count in $route_log"
report_count=$(grep -c 'violation type' "$drc_report" || true)
if [ "$report_count" -gt "$route_count" ]; then
  route_count=$report_count
fi

checks=$(measure checks MEASURE=checks)
antenna_count=$(value antenna_violations "$checks")
antenna_count=$(printf "%.0f" "$antenna_count")

# timing, one corner per session
slow=$(measure slow MEASURE=timing LIBERTY="$slow_lib")
fast=$(measure fast MEASURE=timing LIBERTY="$fast_lib")
power=$(measure power MEASURE=power LIBERTY="$typical_lib")

setup_slow=$(value setup_slack "$slow")
hold_slow=$(value hold_slack "$slow")
setup_fast=$(value setup_slack "$fast")
hold_fast=$(value hold_slack "$fast")
power_uw=$(value power_uw "$power")

echo "flow: done in $((SECONDS - start)) s" >&2
echo "violations = $((route_count + antenna_count))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "power_uw = $power_uw"
