#!/usr/bin/env bash
# probe: a pattern bench with a 20 ps step and every cell's Q and QB saved, for the lines' extremes and the unselected cells
#   bash benches/probes/cell_disturb.sh PATTERN CORNERS   (after make; writes build/probe_cell_disturb/PATTERN/)
set -euo pipefail
cd "$(dirname "$0")/../.."
[ $# -eq 2 ] || { echo "usage: cell_disturb.sh PATTERN CORNERS" >&2; exit 2; }
pattern=$1
corners=$2
deck=benches/pattern_$pattern.spice
[ -f "$deck" ] || { echo "cell_disturb.sh: no deck $deck" >&2; exit 2; }
out=build/probe_cell_disturb/$pattern
rm -rf "$out" && mkdir -p "$out"
nodes=$(for r in $(seq 0 15); do for c in $(seq 0 15); do printf ' v(xa.q_r%d_c%d) v(xa.qb_r%d_c%d)' "$r" "$c" "$r" "$c"; done; done)
sed -e "s|^\.include stimulus.spice$|.include $PWD/benches/stimulus.spice|" \
    -e "s|^\.tran 200p {t_end}$|.tran 20p {t_end}|" \
    -e "s|^\(\.save .*\)$|\1$nodes|" \
    -e "s|^\(wrdata pattern_waves.txt .*\)$|\1$nodes|" "$deck" > "$out/deck.spice"
grep -q '^\.tran 20p ' "$out/deck.spice" && grep -q 'xa.qb_r15_c15' "$out/deck.spice" || { echo "cell_disturb.sh: the deck did not take the changes" >&2; exit 1; }
cat > "$out/probe.toml" <<TOML
include = ["signoff/grotile.toml"]

[[bench]]
name = "disturb"
deck = "$out/deck.spice"
post = "build/venv/bin/python benches/probes/cell_disturb.py"
TOML
signoff sim "$out/probe.toml" disturb --corner "$corners" -j 3 --out "$out/sim"
