#!/usr/bin/env bash
# sar_ctrl through the OpenROAD flow: prints violations, slack at slow and fast, power_uw and its parts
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
activity=$work/activity
bench=$root/tests/logic/tb_sar_ctrl_activity.sv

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
command -v iverilog >/dev/null || die "iverilog is not installed"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
cell_models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for model in sg13g2_stdcell.v sg13g2_udp.v; do
  [ -f "$cell_models/$model" ] || die "no cell model $cell_models/$model"
done

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$activity"
mkdir -p "$work" "$activity"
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

# switching activity
# The routed netlist runs 32 conversions at typical delays, and its outputs must match
# the RTL's at every half cycle. Icarus takes only plain cell delays from the SDF. It
# stops at the top cell's wire delays (a port named hold reads as the keyword) and at
# COND entries, so both are dropped. The wires add a few ps, and every conditional arc
# also has a plain entry.
measure sdf MEASURE=sdf LIBERTY="$typical_lib" SDF_OUT="$activity/typical.sdf" > /dev/null
awk '
  /^ \(VOLTAGE|^ \(PROCESS|^ \(TEMPERATURE/ { next }
  /^ \(CELL$/ { held = $0; next }
  held != "" { top = /CELLTYPE "sar_ctrl"/; if (!top) print held; held = "" }
  top { if (/^ \)$/) top = 0; next }
  /^ *\(COND / { getline; next }
  /^  \(TIMINGCHECK/ { checks = 1; next }
  checks { if (/^  \)$/) checks = 0; next }
  { print }
' "$activity/typical.sdf" > "$activity/cells.sdf"
grep -q 'IOPATH' "$activity/cells.sdf" || die "no cell delays in $activity/cells.sdf"

simulate() {
  local name=$1
  shift
  iverilog -g2012 -o "$activity/$name.vvp" "$@" "$bench" > "$activity/${name}_build.log" 2>&1 \
    || { tail -n 20 "$activity/${name}_build.log" >&2; die "the $name simulation does not compile"; }
  (cd "$activity" && vvp -n "$name.vvp" "+vcd=$name.vcd" "+trace=$name.trace") \
    > "$activity/$name.log" 2>&1 \
    || { tail -n 20 "$activity/$name.log" >&2; die "the $name simulation failed"; }
  grep -q '^conversions = 32$' "$activity/$name.log" || die "the $name simulation did not finish"
  if grep -q 'SDF ERROR' "$activity/$name.log"; then
    die "the $name simulation did not read every delay, see $activity/$name.log"
  fi
}
simulate netlist -gspecify -DSDF='"cells.sdf"' "$results/6_final.v" \
  "$cell_models/sg13g2_stdcell.v" "$cell_models/sg13g2_udp.v"
simulate rtl "$root/rtl/sar_ctrl.sv"
[ "$(wc -l < "$activity/rtl.trace")" -eq 792 ] || die "the RTL trace is incomplete"
if ! cmp -s "$activity/rtl.trace" "$activity/netlist.trace"; then
  diff "$activity/rtl.trace" "$activity/netlist.trace" | head -n 6 >&2
  die "the routed netlist's outputs differ from the RTL's"
fi

power=$(measure power MEASURE=power LIBERTY="$typical_lib" \
  VCD="$activity/netlist.vcd" VCD_SCOPE=tb_sar_ctrl_activity/dut)

setup_slow=$(value setup_slack "$slow")
hold_slow=$(value hold_slack "$slow")
setup_fast=$(value setup_slack "$fast")
hold_fast=$(value hold_slack "$fast")
power_uw=$(value power_uw "$power")
annotated=$(value annotated_pins "$power")
pins=$(value pins "$power")

echo "flow: done in $((SECONDS - start)) s" >&2
printf 'flow: power from 32 simulated conversions of the routed netlist at typical,' >&2
printf ' %.0f of %.0f pins annotated from %s\n' "$annotated" "$pins" "$activity/netlist.vcd" >&2
echo "violations = $((route_count + antenna_count))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "power_uw = $power_uw"
for part in clock selects sequence rest; do
  echo "power_${part}_uw = $(value "power_${part}_uw" "$power")"
done
