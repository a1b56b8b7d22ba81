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
