#!/usr/bin/env bash
# make crossings: every bench at the crossings of the operating range, outside CI
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
crossings=slow_cold,fast_hot_low,fast_hot_high,passives_slow,transistors_slow
jobs=$(nproc)
status=0
rm -rf "$out"
mkdir -p "$out"
echo "$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- benches gen xschem signoff || echo ' with uncommitted changes'), $(date -u +%F)" > "$out/commit.txt"

run() {
    local name=$1; shift
    local command="signoff sim -j $jobs --out $out/$name signoff/crossings.toml $*"
    echo "$command" > "$out/$name.cmd"
    echo "crossings: $command"
    /usr/bin/time -f "crossings $name: %e s wall, %U s user, %S s system" $command > "$out/$name.log" 2>&1 || status=1
    tail -n 1 "$out/$name.log"
}

run nominal cell precharge bitline pattern_checkerboard pattern_inverse pattern_walking --corner "$crossings" --samples 0
run mismatch cell --corner "$crossings" --samples 40

build/venv/bin/python doc/crossings_report.py "$out" doc/crossings.md || status=1
exit $status
