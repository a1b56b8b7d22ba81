#!/usr/bin/env bash
# make macro-flow: the 16x16 tile placed and routed by OpenROAD on sky130hd, its GDS checked by KLayout
set -uo pipefail
cd "$(dirname "$0")/../.."
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=$FLOW_HOME/platforms/sky130hd
out=${MACRO_FLOW_OUT:-build/macro_flow}
# the library's LEF: the tile, and the precharge cell that its Liberty also holds
lef="views/lef/grotile_array_16x16_b10.lef views/lef/grotile_precharge.lef"
lib=${MACRO_LIB:-views/lib/tt/grotile.lib}
gds=build/gds/grotile_array_16x16_b10.gds
PY=${PYTHON:-build/venv/bin/python}
fail() { echo "macro flow: $*" >&2; exit 1; }

for tool in openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -x /usr/bin/time ] || fail "/usr/bin/time is missing (Debian package time)"
[ -x "$PY" ] || fail "no Python at $PY"
for file in $lef "$lib" "$gds" "$platform/lef/sky130_fd_sc_hd.tlef" "$platform/lef/sky130_fd_sc_hd_merged.lef" \
            "$platform/gds/sky130_fd_sc_hd.gds" "$platform/sky130hd.lyt" "$platform/drc/sky130hd.lydrc" \
            "$FLOW_HOME/util/def2stream.py" "$FLOW_HOME/util/generate_klayout_tech.py"; do
    [ -s "$file" ] || fail "$file is missing"
done
rm -rf "$out"
mkdir -p "$out"
timed() { local name=$1; shift; /usr/bin/time -o "$out/time_$name.txt" -f "%x %U %S %e" "$@"; }

# place and route
MACRO_FLOW_OUT=$out MACRO_LEF=$lef MACRO_LIB=$lib \
    timed openroad openroad -no_init -exit flow/macro/flow.tcl > "$out/openroad.log" 2>&1

# GDS and the platform's KLayout DRC, as the flow's gds and drc steps make them
if [ -s "$out/macro_demo.def" ]; then
    cp "$platform/lef/sky130_fd_sc_hd.tlef" "$out/klayout_tech.lef"
    python3 "$FLOW_HOME/util/generate_klayout_tech.py" --template "$platform/sky130hd.lyt" \
        --output "$out/klayout.lyt" --reference-dir "$out" \
        --lef-files "$out/klayout_tech.lef" "$platform/lef/sky130_fd_sc_hd_merged.lef" $lef
    timed merge klayout -zz -rd design_name=macro_demo -rd in_def="$out/macro_demo.def" \
        -rd in_files="$platform/gds/sky130_fd_sc_hd.gds $gds" -rd seal_file= \
        -rd out_file="$out/macro_demo.gds" -rd tech_file="$out/klayout.lyt" -rd layer_map= \
        -r "$FLOW_HOME/util/def2stream.py" > "$out/merge.log" 2>&1
    timed drc klayout -zz -rd in_gds="$PWD/$out/macro_demo.gds" -rd report_file="$PWD/$out/drc.lyrdb" \
        -r "$platform/drc/sky130hd.lydrc" > "$out/klayout_drc.log" 2>&1
fi

"$PY" flow/macro/check_run.py "$out"
