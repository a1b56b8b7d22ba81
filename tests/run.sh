#!/usr/bin/env bash
# make test: own layout checks, pytest, signoff on every configuration, the open list
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${GROTILE_PYTHON:-build/venv/bin/python}
[ -x "$PY" ] || { echo "run.sh: no Python at $PY; .ci/run makes build/venv" >&2; exit 1; }
status=0

make -s check-ring check-tap || status=1

t0=$(date +%s)
"$PY" -m pytest -q -p no:cacheprovider tests
code=$?
t1=$(date +%s)
echo "stage own-tests: $((t1 - t0)) s (pytest exit $code)"
[ $code -eq 0 ] || status=1
# the tile as a macro in OpenROAD on sky130hd, with its GDS checked by KLayout
t0=$(date +%s)
make -s macro-flow
code=$?
echo "stage macro-flow: $(( $(date +%s) - t0 )) s (exit $code)"
[ $code -eq 0 ] || status=1
timed() {
    local name=$1; shift
    if [ -x /usr/bin/time ]; then /usr/bin/time -f "stage $name: %e s wall, %U s user, %S s system" "$@"; else "$@"; fi
}
for config in signoff/grotile.toml signoff/grotile_lib.toml signoff/grotile_periphery.toml; do
    # the Liberty that signoff/grotile_lib.toml holds the committed views/lib to
    if [ "$config" = signoff/grotile_lib.toml ]; then
        timed "make lib" bash char/characterise.sh || status=1
    fi
    timed "signoff $config" signoff run "$config"
    code=$?
    echo "signoff $config: exit $code"
    [ $code -eq 0 ] || status=1
done
# each bench's and each fault's cost: ngspice's own CPU time, written by every run
# (benches/cpu_time.sh); a bench with a run folder but no CPU-time file fails
cpu_sum() {
    local what=$1; shift
    local runs=("$@") cpu=() run
    for run in "${runs[@]}"; do [ -e "$run/cpu_s.txt" ] && cpu+=("$run/cpu_s.txt"); done
    if [ ${#cpu[@]} -ne ${#runs[@]} ]; then
        echo "cpu $what: ${#runs[@]} runs but ${#cpu[@]} CPU-time files"
        return 1
    fi
    awk -v what="$what" '{sum += $1; n++} END {printf "cpu %s: %d runs, ngspice %.0f CPU-s (%.1f CPU-minutes)\n", what, n, sum, sum / 60}' "${cpu[@]}"
}
for pair in grotile:cell grotile:bitline grotile:pattern_checkerboard grotile:pattern_inverse grotile:pattern_walking \
            grotile:neighbour grotile:tile_8x8 grotile_lib:tile grotile_periphery:bias grotile_periphery:timer \
            grotile_periphery:timer_tile grotile_periphery:sense; do
    report=build/signoff/${pair%%:*} bench=${pair#*:}
    runs=("$report"/spec/$bench/*/)
    if [ -d "${runs[0]}" ]; then cpu_sum "bench $bench" "${runs[@]}" || status=1
    else echo "cpu bench $bench: no runs in $report/spec/$bench"; status=1; fi
done
for fault in build/signoff/grotile/faults/*/ build/signoff/grotile_periphery/faults/*/; do
    name=$(basename "$fault")
    runs=("$fault"run/spec/*/*/)
    if [ -d "${runs[0]}" ]; then cpu_sum "fault $name" "${runs[@]}" || status=1
    else echo "cpu fault $name: no simulation (a build and a check)"; fi
done
echo "--- signoff/pending: what is not met yet ---"
cat signoff/pending
exit $status
