#!/usr/bin/env bash
# make lib: the characteriser's runs at every corner, then build/lib/CORNER/grotile.lib and their CPU time
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${GROTILE_PYTHON:-build/venv/bin/python}
JOBS=${LIB_JOBS:-3}
out=build/char
corners="tt ss ff"

signoff sim signoff/grotile_lib.toml char_tile char_precharge -j "$JOBS" --out "$out" || exit 1
status=0
for corner in $corners; do
    "$PY" char/write_lib.py "$corner" "$out/spec/char_tile/$corner" "$out/spec/char_precharge/$corner" \
        "build/lib/$corner/grotile.lib" || status=1
done
# ngspice's own CPU time of each run (benches/cpu_time.sh); a run without it fails
runs=("$out"/spec/char_*/*/)
cpu=()
for run in "${runs[@]}"; do
    if [ -s "$run/cpu_s.txt" ]; then cpu+=("$run/cpu_s.txt"); else echo "characterise: no CPU time in $run"; status=1; fi
done
[ ${#cpu[@]} -eq 6 ] || { echo "characterise: ${#cpu[@]} runs with a CPU time, not 6"; status=1; }
[ ${#cpu[@]} -gt 0 ] && awk '{sum += $1; n++} END {printf "cpu characteriser: %d runs, ngspice %.0f CPU-s (%.1f CPU-minutes)\n", n, sum, sum / 60}' "${cpu[@]}"
exit $status
