#!/usr/bin/env bash
# Netlist one xschem schematic for LVS: xschem/CELL.sch -> build/netlist/CELL.spice.
# Run one at a time (the Makefile never starts two): several xschem runs started in
# one second can exit 1 or cut a hierarchical netlist short. xschem's LVS netlist
# has no .end line; this script takes the netlist as whole only when xschem exited 0
# and every .subckt is closed by an .ends, the last line being one, and then writes
# the .end. Anything else is an error and leaves no netlist behind.
set -euo pipefail
cell=$1
out=${2:-build/netlist}
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$out" "$HOME/.xschem"
rm -f "$out/$cell.spice"
xschem -n -s -q -x --rcfile xschem/xschemrc \
    --tcl 'set undo_type memory; set lvs_netlist 1' \
    -o "$out" --netlist_filename "$cell.spice.part" "xschem/$cell.sch" > "$out/$cell.xschem.log" 2>&1 \
    || { echo "netlist.sh: xschem failed on $cell (see $out/$cell.xschem.log)" >&2; exit 1; }
part="$out/$cell.spice.part"
[ -s "$part" ] || { echo "netlist.sh: xschem wrote no netlist for $cell" >&2; exit 1; }
opens=$(grep -ci '^\.subckt' "$part" || true)
ends=$(grep -ci '^\.ends' "$part" || true)
last=$(grep -v '^[[:space:]]*$' "$part" | tail -n 1)
if [ "$opens" -lt 1 ] || [ "$opens" != "$ends" ] || [ "${last,,}" != ".ends" ]; then
    echo "netlist.sh: the netlist of $cell is cut short ($opens .subckt, $ends .ends, last line '$last')" >&2
    exit 1
fi
grep -qi "^\.subckt $cell\b" "$part" || { echo "netlist.sh: no .subckt $cell in its netlist" >&2; exit 1; }
{ cat "$part"; echo ".end"; } > "$out/$cell.spice"
rm -f "$part"
