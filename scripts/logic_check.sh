#!/usr/bin/env bash
# Icarus benches of sar_ctrl: prints failures and unknown_outputs
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
vectors=$root/build/model/ctrl_vectors.txt
rtl=$root/rtl/sar_ctrl.sv
work=$root/build/logic

while [ $# -gt 0 ]; do
  case $1 in
    --vectors) vectors=$2; shift 2 ;;
    --rtl)     rtl=$2; shift 2 ;;
    --work)    work=$2; shift 2 ;;
    *) echo "logic_check: unknown argument '$1'" >&2; exit 2 ;;
  esac
done

die() {
  echo "logic_check: $*" >&2
  exit 2
}

[ -f "$rtl" ] || die "no RTL at $rtl"
[ -f "$vectors" ] || die "no vector file at $vectors"
mkdir -p "$work"

# build
iverilog -g2012 -o "$work/tb_sar_ctrl.vvp" \
  "$root/tests/logic/tb_sar_ctrl.sv" "$rtl" > "$work/build.log" 2>&1 \
  || { cat "$work/build.log" >&2; die "the main bench does not compile"; }
iverilog -g2012 -o "$work/tb_sar_ctrl_reset.vvp" \
  "$root/tests/logic/tb_sar_ctrl_reset.sv" "$rtl" >> "$work/build.log" 2>&1 \
  || { cat "$work/build.log" >&2; die "the reset bench does not compile"; }

# run
status=0
vvp -n "$work/tb_sar_ctrl.vvp" "+vectors=$vectors" > "$work/tb_sar_ctrl.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
  tail -n 20 "$work/tb_sar_ctrl.log" >&2
  die "the main bench stopped with status $status"
fi
vvp -n "$work/tb_sar_ctrl_reset.vvp" > "$work/tb_sar_ctrl_reset.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
  tail -n 20 "$work/tb_sar_ctrl_reset.log" >&2
  die "the reset bench stopped with status $status"
fi

# figures
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || die "no single '$name' line in $log"
  echo "${lines##* }"
}

failures=$(figure failures "$work/tb_sar_ctrl.log")
unknown=$(figure unknown_outputs "$work/tb_sar_ctrl_reset.log")

grep -hE '^(FAIL|pd release|[0-9]+ unknown output)' \
  "$work/tb_sar_ctrl.log" "$work/tb_sar_ctrl_reset.log" | head -n 30 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"

# Both figures were measured, so the run itself succeeded. Judging them is left
# to signoff, which counts a failed command as a crash and not as a caught fault.
exit 0
