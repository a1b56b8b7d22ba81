"""A block's datasheet page from the spec folders of named signoff runs, and from its committed Liberty.

Run: build/venv/bin/python doc/datasheets/make_datasheet.py [--limits LIMITS CONFIG] RUN_FOLDER RUN_NAME OUT.md ROW_PREFIX...
         [--then [--limits LIMITS CONFIG] RUN_FOLDER RUN_NAME ROW_PREFIX...]... [--liberty LIB_FOLDER LIB_RUN_NAME]
e.g. make_datasheet.py build/signoff/grotile "signoff run signoff/grotile.toml, 2026-12-25"
     doc/datasheets/grotile_bitcell.md read_snm hold_snm write leak area drv snm_beta_spread
"""
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = [ROOT / "signoff" / "grotile.limits.toml", ROOT / "signoff" / "grotile.toml"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CONDITIONS = {
    "grotile_bitcell": (
        "Conditions of each figure: `benches/cell.spice` and `benches/cell_post.py` (read SNM with\n"
        "wordline and bitlines at VDD; hold SNM at 1.5 V with the wordline low; write trip on a\n"
        "wordline ramp from 0 to 1.5 VDD in 1 us, the worse side; leakage from VDD and both\n"
        "bitlines at VDD, wordline low, gmin 1e-15, the worse stored state; retention on a grid\n"
        "from 1.5 V down to 0.5 V in 100 mV steps, to 0.2 V in 10 mV steps, then 0.15 and 0.1 V,\n"
        "where no cell holds). A sample without a valid result prints a value past -10000\n"
        "(minimum rows) or +10000 (maximum rows)."),
    "grotile_column_32": (
        "Conditions: `benches/bitline.spice` on the three extracted columns in one deck, one run\n"
        "a sample; row 0 holds 0 and the 31 other cells 1 (`.ic`); PRE_N low for 2 ns and rising\n"
        "over 324 ps, WL[0] rising over 332 ps 50 ps later (the drawn drivers' ramps that the\n"
        "grotile_array_16x16_b10 datasheet describes); BLB minus BL 2 ns after WL[0] crosses\n"
        "VDD/2. Layout, ports and the hand check of the early discharge: `doc/blocks.md`."),
    "grotile_array_16x16_b10": (
        "Conditions: `benches/pattern_checkerboard.spice`, `_inverse`, `_walking` and\n"
        "`benches/pattern_post.py` on the extracted array. Each deck first writes its pattern's\n"
        "complement (the walking-ones deck all ones), then runs 16 write cycles and 16 read cycles\n"
        "of 5 ns; a bit is wrong when BLB minus BL, signed by the stored bit, is under 100 mV 2 ns\n"
        "after its wordline crosses VDD/2. PRE_N and the wordlines are straight ramps whose 10-90 %\n"
        "times are those of drawn drivers on the extracted 16x16 at ff, the fastest corner: the\n"
        "timer's PRE_N inverter (pfet_g5v0d10v5 of W 16 um, nfet_g5v0d10v5 of W 8 um, L 0.5 um)\n"
        "falls in 243 ps and rises in 259 ps, and a wordline inverter of W 8 and 4 um rises in\n"
        "266 ps and falls in 256 ps (`benches/probes/driver_edges.toml`). With the extraction's wire\n"
        "resistance as well, these edges read 242, 264, 269 and 258 ps, within 2 % (`signoff sim\n"
        "benches/probes/driver_edges.toml edges_alone --corner ff -D parasitics=rc`, commit\n"
        "0858ea4, against 243, 259, 267 and 256 ps in the same deck without it). The ramps last 304 and\n"
        "324 ps (PRE_N) and 332 and 320 ps (wordline) from rail to rail. Each write driver is a\n"
        "switch of 2.2 kOhm onto an ideal data source, the on-resistance of a pfet_g5v0d10v5 of\n"
        "W 4 um and L 0.5 um at ss and 85 degC (its nfet partner of W 2 um, L 0.5 um has\n"
        "1.44 kOhm; `benches/probes/driver_on.spice`).\n"
        "The neighbour row is `benches/neighbour.spice` with `benches/neighbour_post.py`: six\n"
        "reads in which the neighbours' BL or BLB falls beside each column's high line, and how\n"
        "far the neighbours' data moves the column's differential at the instant the faster read\n"
        "reaches 100 mV. Layout, ports, tap distance and the crossings: `doc/blocks.md`.\n\n"
        "Standby current of the tile (no row of the specification; 3.3 V, 85 degC, PRE_N at VDD,\n"
        "wordlines low, bitlines at VDD, the kit's mismatch): 11.37 nA at ff and 5.66 nA at tt with\n"
        "every cell holding the same data (mean of 32 and 8 direct runs of the extracted tile),\n"
        "12.0 nA at ff and 6.0 nA at tt for the worst data pattern (from the 32,768-cell pools);\n"
        "`study/leakage_ensemble/run_study.py array` and the pools of `study/leakage_ensemble`,\n"
        "commit c598de4, 2026-12-25, on the floor plan before the strap after every column.\n\n"
        "The rows tile_leak, tile_precharge and tile_read_diff come from `benches/tile_16x16.spice` and\n"
        "`benches/tile_post.py`, one run a corner without mismatch, under the conditions of the 8x8's\n"
        "datasheet at 16 columns. The Liberty's pin capacitances are the charge over swing of WL[0],\n"
        "PRE_N, BL[0] and BLB[0], and the other wordlines and lines lie within 2.5 % of them. Its leakage\n"
        "is VDD times the current out of VSS. Each precharge arc is that of the slowest line rising from\n"
        "0 V with the table's load on it. How the view is characterised and checked is described in the\n"
        "page The Liberty view of the 16x16 tile.\n\n"
        "## Bitlines beyond the rails\n\n"
        "PRE_N's and the wordlines' edges couple into the bitlines through the gate overlap and the\n"
        "channel charge of the devices on them, so a line leaves the rails although no source drives\n"
        "it there. PRE_N rising at the end of a precharge lifts every line above VDD, and a wordline\n"
        "rising in a read lifts the line that stays high a little further. PRE_N falling pulls a line\n"
        "at 0 V below ground before the precharge devices conduct, and so does a wordline falling\n"
        "while a write driver holds its line at 0 V. The table holds each edge alone in a read of\n"
        "row 0 of the extracted 16x16, driven by the drawn drivers above and by the benches' ramps\n"
        "(`signoff sim benches/probes/driver_edges.toml edges --corner tt,ss,ff -j 3` on the tree of\n"
        "commit 09dc05f). The ramps, which are ff's edges at every corner, come within 6 mV of the\n"
        "drivers.\n\n"
        "| edge | line | tt, driver / ramp | ss, driver / ramp | ff, driver / ramp | unit |\n"
        "|---|---|---|---|---|---|\n"
        "| PRE_N rising | every line | 3.484 / 3.485 | 3.478 / 3.484 | 3.490 / 3.487 | V |\n"
        "| WL[0] rising, after PRE_N | the line that stays high | 3.515 / 3.515 | 3.510 / 3.513 | 3.521 / 3.516 | V |\n"
        "| WL[0] falling | the line that the read discharged | -0.109 / -0.109 | -0.095 / -0.096 | -0.118 / -0.116 | V |\n"
        "| PRE_N falling | the same line, near 0 V | -0.144 / -0.142 | -0.132 / -0.131 | -0.152 / -0.149 | V |\n\n"
        "In the pattern decks the lines reach the levels below (`bash benches/probes/cell_disturb.sh\n"
        "PATTERN tt,ss,ff`, the decks with a 20 ps step in place of 200 ps and every cell's nodes\n"
        "saved, on the tree of commit 09dc05f; the decks' own step reads up to 20 mV less). The\n"
        "highest level is reached as a wordline rises in a read. The lowest is reached at the end of\n"
        "the walking deck's first cycle, where all 16 wordlines fall together while the write\n"
        "drivers hold the lines at 0 V, and at the end of the checkerboard's first two cycles, where 8\n"
        "fall together.\n\n"
        "| deck | highest line, tt / ss / ff | lowest line, tt / ss / ff | unit |\n"
        "|---|---|---|---|\n"
        "| checkerboard | 3.526 / 3.524 / 3.527 | -0.162 / -0.163 / -0.162 | V |\n"
        "| walking ones | 3.526 / 3.524 / 3.527 | -0.273 / -0.273 / -0.274 | V |\n\n"
        "The precharge timer drives PRE_N with its own inverter. Its benches leave the 16-cell\n"
        "slice's lines at up to 3.545 V and the 16x16's at up to 3.498 V (ff_highrc and ff; `signoff sim\n"
        "signoff/grotile_periphery.toml timer timer_tile --corner tt,ss,ff,ss_lowrc,ff_highrc\n"
        "--samples 0 -j 3` on the tree of commit 09dc05f, read by `benches/probes/line_extremes.py`\n"
        "of commit 45aba92).\n\n"
        "A line above VDD forward-biases the p+ drains of its precharge devices (MP1 and one side of\n"
        "MP3) into their n-well. At 85 degC the kit's junction model gives 13 pA at 227 mV above VDD\n"
        "and 19 pA at 245 mV for the two drains together, at every corner. More current leaves the line\n"
        "through the precharge devices themselves, whose gate is at VDD and whose drain is now their\n"
        "source: 0.07 to 0.46 nA at 227 mV and 0.11 to 0.72 nA at 245 mV (ss to ff). With about\n"
        "28 fF on a line, the level above VDD therefore lasts for microseconds, and it is gone\n"
        "after the next read or precharge. A line below 0 V forward-biases the n+ drains of its 16\n"
        "access devices to the p-well (0.02 nA a drain at -162 mV and 0.58 nA at -274 mV) and turns\n"
        "the unselected cells' access devices on weakly, at a gate-to-source voltage of up to\n"
        "274 mV. An unselected cell whose node on the line holds 1 then sends 0.17 to 0.66 nA into\n"
        "the line at -162 mV and 1.8 to 6.7 nA at -274 mV (ss to ff), which its pull-up replaces\n"
        "(`signoff sim benches/probes/line_junctions.toml junctions --corner tt,ss,ff -j 3` on the\n"
        "tree of commit 09dc05f, devices with the extracted drain areas). In the checkerboard and\n"
        "walking-ones decks, no unselected cell's node moves by more than 1.6 mV while its line is\n"
        "below 0 V: a node holding 1 drops by at most 1.1, 0.8 and 1.6 mV at tt, ss and ff, and a\n"
        "node holding 0 moves by at most 0.9 mV (the probe runs above, measured by\n"
        "`benches/probes/cell_disturb.py`). Neither excursion disturbs the array."),
    "grotile_array_8x8_b10": (
        "Conditions: `benches/tile_8x8.spice` (written by `benches/tile_deck.tcl`) with\n"
        "`benches/tile_post.py` on the extracted array, one run a corner, no mismatch. The leakage is\n"
        "the current out of VSS at the operating point, with the cells holding a checkerboard, every\n"
        "wordline low, PRE_N at VDD and each line held at VDD by its own source. The transient starts\n"
        "after a read of row 0 that left one line of each pair at 0 V: PRE_N falls over 304 ps and stays\n"
        "low for 3 ns, and the precharge time runs from its fall through VDD/2 until the last line is\n"
        "within 10 mV of VDD. Row 0 then holds a checkerboard row and every other row its complement,\n"
        "and it is read with a wordline rising over 332 ps (the drawn drivers' ramps that the\n"
        "grotile_array_16x16_b10 datasheet describes); the least signed differential is taken 2 ns\n"
        "after WL[0] crosses VDD/2. The limits are those of the 16x16's Liberty rows, the leakage\n"
        "scaled to 64 cells at 200 pA. Layout, ports and tap distance are in the page grotile\n"
        "arrays and bench columns."),
    "grotile_bias": (
        "Conditions: `benches/bias.spice` and `benches/bias_post.py` on the extracted block, one run a\n"
        "sample holding every analysis. IOUT[0] and IOUT[1] sink into 1.65 V sources; EN follows VDD. The\n"
        "output currents and the active current come from an operating point with EN high, the supply\n"
        "change from VDD stepped from 3.0 to 3.6 V in 50 mV, each step settled in a transient, the standby\n"
        "current from an operating point with EN low. R1 is simulated at its 25 degC value at every\n"
        "temperature, because ngspice drops the model's temperature coefficient, and the bias page gives\n"
        "the currents with it applied. The start-up begins from the operating point with\n"
        "EN low, EN rising at 0.2 us, and ends when both outputs stay within 5 % of their final values; an\n"
        "output that ends under 0.1 uA or more than 5 % away from its operating point has not started, and\n"
        "one at 0.1 uA or more when EN crosses VDD/2 did not start from zero current; either prints\n"
        "10000 us, and waves that stop short of the deck's stop time are refused. The ramp holds EN at VDD\n"
        "while VDD rises from 0 to the corner's supply in 10 us and is timed from VDD crossing 3.0 V of\n"
        "3.3 V; it reads 0 because both outputs are within 5 %\n"
        "before then, at 2.2 to 2.6 V of the ramp at the corners (2.79 V at slow and cold). Layout, sizes\n"
        "and the hand check: the bias-current reference page.\n\n"
        "Temperature (no row of the specification; IOUT[0], extracted, nominal devices, 3.3 V;\n"
        "`signoff sim signoff/grotile_periphery.toml bias --at temp=-40,27,85` at commit 32786b2,\n"
        "2026-12-25). The kit's res_xhigh_po model carries tc1 = -2.47e-3 /K and tc2 = 2.7e-6 /K2 on\n"
        "its body, which ngspice does not apply to a resistor whose value is an expression of its\n"
        "voltage, so the simulated resistor does not change with temperature. The last row applies\n"
        "the model's coefficients by hand to the simulated currents (I x R(25 degC) / R(T)).\n\n"
        "| figure | tt | ss | ff | unit |\n"
        "|---|---|---|---|---|\n"
        "| IOUT[0] at -40 / 27 / 85 degC | 0.954 / 0.915 / 0.878 | 0.834 / 0.797 / 0.763 | 1.121 / 1.079 / 1.039 | uA |\n"
        "| temperature coefficient of IOUT[0], -40 to 85 degC, as simulated | -640 | -677 | -585 | ppm/K |\n"
        "| temperature coefficient with the model's resistor coefficients applied by hand | +2012 | +1961 | +2087 | ppm/K |"),
    "grotile_precharge_timer": (
        "Conditions: `benches/timer.spice` and `benches/timer_tile.spice` (written by\n"
        "`benches/timer_deck.py`) with `benches/timer_post.py`, on the extracted timer, slice, tile and\n"
        "reference, one run a sample, at a maximum time step of 5 ps. grotile_bias runs with EN high;\n"
        "its IOUT[0] feeds IB, IOUT[1] sinks from VDD. REQ rises over 100 ps at 0.2 ns after an\n"
        "operating point with REQ low; the read left row 0's cell holding 0, so BL starts at 0 V and\n"
        "BLB at VDD (in the tile, BL of the even columns and BLB of the odd ones at 0 V). The pulse is\n"
        "the time PRE_N stays below VDD/2; the slack runs from the last bitline's last rise through\n"
        "VDD - 10 mV to PRE_N crossing VDD/2 on its rise; a line counts only if it is at that level\n"
        "before PRE_N rises through 2 % of VDD.\n"
        "A pulse that has not ended 3 ns after REQ rises prints 10000 ns, a bitline that is not at\n"
        "the level by then a slack of -10000 ps. The locked rows run their 40 samples at tt; the\n"
        "own rows hold the same figures over 40 samples at each of the five corners. Design, margin\n"
        "and the hand check: the precharge timer page."),
    "grotile_sense": (
        "Conditions: `benches/sense.spice` with `benches/sense_post.py`, on the extracted amplifier, one\n"
        "run a sample. Each bitline carries 28 fF and DOUT 20 fF; the lines are joined to sources near VDD\n"
        "(one lowered by the differential) and float from 100 ps before SAE rises over 100 ps. Every\n"
        "measured firing follows a firing of the complement with 1 V between the lines and 2 ns of\n"
        "precharge. The offset is the middle of a 1 mV bracket found by bisection from plus and minus\n"
        "128 mV (an offset outside them prints 10000 mV of its sign). The kickback is the largest move\n"
        "of either line from its value as SAE crosses VDD/2 until DOUT settles within a tenth of VDD of\n"
        "its new rail, the lines 100 mV apart either way; the decision time runs from SAE crossing VDD/2\n"
        "to DOUT crossing it in those firings (a wrong read prints 10000 for both). The standby current\n"
        "is the larger current out of VSS of two operating points with SAE low, the lines at VDD on their\n"
        "sources and DOUT held high, then low, gmin 1e-15 S. It holds with both bitlines at VDD: on\n"
        "floating lines, as the precharge timer leaves them between accesses, an amplifier draws far more,\n"
        "so a column that carries an amplifier must keep its lines at VDD while idle. The own nominal\n"
        "rows carry the two faults.\n"
        "Design, layout and the second calculations: the sense amplifier page."),
}


class DatasheetError(Exception):
    """A run folder or limits file that no page can be made from."""


def corners_of_limits(path):
    """[(name, words)] of the specification's corners, in the file's order: tt, ss and ff
    when it names none."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the limits {path}: {error}") from None
    if not corners:
        return [("tt", ""), ("ss", ""), ("ff", "")]
    found = []
    for corner in corners:
        words = f"{corner['process']} devices"
        if "res" in corner:
            words += f", {corner['res']} R and C"
        found.append((corner["name"], f"{words}, {corner['vdd']:g} V, {corner['temp']:g} degC"))
    return found


def rows_of_limits(paths):
    """[(name, figure, bound text, unit, stretch, statistical, corners, about)] of the
    specification's rows, then the configuration's own, in the files' order; an own
    row's name is marked so. A row that names no corners holds at every corner of the
    specification, or at tt alone when it is sampled (signoff samples the typical corner)."""
    every = [name for name, _ in corners_of_limits(paths[0])]
    found = []
    for index, path in enumerate(paths):
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read the limits {path}: {error}") from None
        if index == 0 and not rows:
            raise DatasheetError(f"{path} holds no [[spec]] row")
        for row in rows:
            bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
            corners = row.get("corners", ["tt"] if "samples" in row else every)
            sampled = "every" if "samples" in row and "statistic" not in row else "samples" in row
            found.append((row["name"], row["figure"], bound, row.get("unit", ""), bool(row.get("stretch")),
                          sampled, corners, row.get("about", ""), index > 0))
    return found


def read_values(path):
    """{(row, corner): [values]} of spec/values.csv."""
    values = defaultdict(list)
    try:
        with open(path) as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: no header with row, where and value")
            for number, row in enumerate(reader, start=2):
                try:
                    value = float(row["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}, line {number}: value {row['value']!r} is no number") from None
                if not math.isfinite(value) or not row["row"] or not row["where"]:
                    raise DatasheetError(f"{path}, line {number}: garbled row {row}")
                values[row["row"], row["where"].split(",")[0].split()[0]].append(value)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def read_status(path):
    """{(about, limit): (worst, where, status)} of spec/table.md. Two rows may share a text
    (the two ends of one figure), so the limit tells them apart; a pair that repeats is
    refused."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    head = [cell.strip() for cell in lines[0].strip().strip("|").split("|")] if lines else []
    if head != TABLE_HEADER or len(lines) < 3:
        raise DatasheetError(f"{path}: not signoff's table (header {head}, {len(lines)} lines)")
    status = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(cells)} columns, not {len(TABLE_HEADER)}")
        key = (cells[0], cells[1])
        if key in status:
            raise DatasheetError(f"{path}, line {number}: a second row '{cells[0][:40]}' {cells[1]}")
        status[key] = (cells[2], cells[4], cells[7])
    return status


def table(folder, prefixes, limits):
    """The lines of a table of the rows of limits that start with a prefix, from a run's spec folder."""
    values = read_values(Path(folder) / "spec" / "values.csv")
    status = read_status(Path(folder) / "spec" / "table.md")
    names = [name for name, _ in corners_of_limits(limits[0])]
    lines = ["| row | limit | " + " | ".join(names) + " | judged | status |", "|---|---|" + "---|" * len(names) + "---|---|"]
    chosen = 0
    for name, figure, bound, unit, stretch, statistical, corners, about, own in rows_of_limits(limits):
        if not any(name.startswith(prefix) for prefix in prefixes):
            continue
        chosen += 1
        if (about, bound) not in status:
            raise DatasheetError(f"row {name} is not in the run's table")
        per = []
        if figure.endswith(".area_um2") or figure.endswith("_um"):
            whole = [v for (row, _), vs in values.items() if row == name for v in vs]
            if len(whole) != 1:
                raise DatasheetError(f"row {name}: {len(whole)} layout values, not one")
            per = [f"{whole[0]:.4g} (layout)"] + [""] * (len(names) - 1)
        else:
            for corner in names:
                found = sorted(values.get((name, corner), []))
                if corner not in corners:
                    if found:
                        raise DatasheetError(f"row {name} has values at {corner}, which it does not name")
                    per.append("")
                    continue
                if statistical == "every":
                    # a sampled row without a statistic: every sample holds, shown as least / greatest
                    if len(found) < 2:
                        raise DatasheetError(f"row {name} at {corner}: {len(found)} values, not one a sample")
                    found = [found[0], found[-1]]
                elif len(found) != (2 if statistical else 1):
                    raise DatasheetError(f"row {name} at {corner}: {len(found)} values, "
                                         f"not {'mean - 3 sigma and mean + 3 sigma' if statistical else 'one'}")
                per.append(" / ".join(f"{v:.4g}" for v in found))
        worst, where, state = status[(about, bound)]
        mark = " (stretch)" if stretch else " (own row)" if own else ""
        lines.append(f"| {name}{mark} | {bound} {unit} | " + " | ".join(per) + f" | {worst} {unit} ({where}) | {state} |")
    if not chosen:
        raise DatasheetError(f"no row of {', '.join(str(path) for path in limits)} starts with {' or '.join(prefixes)}")
    return lines


# the Liberty's figures: (label, unit, what to read)
LIBERTY_ROWS = [
    ("WL[r] capacitance", "fF", ("capacitance", "WL")),
    ("PRE_N capacitance", "fF", ("capacitance", "PRE_N")),
    ("BL[c] capacitance", "fF", ("capacitance", "BL")),
    ("BLB[c] capacitance", "fF", ("capacitance", "BLB")),
    ("leakage, PRE_N high", "nW", ("leakage", "PRE_N")),
    ("leakage, PRE_N low", "nW", ("leakage", "!PRE_N")),
    ("PRE_N to BL[c] delay, 60 ps slew, no load", "ps", ("cell_rise", "BL", 60e-12, 0.0)),
    ("PRE_N to BL[c] transition, 60 ps slew, no load", "ps", ("rise_transition", "BL", 60e-12, 0.0)),
    ("PRE_N to BL[c] delay, 600 ps slew, 75 fF", "ps", ("cell_rise", "BL", 600e-12, 75e-15)),
    ("PRE_N to BL[c] transition, 600 ps slew, 75 fF", "ps", ("rise_transition", "BL", 600e-12, 75e-15)),
    ("area", "um2", ("area",)),
]


def liberty_table(folder, cell):
    """The lines of a table of a cell's Liberty figures at tt, ss and ff, from FOLDER/CORNER/grotile.lib."""
    sys.path.insert(0, str(ROOT / "char"))
    import liberty
    cells = {}
    try:
        for corner in ("tt", "ss", "ff"):
            library = liberty.read(Path(folder) / corner / "grotile.lib")
            cells[corner] = (library, library.one("cell", cell))
        lines = ["| figure | unit | tt | ss | ff |", "|---|---|---|---|---|"]
        for label, unit, what in LIBERTY_ROWS:
            per = []
            for corner, (library, group) in cells.items():
                _, farad, watts = liberty.units(library)
                if what[0] == "capacitance":
                    value = liberty.pin(group, what[1]).number("capacitance") * farad * 1e15
                elif what[0] == "leakage":
                    value = liberty.leakage(group, library)[what[1]] * 1e9
                elif what[0] == "area":
                    value = group.number("area")
                else:
                    value = liberty.enable_table(liberty.pin(group, what[1]), what[0], library).at(*what[2:]) * 1e12
                per.append(f"{value:.4g}")
            lines.append(f"| {label} | {unit} | {' | '.join(per)} |")
    except liberty.LibertyError as error:
        raise DatasheetError(f"the Liberty in {folder}: {error}") from None
    return lines


def page(folder, run, title, prefixes, limits=LIMITS, more=(), lib=None):
    """The page: the rows of the first run, then each of more's (folder, run, prefixes, limits),
    then, with lib = (folder, run), the cell's Liberty figures."""
    corners = corners_of_limits(limits[0])
    lines = ["<!-- Generated by doc/datasheets/make_datasheet.py from the spec folder of the run named below; do not edit. -->",
             f"# {title} datasheet", ""]
    if [name for name, _ in corners] == ["tt", "ss", "ff"]:
        lines += [f"Figures from: {run}. Extracted netlists; 40 fixed-seed mismatch samples at each corner (85 degC, 3.3 V)",
                  "for statistical rows, each corner shown as mean - 3 sigma / mean + 3 sigma; the judged value is the worse end."]
    else:
        lines += [f"Figures from: {run}. Extracted netlists; statistical rows hold 40 fixed-seed mismatch samples at the",
                  "corners they name (tt where they name none), each shown as mean - 3 sigma / mean + 3 sigma; the judged",
                  "value is the worse end; a sampled row that every sample must meet shows its least / greatest sample.",
                  "Corners: " + "; ".join(f"{name} ({words})" for name, words in corners) + "."]
    lines += ["", *table(folder, prefixes, limits)]
    for other_folder, other_run, other_prefixes, other_limits in more:
        lines += ["", f"Further rows, from: {other_run}. Extracted netlists, one run a corner (85 degC, 3.3 V).", "",
                  *table(other_folder, other_prefixes, other_limits)]
    if lib:
        lines += ["", "## Liberty view", "",
                  f"Figures of the committed `views/lib/CORNER/grotile.lib`, from: {lib[1]}.", "",
                  *liberty_table(lib[0], title)]
    if title in CONDITIONS:
        lines += ["", CONDITIONS[title]]
    return "\n".join(lines) + "\n"


def limits_option(args):
    """(limits, the rest) of arguments that may open with --limits LIMITS CONFIG."""
    if args[:1] == ["--limits"] and len(args) > 2:
        return [Path(args[1]), Path(args[2])], args[3:]
    return LIMITS, args


def main(argv):
    args, lib, more = argv[1:], None, []
    if "--liberty" in args:
        at = args.index("--liberty")
        if len(args) != at + 3:
            print(__doc__, file=sys.stderr)
            return 2
        lib, args = (Path(args[at + 1]), args[at + 2]), args[:at]
    parts, current = [], []
    for word in args:
        if word == "--then":
            parts.append(current)
            current = []
        else:
            current.append(word)
    parts.append(current)
    limits, first = limits_option(parts[0])
    if len(first) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    for part in parts[1:]:
        other_limits, rest = limits_option(part)
        if len(rest) < 3:
            print(__doc__, file=sys.stderr)
            return 2
        more.append((Path(rest[0]), rest[1], rest[2:], other_limits))
    folder, run, out, prefixes = Path(first[0]), first[1], Path(first[2]), first[3:]
    try:
        text = page(folder, run, out.stem, prefixes, limits, more, lib)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
