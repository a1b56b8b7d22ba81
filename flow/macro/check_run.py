"""Verdict on one run folder of the macro flow (flow/macro/run.sh)."""
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

MACRO = "grotile_array_16x16_b10"
# Words that make a warning one about the tile: its views and library, its instance,
# its own supply nets.
MACRO_WORDS = re.compile(r"grotile|\bsram\b|\b(VDD|VSS)_TILE\b", re.IGNORECASE)
MESSAGE_START = re.compile(r"^(\[(INFO|WARNING|ERROR|CRITICAL) [A-Z0-9]+-\d+\]|(Warning|Error|Critical): )")
WARNING = re.compile(r"^(\[WARNING ([A-Z0-9]+-\d+)\]|Warning: )")
ERROR = re.compile(r"^(\[(ERROR|CRITICAL) [A-Z0-9]+-\d+\]|(Error|Critical): )")

# summary key -> test of its value
REQUIRED = {
    "placement_check_placed": lambda v: v == 0,
    "placement_check_final": lambda v: v == 0,
    "antenna_violations_global_route": lambda v: v == 0,
    "antenna_violations": lambda v: v == 0,
    "drc_violations": lambda v: v == 0,
    "routed": lambda v: v == 1,
    "power_grid_VDD_open": lambda v: v == 0,
    "power_grid_VSS_open": lambda v: v == 0,
    "floating_nets": lambda v: v == 0,
    "floating_pins": lambda v: v == 0,
    "macro_supply_pins_on_tile_nets": lambda v: v == 2,
    "macro_pins_routed": lambda v: v == 19,
    "timing_setup_problems": lambda v: v == 0,
    "paths_through_precharge_arc": lambda v: v == 2,
    "max_slew_violations": lambda v: v == 0,
    "max_capacitance_violations": lambda v: v == 0,
    "setup_violations": lambda v: v == 0,
    "hold_violations": lambda v: v == 0,
    "worst_setup_slack_ns": lambda v: v >= 0,
    "worst_hold_slack_ns": lambda v: v >= 0,
    "logic_cells": lambda v: v > 0,
    "tap_cells": lambda v: v > 0,
    "filler_cells": lambda v: v >= 0,
    "finished": lambda v: v == 1,
}
STEPS = ("openroad", "merge", "drc")
DRC_RULES = ("li.6", "m1.2", "m2.2", "m3.2", "m3.6", "m4.2", "m5.2")


def read_summary(path):
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 2 or parts[0] in figures:
            raise ValueError(f"{path.name} line {number}: unparsed '{line}'")
        figures[parts[0]] = float(parts[1])
    return figures


def messages(log_text):
    """(first line, whole text) of each warning and error, continuation lines included."""
    found = []
    current = None
    for line in log_text.splitlines():
        if MESSAGE_START.match(line) or not line.strip():
            current = None
        if WARNING.match(line) or ERROR.match(line):
            current = [line]
            found.append(current)
        elif current is not None:
            current.append(line)
    return [(lines[0], "\n".join(lines)) for lines in found]


def router_markers(path):
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"^\s+(srcs:|bbox = |comment:)", line):
            raise ValueError(f"{path.name} line {number}: unparsed '{line}'")
    return count


def klayout_items(path):
    root = ElementTree.parse(path).getroot()
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ValueError(f"{path.name}: not a KLayout report database")
    rules = {category.findtext("name") for category in root.iter("category")}
    missing = [rule for rule in DRC_RULES if rule not in rules]
    if missing:
        raise ValueError(f"{path.name}: the deck ran without rules {', '.join(missing)}")
    items = root.find("items").findall("item")
    return [item.findtext("category", "").strip("'") for item in items]


def step_time(path):
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path.name}: empty")
    parts = lines[-1].split()
    if len(parts) != 4:
        raise ValueError(f"{path.name}: unparsed '{lines[-1]}'")
    code = int(parts[0])
    return code, float(parts[1]) + float(parts[2])


def check(run):
    """(problems, report lines) of a run folder."""
    run = Path(run)
    problems, report = [], []

    def attempt(what, action):
        try:
            return action()
        except (OSError, ValueError, ElementTree.ParseError) as error:
            problems.append(f"{what}: {error}")
            return None

    cpu = {}
    for step in STEPS:
        timed = attempt(f"time of {step}", lambda step=step: step_time(run / f"time_{step}.txt"))
        if timed:
            code, seconds = timed
            cpu[step] = seconds
            if code != 0:
                problems.append(f"{step} exited with {code}")

    figures = attempt("summary", lambda: read_summary(run / "summary.txt")) or {}
    for key, test in REQUIRED.items():
        if key not in figures:
            problems.append(f"summary has no {key}")
        elif not test(figures[key]):
            problems.append(f"{key} is {figures[key]:g}")

    log = attempt("OpenROAD log", lambda: (run / "openroad.log").read_text())
    wire = None
    if log is not None:
        if not re.search(rf"^\[INFO ODB-0227\] LEF file: \S*{MACRO}\.lef, created 1 library cells", log, re.M):
            problems.append("the log shows no reading of the tile's LEF")
        lengths = re.findall(r"^Total wire length = ([\d.]+) um\.", log, re.M)
        if lengths:
            wire = float(lengths[-1])
        else:
            problems.append("the log gives no routed wire length")
        counts = {}
        for first, text in messages(log):
            if ERROR.match(first):
                problems.append(f"error in the log: {first}")
            elif MACRO_WORDS.search(text):
                problems.append(f"warning about the tile: {' '.join(text.split())}")
            else:
                key = WARNING.match(first).group(2) or first
                counts[key] = counts.get(key, 0) + 1
        listed = ", ".join(f"{key} x{count}" for key, count in sorted(counts.items())) or "none"
        report.append(f"warnings not about the tile: {listed}")

    markers = attempt("router DRC report", lambda: router_markers(run / "route_drc.rpt"))
    if markers:
        problems.append(f"router DRC report holds {markers} markers")

    merge = attempt("GDS merge log", lambda: (run / "merge.log").read_text())
    if merge is not None:
        if "[ERROR]" in merge or "All LEF cells have matching GDS/OAS cells" not in merge:
            problems.append("the GDS merge left a cell without layout (merge.log)")
    items = attempt("KLayout DRC", lambda: klayout_items(run / "drc.lyrdb"))
    if items:
        rules = sorted(set(items))
        problems.append(f"KLayout DRC: {len(items)} violations ({', '.join(rules)})")

    if figures and wire is not None and items is not None:
        report.insert(0, f"{figures.get('logic_cells', 0):.0f} logic cells, {figures.get('tap_cells', 0):.0f} taps, "
                         f"{figures.get('filler_cells', 0):.0f} fillers; {wire:.0f} um of routed wire; "
                         f"router DRC {figures.get('drc_violations', -1):.0f}, KLayout DRC {len(items)}, "
                         f"antenna {figures.get('antenna_violations', -1):.0f}; worst slack setup "
                         f"{figures.get('worst_setup_slack_ns', 0):.3f} ns, hold {figures.get('worst_hold_slack_ns', 0):.3f} ns")
    if len(cpu) == len(STEPS):
        parts = ", ".join(f"{step} {cpu[step]:.1f}" for step in STEPS)
        report.append(f"CPU {sum(cpu.values()):.1f} s ({parts})")
    return problems, report


def main(argv):
    if len(argv) != 2:
        print("usage: check_run.py RUN_FOLDER", file=sys.stderr)
        return 2
    problems, report = check(argv[1])
    for line in report:
        print(f"macro flow: {line}")
    for problem in problems:
        print(f"macro flow: FAIL {problem}")
    print(f"macro flow: {'FAIL' if problems else 'PASS'} ({argv[1]})")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
