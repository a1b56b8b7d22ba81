#!/usr/bin/env bash
# Probe: the neighbour bench on the 16x16 with a strap after every second column, the first floor plan
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${1:-build/probe_neighbour_first}
rm -rf "$out" && mkdir -p "$out"
git ls-files -co --exclude-standard | grep -v '^build/' | tar cf - -T - | (cd "$out" && tar xf -)
mkdir -p "$out/build" && ln -s "$PWD/build/venv" "$out/build/venv"
cd "$out"
sed -i 's/^\(GEN_grotile_array_16x16_b10 := .*kind array\)$/\1 strap_every 2/' Makefile
sed -i 's/^block grotile_array_16x16_b10 16 16 10 1 1$/block grotile_array_16x16_b10 16 16 10 1 2/' xschem/blocks_sch.tcl
grep -q 'kind array strap_every 2$' Makefile && grep -q '^block grotile_array_16x16_b10 16 16 10 1 2$' xschem/blocks_sch.tcl \
    || { echo "neighbour_first_floorplan: the 16x16's lines in Makefile or xschem/blocks_sch.tcl have moved" >&2; exit 1; }
tclsh xschem/blocks_sch.tcl
make -j2 build/gds/grotile_array_16x16_b10.gds build/netlist/.done > make.log 2>&1
signoff sim signoff/grotile.toml neighbour --corner tt,ss,ff --samples 0 -j 2 --out build/sim
