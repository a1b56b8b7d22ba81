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
for config in signoff/grotile.toml; do
    if [ -x /usr/bin/time ]; then
        /usr/bin/time -f "stage signoff $config: %e s wall, %U s user, %S s system" signoff run "$config"
    else
        signoff run "$config"
    fi
    code=$?
    echo "signoff $config: exit $code"
    [ $code -eq 0 ] || status=1
done
# the cell bench's cost: ngspice's own CPU time, written by each run (benches/cpu_time.sh)
runs=(build/signoff/grotile/spec/cell/*/)
cpu=(build/signoff/grotile/spec/cell/*/cpu_s.txt)
if [ -e "${cpu[0]}" ] && [ ${#cpu[@]} -eq ${#runs[@]} ]; then
    awk '{sum += $1; n++} END {printf "cell bench: %d runs, ngspice CPU %.0f s summed (%.1f CPU-minutes)\n", n, sum, sum / 60}' "${cpu[@]}"
else
    echo "cell bench: ${#runs[@]} run folders but ${#cpu[@]} CPU-time files in build/signoff/grotile/spec/cell"
    status=1
fi
echo "--- signoff/pending: what is not met yet ---"
cat signoff/pending
exit $status
