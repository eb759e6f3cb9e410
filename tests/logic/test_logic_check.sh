#!/usr/bin/env bash
# Tests of scripts/logic_check.sh and its benches, from a good vector file
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
vectors=${1:-$root/build/model/ctrl_vectors.txt}
work=$root/build/logic/selftest
check=$root/scripts/logic_check.sh
errors=0

[ -f "$vectors" ] || { echo "test_logic_check: no vector file at $vectors" >&2; exit 2; }
rm -rf "$work"
mkdir -p "$work"

# run the check on one case, keep its status and output
run_case() {
  local name=$1
  shift
  status=0
  "$check" --work "$work/$name" "$@" > "$work/$name.out" 2>&1 || status=$?
}

expect() {
  local name=$1 condition=$2
  if eval "$condition"; then
    echo "pass  $name"
  else
    echo "FAIL  $name ($condition, status $status)"
    tail -n 5 "$work/$name.out" | sed 's/^/      /'
    errors=$((errors + 1))
  fi
}

has_line() {
  grep -qx "$2" "$work/$1.out"
}

# vector file with one line edited by an awk program
edit_vectors() {
  awk "$2" "$vectors" > "$work/$1.txt"
  if cmp -s "$vectors" "$work/$1.txt"; then
    echo "FAIL  $1 (the edit changed nothing)"
    errors=$((errors + 1))
  fi
}

# RTL with one line changed by sed
mutate_rtl() {
  sed "$2" "$root/rtl/sar_ctrl.sv" > "$work/$1.sv"
  if cmp -s "$root/rtl/sar_ctrl.sv" "$work/$1.sv"; then
    echo "FAIL  $1 (the edit changed nothing)"
    errors=$((errors + 1))
  fi
}

run_case good --vectors "$vectors"
expect good '[ $status -eq 0 ] && has_line good "failures = 0" && has_line good "unknown_outputs = 0"'

# pm8 of code 700 in cycle 9 is C, so exactly one check must fail
edit_vectors one_level '$1 == 700 && $2 == 9 { $3 = substr($3, 1, 4) "G" substr($3, 6) } { print }'
run_case one_level --vectors "$work/one_level.txt"
expect one_level '[ $status -eq 0 ] && has_line one_level "failures = 1"'

run_case missing --vectors "$work/no_such_file.txt"
expect missing '[ $status -eq 2 ] && ! grep -q "^failures" "$work/missing.out"'

edit_vectors bad_letter '$1 == 512 && $2 == 6 { $3 = "X" substr($3, 2) } { print }'
run_case bad_letter --vectors "$work/bad_letter.txt"
expect bad_letter '[ $status -eq 2 ] && ! grep -q "^failures" "$work/bad_letter.out"'

edit_vectors short_levels '$1 == 3 && $2 == 12 { $3 = substr($3, 2) } { print }'
run_case short_levels --vectors "$work/short_levels.txt"
expect short_levels '[ $status -eq 2 ] && ! grep -q "^failures" "$work/short_levels.out"'

edit_vectors dropped_line '!($1 == 1023 && $2 == 4) { print }'
run_case dropped_line --vectors "$work/dropped_line.txt"
expect dropped_line '[ $status -eq 2 ] && ! grep -q "^failures" "$work/dropped_line.out"'

edit_vectors extra_field '$1 == 40 && $2 == 2 { $0 = $0 " 7" } { print }'
run_case extra_field --vectors "$work/extra_field.txt"
expect extra_field '[ $status -eq 2 ] && ! grep -q "^failures" "$work/extra_field.out"'

# dout unknown until the first eoc: 46 checks of 10 bits in the reset bench
mutate_rtl dout_no_reset "/dout       <= 10'd0;/d"
run_case dout_no_reset --vectors "$vectors" --rtl "$work/dout_no_reset.sv"
expect dout_no_reset '[ $status -eq 0 ] && has_line dout_no_reset "unknown_outputs = 460"'

mutate_rtl dout_order 's/dout <= {decided, cmp};/dout <= {cmp, decided};/'
run_case dout_order --vectors "$vectors" --rtl "$work/dout_order.sv"
expect dout_order '[ $status -eq 0 ] && ! has_line dout_order "failures = 0"'

mutate_rtl cclk_phase 's/assign cclk = fire & ~clk;/assign cclk = fire \& clk;/'
run_case cclk_phase --vectors "$vectors" --rtl "$work/cclk_phase.sv"
expect cclk_phase '[ $status -eq 0 ] && ! has_line cclk_phase "failures = 0"'

# groups released only on the rising edge of cycle 2, when their input switches close
mutate_rtl group_late 's/assign group_off = float_low | track_high;/assign group_off = track_high;/'
run_case group_late --vectors "$vectors" --rtl "$work/group_late.sv"
expect group_late '[ $status -eq 0 ] && ! has_line group_late "failures = 0"'

# tops still tracking when the groups go to ground
mutate_rtl smp_long 's/assign smp       = track_high & ~track_late;/assign smp       = track_high;/'
run_case smp_long --vectors "$vectors" --rtl "$work/smp_long.sv"
expect smp_long '[ $status -eq 0 ] && ! has_line smp_long "failures = 0"'

echo "errors = $errors"
[ $errors -eq 0 ]
