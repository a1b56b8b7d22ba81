#!/usr/bin/env bash
# make cace: one bitcell's CACE datasheet, its summary checked and its ngspice CPU time summed
set -uo pipefail
cd "$(dirname "$0")/.."
cell=${1:?usage: cace/run.sh CELL [JOBS]}
jobs=${2:-2}
CACE=${CACE:-build/venv/bin/cace}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
runs=$PWD/build/cace/runs/$cell
log=build/cace/$cell.log

[ -x "$CACE" ] || { echo "cace $cell: no CACE at $CACE (requirements.txt, build/venv)" >&2; exit 1; }
[ -s "cace/$cell.yaml" ] || { echo "cace $cell: no datasheet cace/$cell.yaml" >&2; exit 1; }
build/venv/bin/python cace/extracted.py build/cace/signoff/report.json "$cell" > /dev/null || { echo "cace $cell: no extracted netlist (make cace-extracted)" >&2; exit 1; }
mkdir -p "$runs"
last=$(ls -d "$runs"/RUN_* 2>/dev/null | sort | tail -n 1)

# CACE exits 0 when it cannot read a datasheet, so its run folder is checked too
"$CACE" "cace/$cell.yaml" -s schematic -j "$jobs" --parallel-parameters 1 --max-runs 1 \
    --run-path "$runs" --no-progress-bar > "$log" 2>&1
code=$?
run=$(ls -d "$runs"/RUN_* 2>/dev/null | sort | tail -n 1)
if [ -z "$run" ] || [ "$run" = "$last" ] || [ ! -s "$run/summary.md" ]; then
    echo "cace $cell: CACE exit $code, and no new run with a summary (see $log)"
    exit 1
fi

# every row must have run; a missed limit is reported and fails the target
rows=$(grep -c '^| [^:]' "$run/summary.md")
rows=$((rows - 1))
pass=$(grep -c 'Pass ✅' "$run/summary.md")
fail=$(grep -c 'Fail ❌' "$run/summary.md")
datafiles=$(find "$run/parameters" -name '*.data' | wc -l)
cpufiles=$(find "$run/parameters" -name cpu_s.txt | wc -l)
cpu=$(find "$run/parameters" -name cpu_s.txt -exec cat {} + | awk '{s += $1} END {printf "%.0f", s}')
echo "cace $cell: CACE exit $code; $rows rows, $pass met, $fail missed; $datafiles simulations, ngspice $cpu CPU-s; $run/summary.md"
grep 'Fail ❌' "$run/summary.md" | sed "s/^/cace $cell: missed: /"
if [ "$rows" -lt 1 ] || [ $((pass + fail)) -ne "$rows" ] || [ "$cpufiles" -ne "$datafiles" ]; then
    echo "cace $cell: $((rows - pass - fail)) rows did not run, or $cpufiles CPU-time files for $datafiles simulations (see $log)"
    exit 1
fi
[ "$fail" -eq 0 ] || exit 2
[ "$code" -eq 0 ] || { echo "cace $cell: CACE exit $code with every row met (see $log)"; exit 1; }
exit 0
