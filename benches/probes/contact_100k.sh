#!/usr/bin/env bash
# Probe: a 100 kOhm BLB contact in cell (5, 6) of the 16x16, checkerboard at ss on the schematic netlist
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${1:-build/probe_contact_100k}
rm -rf "$out" && mkdir -p "$out"
git ls-files -co --exclude-standard | grep -v '^build/' | tar cf - -T - | (cd "$out" && tar xf -)
mkdir -p "$out/build" && cp -a build/netlist build/gds build/mag build/lef "$out/build/"
ln -s "$PWD/build/venv" "$out/build/venv"
netlist=$out/build/netlist/grotile_array_16x16_b10.spice
grep -q '^xb_r5_c6 BL\[6\] BLB\[6\] ' "$netlist" || { echo "contact_100k: no cell xb_r5_c6 on BLB[6] in $netlist" >&2; exit 1; }
sed -i 's/^xb_r5_c6 BL\[6\] BLB\[6\] \(.*\)$/xb_r5_c6 BL[6] blb_contact_r5_c6 \1\nRcontact blb_contact_r5_c6 BLB[6] 100k/' "$netlist"
cd "$out" && signoff sim signoff/grotile.toml pattern_checkerboard --corner ss --samples 0 --schematic -j 1 --out build/sim
