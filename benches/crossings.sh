#!/usr/bin/env bash
# make crossings: signoff's rows at the crossings of the operating range, outside CI
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
jobs=${1:-3}
rm -rf "$out"
mkdir -p "$out"
echo "$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- benches gen xschem signoff doc/crossings_report.py || echo ' with uncommitted changes'), $(date -u +%F)" > "$out/commit.txt"

build/venv/bin/python signoff/crossings_rows.py --check || exit 1
status=0
for run in library:crossings periphery:crossings_periphery; do
    name=${run%%:*}
    mkdir -p "$out/$name"
    command="signoff run signoff/${run#*:}.toml --only spec -j $jobs --out $out/$name/signoff"
    echo "$command" > "$out/$name/command.txt"
    echo "crossings: $command"
    /usr/bin/time -o "$out/$name/time.txt" -f "%e s wall, %U s user, %S s system" $command > "$out/$name/signoff.log" 2>&1 || status=1
    tail -n 1 "$out/$name/signoff.log"
done

build/venv/bin/python doc/crossings_report.py "$out" doc/crossings.md || status=1
exit $status
