#!/bin/sh
# Both rule checks on one GDS, their counts printed as figures
set -u
gds=$1
cell=$2
python=${PYTHON_EXE:?PYTHON_EXE names no Python with klayout}
here=$(dirname "$0")

for rule in lu_b wide_space; do
    out=$("$python" "$here/$rule.py" "$gds" "$cell")
    status=$?
    printf '%s\n' "$out"
    if [ "$status" -gt 1 ]; then
        echo "$rule: the check did not run (status $status)" >&2
        exit 2
    fi
    count=$(printf '%s\n' "$out" | sed -n 's/.* violations = \([0-9][0-9]*\)$/\1/p' | tail -n 1)
    if [ -z "$count" ]; then
        echo "$rule: no count line" >&2
        exit 2
    fi
    echo "${rule}_violations = $count"
done
