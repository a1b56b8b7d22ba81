#!/usr/bin/env bash
# One tile of the user's size: gen/tile.sh ROWS COLS BETA [BUILD] (make tile ROWS= COLS= BETA=)
set -uo pipefail
cd "$(dirname "$0")/.."
refuse() { echo "make tile: $*; nothing written" >&2; exit 2; }

[ $# -ge 3 ] || refuse "give ROWS, COLS and BETA, e.g. make tile ROWS=8 COLS=12 BETA=1.5"
rows=$1 cols=$2 beta=$3 build=${4:-build}
for pair in "ROWS:$rows" "COLS:$cols"; do
    name=${pair%%:*} value=${pair#*:}
    [[ $value =~ ^[0-9]+$ ]] && [ "$((10#$value))" -ge 2 ] && [ "$((10#$value))" -le 32 ] \
        || refuse "$name must be a whole number from 2 to 32, not '$value'"
done
rows=$((10#$rows)) cols=$((10#$cols))
case $beta in
    1.0) tag=10 ;;
    1.5) tag=15 ;;
    2.0) tag=20 ;;
    *) refuse "BETA must be 1.0, 1.5 or 2.0, not '$beta'" ;;
esac
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
cell=grotile_array_${rows}x${cols}_b$tag
out=$build/tile

# leaf cells and their netlists first; the leaf netlists run one xschem at a time
make -s BUILD="$build" "$build/gds/grotile_tap.gds" "$build/gds/grotile_dummy.gds" "$build/gds/grotile_precharge.gds" \
    "$build/gds/grotile_precharge_strap.gds" "$build/gds/grotile_bitcell_b$tag.gds" "$build/netlist/.done" \
    || { echo "make tile: the leaf cells of $cell did not build" >&2; exit 1; }

# a tile that fails leaves none of its files behind
files=("$out/mag/$cell.mag" "$out/gds/$cell.gds" "$out/lef/$cell.lef" "$out/xschem/$cell.sch" "$out/xschem/$cell.sym"
       "$out/netlist/$cell.spice")
rm -f "${files[@]}"
fail() { rm -f "${files[@]}"; echo "make tile: $cell: $*" >&2; exit 1; }

# Magic sees only the leaf cells: a cell of the tile's own name elsewhere on its path
# would be loaded and painted over
leaves=$out/leaves/$cell
rm -rf "$leaves" && mkdir -p "$leaves" "$out/log"
for leaf in grotile_tap grotile_dummy grotile_precharge grotile_precharge_strap grotile_bitcell_b$tag; do
    ln -s "$(realpath "$build/mag/$leaf.mag")" "$leaves/$leaf.mag"
done
GROTILE_CELL=$cell GROTILE_GEN=tiler.tcl GROTILE_CALL="tiler_draw rows $rows cols $cols beta $beta kind array" \
    GROTILE_OUT=$out GROTILE_LEAVES=$leaves \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" gen/build.tcl \
    > "$out/log/$cell.magic.log" 2>&1 < /dev/null || fail "Magic failed (see $out/log/$cell.magic.log)"
[ -s "$out/gds/$cell.gds" ] && [ -s "$out/lef/$cell.lef" ] || fail "Magic wrote no GDS or LEF (see $out/log/$cell.magic.log)"
tclsh xschem/blocks_sch.tcl "$cell" "$rows" "$cols" "$tag" "$out/xschem" || fail "no schematic"
bash xschem/netlist.sh "$cell" "$out/netlist" "$out/xschem" || fail "no LVS netlist"
echo "make tile: $cell in $out: gds/$cell.gds, lef/$cell.lef, netlist/$cell.spice, xschem/$cell.sch and .sym"
