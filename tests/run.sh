#!/usr/bin/env bash
# make test: the project's own tests (pytest), then signoff run whole on every
# configuration, then the open list signoff/pending. Exits non-zero when a test
# fails, when pytest collects no test, or when signoff's verdict is FAIL or ERROR.
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${GROTILE_PYTHON:-build/venv/bin/python}
[ -x "$PY" ] || { echo "run.sh: no Python at $PY; .ci/run makes build/venv" >&2; exit 1; }
status=0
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
# the cell bench's cost: ngspice's elapsed time summed over its runs (one thread each)
logs=(build/signoff/grotile/spec/cell/*/run.log)
if [ -e "${logs[0]}" ]; then
    awk '/^Total elapsed time \(seconds\) =/ {sum += $6; n++} END {printf "cell bench: %d runs, ngspice elapsed %.0f s summed (%.1f CPU-minutes at one thread a run)\n", n, sum, sum / 60}' "${logs[@]}"
else
    echo "cell bench: no run logs in build/signoff/grotile/spec/cell"
    status=1
fi
echo "--- signoff/pending: what is not met yet ---"
cat signoff/pending
exit $status
