#!/usr/bin/env bash
# LVS netlist of one schematic: [FOLDER/]CELL.sch -> build/netlist/CELL.spice; netlist.sh CELL [OUT [FOLDER]]
set -euo pipefail
cell=$1
out=${2:-build/netlist}
folder=${3:-xschem}
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$out" "$HOME/.xschem"
rm -f "$out/$cell.spice"
xschem -n -s -q -x --rcfile xschem/xschemrc \
    --tcl 'set undo_type memory; set lvs_netlist 1' \
    -o "$out" --netlist_filename "$cell.spice.part" "$folder/$cell.sch" > "$out/$cell.xschem.log" 2>&1 \
    || { echo "netlist.sh: xschem failed on $cell (see $out/$cell.xschem.log)" >&2; exit 1; }
part="$out/$cell.spice.part"

# xschem runs started together can exit 1 or cut a netlist short, and its LVS
# netlist has no .end: take one only when whole, then add the .end
[ -s "$part" ] || { echo "netlist.sh: xschem wrote no netlist for $cell" >&2; exit 1; }
opens=$(grep -ci '^\.subckt' "$part" || true)
ends=$(grep -ci '^\.ends' "$part" || true)
last=$(grep -v '^[[:space:]]*$' "$part" | tail -n 1)
if [ "$opens" -lt 1 ] || [ "$opens" != "$ends" ] || [ "${last,,}" != ".ends" ]; then
    echo "netlist.sh: the netlist of $cell is cut short ($opens .subckt, $ends .ends, last line '$last')" >&2
    exit 1
fi
grep -qi "^\.subckt $cell\b" "$part" || { echo "netlist.sh: no .subckt $cell in its netlist" >&2; exit 1; }
# a cut that lands between two .subckt blocks leaves an instance of a cell never defined
missing=$(awk '
    /^\+/ { line = line " " substr($0, 2); next }
    { check(); line = $0 }
    END { check(); for (name in used) if (!(name in defined)) print name }
    function check(   n, f, i, model) {
        n = split(line, f, /[ \t]+/)
        if (tolower(f[1]) == ".subckt") defined[tolower(f[2])] = 1
        else if (f[1] ~ /^[xX]/) {
            for (i = n; i > 1; i--) if (f[i] !~ /=/ && f[i] != "") { model = tolower(f[i]); break }
            if (model !~ /^sky130_fd_pr__/) used[model] = 1
        }
    }' "$part")
if [ -n "$missing" ]; then
    echo "netlist.sh: the netlist of $cell is cut short (no .subckt for: $(echo $missing))" >&2
    exit 1
fi
{ cat "$part"; echo ".end"; } > "$out/$cell.spice"
rm -f "$part"
