#!/usr/bin/env bash
# Probe: signoff's drc, lvs and pex on the reference's res_xhigh_po chain (two bars in series)
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/probe_res
rm -rf "$out" && mkdir -p "$out/log"
GROTILE_CELL=grotile_res_probe GROTILE_GEN=bias.tcl GROTILE_CALL="res_probe_draw" GROTILE_OUT=$out \
    magic -dnull -noconsole -rcfile "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc" gen/build.tcl \
    > "$out/log/magic.log" 2>&1 </dev/null
bash xschem/netlist.sh grotile_res_probe "$out/netlist" benches/probes
signoff run benches/probes/res_probe.toml --only drc,lvs,pex -j "${1:-2}" --out build/signoff_res_probe -v

# the same layout against a schematic R1 of 40 um: lvs must fail
mkdir -p "$out/netlist_l40"
sed 's/ L=20 / L=40 /' "$out/netlist/grotile_res_probe.spice" > "$out/netlist_l40/grotile_res_probe.spice"
grep -q ' L=40 ' "$out/netlist_l40/grotile_res_probe.spice" || { echo "res_probe: no L=20 to change" >&2; exit 1; }
if signoff run benches/probes/res_probe.toml -D netlist=netlist_l40 --only lvs -j 1 --out build/signoff_res_probe_l40 -v; then
    echo "res_probe: lvs took a schematic resistor twice as long as drawn" >&2
    exit 1
fi
echo "res_probe: lvs refuses a schematic resistor twice as long as drawn"
