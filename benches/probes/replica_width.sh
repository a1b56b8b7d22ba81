#!/usr/bin/env bash
# probe: the timer bench, nominal devices at tt, ss and ff, with the replica device drawn at other widths
#   bash benches/probes/replica_width.sh W [W ...]   (after make; writes build/probe_replica_width/)
# Each width is drawn by the generator into its own folder beside the built cells, its
# schematic netlist takes the same width, and signoff sim extracts and runs it there.
set -euo pipefail
cd "$(dirname "$0")/../.."
[ $# -ge 1 ] || { echo "usage: replica_width.sh W [W ...]" >&2; exit 2; }
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
cell=grotile_precharge_timer
base=build/probe_replica_width
for w in "$@"; do
    [[ $w =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "replica_width.sh: '$w' is no width in um" >&2; exit 2; }
    out=$base/w$w
    rm -rf "$out"
    mkdir -p "$out/mag" "$out/lef" "$out/netlist" "$out/log"
    cp build/mag/*.mag "$out/mag/"
    rm -f "$out/mag/$cell.mag"
    cp build/lef/grotile_column_16_b10.lef "$out/lef/"
    GROTILE_CELL=$cell GROTILE_GEN=precharge_timer.tcl GROTILE_CALL="precharge_timer_draw w_rep $w" GROTILE_OUT=$out \
        magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" gen/build.tcl \
        > "$out/log/$cell.magic.log" 2>&1 </dev/null || { echo "replica_width.sh: magic failed at $w um" >&2; exit 1; }
    grep -q "Magic full DRC alone: 0" "$out/log/$cell.magic.log" || { echo "replica_width.sh: DRC errors at $w um" >&2; exit 1; }
    # the schematic's replica device at the same width
    sed -E "s/^(XMPR .* W=)[0-9.]+( .*)$/\1$w\2/" build/netlist/$cell.spice > "$out/netlist/$cell.spice"
    grep -q "^XMPR .* W=$w " "$out/netlist/$cell.spice" || { echo "replica_width.sh: no XMPR in the netlist" >&2; exit 1; }
    cat > "$out/probe.toml" <<EOF
include = ["signoff/grotile_periphery.toml"]

[[cell]]
name = "$cell"
layout = "$out/gds/{cell}.gds"
schematic = "$out/netlist/{cell}.spice"
EOF
    echo "replica width $w um:"
    signoff sim "$out/probe.toml" timer --corner tt,ss,ff --samples 0 -j 2 --out "$out/sim" | grep "^timer "
done
