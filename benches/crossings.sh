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
command="signoff run signoff/crossings.toml --only spec -j $jobs --out $out/signoff"
echo "$command" > "$out/command.txt"
echo "crossings: $command"
/usr/bin/time -o "$out/time.txt" -f "%e s wall, %U s user, %S s system" $command > "$out/signoff.log" 2>&1
status=$?
tail -n 1 "$out/signoff.log"

build/venv/bin/python doc/crossings_report.py "$out" doc/crossings.md || status=1
exit $status
