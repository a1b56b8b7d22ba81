"""Writes a corner's Liberty of the 16x16 tile and the precharge cell from the characteriser's runs.

Run: build/venv/bin/python char/write_lib.py CORNER TILE_RUN PRECHARGE_RUN OUT.lib
TILE_RUN and PRECHARGE_RUN are the run folders of char/tile_char.spice and
char/precharge_char.spice at that corner (make lib makes them with signoff sim).
"""
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import tile_post  # noqa: E402

LIMITS = ROOT / "signoff" / "grotile_lib.limits.toml"
TILE_DECK = ROOT / "char" / "tile_char.spice"
CELL_DECK = ROOT / "char" / "precharge_char.spice"
TILE, CELL = "grotile_array_16x16_b10", "grotile_precharge"
SIZE = 16
SLEW_MATCH = 0.01  # a run's PRE_N slew must lie this close to its table index


class CharError(Exception):
    """A run or deck that no Liberty can be written from."""


def corner_of(name, limits=LIMITS):
    """(vdd, temp) of a corner of the locked limits."""
    for corner in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if corner.get("name") == name:
            return float(corner["vdd"]), float(corner["temp"])
    raise CharError(f"{limits} names no corner {name}")


def deck_list(deck, name):
    """The values of a 'foreach NAME ...' line of a deck."""
    found = re.findall(rf"^\s*foreach {name} (.+)$", Path(deck).read_text(), re.M)
    if len(found) != 1:
        raise CharError(f"{deck}: {len(found)} 'foreach {name}' lines, not one")
    return [float(word) for word in found[0].split()]


def line_loads(deck):
    """{line name (v(bl3)): its load in F} of the tile deck's load capacitors."""
    found = {f"v({side}{c})": float(value)
             for side, c, value in re.findall(r"^Cl(bl|blb)(\d+) \S+ 0 (\S+)$", Path(deck).read_text(), re.M)}
    if sorted(found) != sorted(tile_post.lines(SIZE)):
        raise CharError(f"{deck}: load capacitors on {len(found)} lines, not every BL and BLB of the {SIZE} columns")
    return found


def area(cell):
    """Width times height of the cell's committed LEF."""
    path = ROOT / "views" / "lef" / f"{cell}.lef"
    found = re.findall(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text(), re.M) if path.is_file() else []
    if len(found) != 1:
        raise CharError(f"{path}: no single SIZE")
    return float(found[0][0]) * float(found[0][1])


def blocks(path, count):
    found = measure.read_blocks(path)
    if len(found) != count:
        raise CharError(f"{path} holds {len(found)} runs, not {count}")
    return found


def check_slew(block, vdd, slew, where):
    """The run's PRE_N fall from 80 % to 20 % of VDD must be the table's slew."""
    time, pre = measure.column(block, "time"), measure.column(block, "v(pre_n)")
    measured = (tile_post.edge(time, pre, tile_post.SLEW_LOW * vdd, False, 0, "PRE_N")
                - tile_post.edge(time, pre, tile_post.SLEW_HIGH * vdd, False, 0, "PRE_N"))
    if abs(measured - slew) > SLEW_MATCH * slew:
        raise CharError(f"{where}: PRE_N falls in {measured * 1e12:.4g} ps, not the table's {slew * 1e12:.4g} ps")


def tile_figures(run, vdd):
    """{slews, loads, BL and BLB: (delays, slews) tables in s, caps in F, leakage in W}."""
    run = Path(run)
    t_fast = tile_post.stimulus("t_fast")
    slews, loads = deck_list(TILE_DECK, "slew"), line_loads(TILE_DECK)
    if abs(slews[0] - (tile_post.SLEW_HIGH - tile_post.SLEW_LOW) * t_fast) > 1e-15:
        raise CharError(f"the first slew {slews[0]:.4g} s is not the bench's edge of {t_fast:.4g} s")
    values = sorted(set(loads.values()))
    if values[0] != 0:
        raise CharError("no line carries no load, the bench's point")
    arcs = blocks(run / "char_arcs.txt", len(slews))
    tables = {}
    for side in ("bl", "blb"):
        delay, slew_table = np.zeros((len(slews), len(values))), np.zeros((len(slews), len(values)))
        for i, (block, slew) in enumerate(zip(arcs, slews)):
            check_slew(block, vdd, slew, f"{run}, slew {slew:.4g}")
            for j, load in enumerate(values):
                names = [name for name, value in loads.items() if value == load and re.fullmatch(rf"v\({side}\d+\)", name)]
                delay[i, j], slew_table[i, j] = tile_post.precharge_arc(block, vdd, names)
        tables[side] = (delay, slew_table)
    pins = blocks(run / "char_pins.txt", 1)[0]
    row = int(re.fullmatch(r"i\(vwl(\d+)\)", next(name for name in pins if name.startswith("i(vwl")))[1])
    col = int(re.fullmatch(r"i\(vbl(\d+)\)", next(name for name in pins if name.startswith("i(vbl")))[1])
    caps = {
        "WL": tile_post.charge_ff(pins, f"vwl{row}", f"v(wl{row})", vdd, 0, t_fast) * 1e-15,
        "BL": tile_post.charge_ff(pins, f"vbl{col}", f"v(bl{col})", vdd, -1, t_fast, falling=True) * 1e-15,
        "BLB": tile_post.charge_ff(pins, f"vblb{col}", f"v(blb{col})", vdd, -1, t_fast, falling=True) * 1e-15,
        "PRE_N": tile_post.charge_ff(arcs[0], "vpre", "v(pre_n)", vdd, 0, t_fast, falling=True) * 1e-15,
    }
    leak = blocks(run / "char_leak.txt", 2)
    watts = {}
    for when, block in zip(("PRE_N", "!PRE_N"), leak):
        amperes = measure.column(block, "i(vss)")
        if len(amperes) != 1 or amperes[0] <= 0:
            raise CharError(f"{run}: the leakage with {when} is {amperes} A, not one current out of VSS")
        watts[when] = vdd * float(amperes[0])
    return {"slews": slews, "loads": values, "tables": tables, "caps": caps, "leakage": watts, "row": row, "col": col}


def cell_figures(run, vdd):
    """{slews, loads, tables: (delays, slews) of BL and of BLB, PRE_N's capacitance}."""
    run = Path(run)
    slews, loads = deck_list(CELL_DECK, "slew"), deck_list(CELL_DECK, "load")
    t_fast = tile_post.stimulus("t_fast")
    if loads[0] != 0 or abs(slews[0] - (tile_post.SLEW_HIGH - tile_post.SLEW_LOW) * t_fast) > 1e-15:
        raise CharError("the precharge cell's first point is not the bench's edge with no load")
    found = blocks(Path(run) / "char_arcs.txt", len(slews) * len(loads))
    tables = {side: (np.zeros((len(slews), len(loads))), np.zeros((len(slews), len(loads)))) for side in ("bl", "blb")}
    k = 0
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            check_slew(found[k], vdd, slew, f"{run}, slew {slew:.4g} load {load:.4g}")
            # BL rises from 0 V; by the cell's symmetry BLB's arc is BL's
            for side in ("bl", "blb"):
                tables[side][0][i, j], tables[side][1][i, j] = tile_post.precharge_arc(found[k], vdd, ["v(bl)"])
            k += 1
    cap = tile_post.charge_ff(found[0], "vpre", "v(pre_n)", vdd, 0, t_fast, falling=True) * 1e-15
    return {"slews": slews, "loads": loads, "tables": tables, "caps": {"PRE_N": cap}}


# Liberty text

def number(value):
    return f"{value:.6g}"


def row_text(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, values, scale):
    rows = ", \\\n            ".join(row_text(row * scale) for row in values)
    return [f"        {kind} ({template}) {{", f"          values ({rows});", "        }"]


def template(name, slews, loads):
    return [f"  lu_table_template ({name}) {{", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({row_text(np.array(slews) * 1e9)});", f"    index_2 ({row_text(np.array(loads) * 1e15)});", "  }"]


def enable_arc(tables, name, heaviest):
    delay, slew = tables
    return [f"      max_capacitance : {number(heaviest * 1e15)};", "      timing () {", '        related_pin : "PRE_N";',
            "        timing_type : three_state_enable;", "        timing_sense : negative_unate;",
            *table("cell_rise", name, delay, 1e9), *table("rise_transition", name, slew, 1e9), "      }"]


def liberty(corner, tile, cell):
    vdd, temp = corner_of(corner)
    name = f"grotile_{corner}"
    lines = [
        f"/* grotile Liberty at {corner} ({vdd:g} V, {temp:g} degC): {TILE} and {CELL}.",
        "   Written by the characteriser, char/write_lib.py, from the runs of char/tile_char.spice and",
        "   char/precharge_char.spice on the extracted netlists (make lib); do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, ff);",
        f"  nom_process : 1;", f"  nom_voltage : {vdd:g};", f"  nom_temperature : {temp:g};",
        f"  operating_conditions ({corner}) {{", f"    process : 1;", f"    voltage : {vdd:g};", f"    temperature : {temp:g};", "  }",
        f"  default_operating_conditions : {corner};",
        f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
        *(f"  {kind}_threshold_pct_{edge} : 50;" for kind in ("input", "output") for edge in ("rise", "fall")),
        *(f"  slew_{end}_threshold_pct_{edge} : {share};" for end, share in (("lower", 20), ("upper", 80)) for edge in ("rise", "fall")),
        "  slew_derate_from_library : 1;",
        "  type (grotile_bus16) {", "    base_type : array;", "    data_type : bit;", "    bit_width : 16;",
        "    bit_from : 15;", "    bit_to : 0;", "    downto : true;", "  }",
        *template("grotile_tile_precharge", tile["slews"], tile["loads"]),
        *template("grotile_cell_precharge", cell["slews"], cell["loads"]),
    ]
    # the precharge cell
    lines += [f"  cell ({CELL}) {{", f"    area : {number(area(CELL))};", "    dont_use : true;",
              "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pin (PRE_N) {", "      direction : input;", f"      capacitance : {number(cell['caps']['PRE_N'] * 1e15)};",
              "      related_power_pin : VDD;", "    }"]
    for side in ("BL", "BLB"):
        lines += [f"    pin ({side}) {{", "      direction : inout;", '      function : "1";', '      three_state : "PRE_N";',
                  "      related_power_pin : VDD;",
                  *enable_arc(cell["tables"][side.lower()], "grotile_cell_precharge", cell["loads"][-1]), "    }"]
    lines += ["  }"]
    # the tile
    leak = tile["leakage"]
    lines += [f"  cell ({TILE}) {{", f"    area : {number(area(TILE))};", "    dont_use : true;",
              f"    cell_leakage_power : {number(max(leak.values()) * 1e9)};",
              *(line for when, watts in leak.items() for line in
                ("    leakage_power () {", f'      when : "{when}";', f"      value : {number(watts * 1e9)};", "    }")),
              "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }",
              "    bus (WL) {", "      bus_type : grotile_bus16;", "      direction : input;",
              f"      capacitance : {number(tile['caps']['WL'] * 1e15)};",
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }",
              "    pin (PRE_N) {", "      direction : input;", f"      capacitance : {number(tile['caps']['PRE_N'] * 1e15)};",
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
    for side in ("BL", "BLB"):
        lines += [f"    bus ({side}) {{", "      bus_type : grotile_bus16;", "      direction : inout;", '      function : "1";',
                  '      three_state : "PRE_N";', f"      capacitance : {number(tile['caps'][side] * 1e15)};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  *enable_arc(tile["tables"][side.lower()], "grotile_tile_precharge", tile["loads"][-1]), "    }"]
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    corner, tile_run, cell_run, out = argv[1:]
    try:
        vdd, _ = corner_of(corner)
        text = liberty(corner, tile_figures(tile_run, vdd), cell_figures(cell_run, vdd))
    except (CharError, measure.MeasureError, OSError, ValueError) as error:
        print(f"write_lib: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"write_lib: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
