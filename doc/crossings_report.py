"""The crossings page from make crossings' runs, and each block's table in its own page:
crossings_report.py RUNS_FOLDER OUT.md (the block pages lie beside OUT.md)."""
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = {
    "slow_cold": "ss, high R and C, 3.0 V, -40 degC",
    "fast_hot_low": "ff, low R and C, 3.0 V, 85 degC",
    "fast_hot_high": "ff, low R and C, 3.6 V, 85 degC",
    "passives_slow": "ff, high R and C, 3.3 V, 85 degC",
    "transistors_slow": "ss, low R and C, 3.3 V, 85 degC",
}
# own limits of the figures that no row of the specification holds
OWN = {
    "precharge.bl_short_mv": ("max", 1.0, "mV", "BL below VDD at t_pre (own limit)"),
    "precharge.blb_short_mv": ("max", 1.0, "mV", "BLB below VDD at t_pre (own limit)"),
    "precharge.bl_settle": ("max", 2e-9, "s", "BL within 1 mV of VDD after PRE_N crosses VDD/2 (own limit: t_pre)"),
}
# block, the benches that load it, and the page whose crossings section holds its table
BLOCKS = [
    ("Bitcells (cell bench)", "cell", "bitcell.md"),
    ("Precharge cell (32-cell column of leaf cells)", "precharge", "cells.md"),
    ("Bench columns (bitline bench)", "bitline", "blocks.md"),
    ("16x16 array (pattern benches)", "pattern_", "blocks.md"),
]
MARK = "<!-- crossings: {} -->"
END = "<!-- end of crossings: {} -->"


AGREE_MV = 10.0  # a stepped point's hold SNM from the mean of its grid neighbours


class ReportError(Exception):
    """A run folder or log that the page cannot be made from."""


def limits():
    """({figure: (kind, bound, unit, row)} of the specification's rows and the own ones,
    {row: (statistical, stretch)})."""
    text = (ROOT / "signoff" / "grotile.limits.toml").read_text()
    found, kinds = dict(OWN), {}
    for row in tomllib.loads(text).get("spec", []):
        kind = "min" if "min" in row else "max"
        found[row["figure"]] = (kind, float(row[kind]), row.get("unit", ""), row["name"])
        kinds[row["name"]] = ("samples" in row, bool(row.get("stretch")))
    return found, kinds


def nominal(log):
    """{bench: {crossing: {name: value}}} from the 'BENCH CORNER: name=value, ...' lines of a sim log."""
    found = defaultdict(dict)
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^(\w+) (\w+): (\w+=.*)$", line)
        if match and match[2] in CROSSINGS:
            values = {}
            for pair in match[3].split(", "):
                name, value = pair.split("=", 1)
                values[name] = float(value) if value != "none" else None
            found[match[1]][match[2]] = values
    if not found:
        raise ReportError(f"{log} holds no figures")
    return found


def mismatch(values_csv):
    """{row: {crossing: [values]}} of a 40-sample run's spec/values.csv."""
    found = defaultdict(lambda: defaultdict(list))
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            crossing = row["where"].split(",")[0].strip()
            if crossing in CROSSINGS:
                found[row["row"]][crossing].append(float(row["value"]))
    if not found:
        raise ReportError(f"{values_csv} holds no statistical row")
    return found


def stepping(log):
    """[(analysis index, note)] of the gmin and source stepping notes in a run log; the
    index counts the analyses that finished before the note."""
    done, found = 0, []
    for line in Path(log).read_text(errors="replace").splitlines():
        if "No. of Data Rows" in line:
            done += 1
        elif re.search(r"gmin stepping|source stepping", line, re.I) and not re.search(r"completed", line, re.I):
            found.append((done, line.strip()))
    return found


def neighbours(folder, analysis):
    """For a cell bench run, (the hold SNM of the sweep pair that the analysis belongs to
    and of the grid points either side, whether it agrees with them); ('', 'not a hold
    sweep') for any other analysis."""
    sys.path.insert(0, str(ROOT / "benches"))
    import cell_post  # noqa: E402
    import measure  # noqa: E402
    first_hold = 5  # write transient, two read sweeps, two leakage points
    if not (Path(folder) / "cell_hold.txt").is_file() or analysis < first_hold:
        return "", "not a hold sweep"
    blocks = measure.read_blocks(Path(folder) / "cell_hold.txt")
    pair = (analysis - first_hold) // 2
    found, values, supplies = [], {}, {}
    for index in (pair - 1, pair, pair + 1):
        if 0 <= index < len(blocks) // 2:
            supplies[index] = float(blocks[2 * index]["v(vdd10)"][0])
            snms = cell_post.butterflies(blocks, 2 * index)
            values[index] = [1000 * measure.signed_snm(snms[c]) for c in cell_post.CELLS]
            found.append(f"{supplies[index]:.2f} V: " + " / ".join(f"{v:.0f}" for v in values[index]))
    if pair - 1 not in values or pair + 1 not in values:
        return ", ".join(found), "no neighbour on one side"
    share = (supplies[pair] - supplies[pair - 1]) / (supplies[pair + 1] - supplies[pair - 1])
    agrees = all(abs(here - (low + share * (high - low))) <= AGREE_MV
                 for low, here, high in zip(values[pair - 1], values[pair], values[pair + 1]))
    return ", ".join(found), "yes" if agrees else "no"


def judge(kind, bound, value):
    if value is None:
        return "no value"
    return "met" if (value >= bound if kind == "min" else value <= bound) else "missed"


def page(runs):
    runs = Path(runs)
    bounds, kinds = limits()
    figures = nominal(runs / "nominal.log")
    spread = mismatch(runs / "mismatch" / "spec" / "values.csv")
    rows_by_figure = {figure: row for figure, (_, _, _, row) in bounds.items()}
    commands = {name: (runs / f"{name}.cmd").read_text().strip() for name in ("nominal", "mismatch")}
    lines = ["<!-- Generated by doc/crossings_report.py from the runs of make crossings; do not edit. -->",
             "# grotile at the crossings of the operating range", "",
             "Every bench ran once, without mismatch, at each of the five crossings below, and the cell",
             "bench ran 40 fixed-seed mismatch samples at each (mean minus or plus 3 sigma, the side its",
             "row judges). The limits are the specification's rows at 85 degC and 3.3 V, held here at",
             "every crossing; the precharge figures have own limits.", "",
             "| crossing | conditions |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in CROSSINGS.items()]
    cost = []
    for name in ("nominal", "mismatch"):
        found = re.search(r"crossings \w+: ([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system", (runs / f"{name}.log").read_text())
        if not found:
            raise ReportError(f"{name}.log holds no time line")
        cost.append((name, float(found[1]), float(found[2]) + float(found[3])))
    made = (runs / "commit.txt").read_text().strip()
    lines += ["", f"Commands: `{commands['nominal']}` and `{commands['mismatch']}`, run by `make crossings` "
              f"on the tree of commit {made}. "
              "They cost " + " and ".join(f"{cpu / 60:.1f} CPU-minutes ({name}, {wall / 60:.1f} minutes wall)"
                                         for name, wall, cpu in cost)
              + f", {sum(cpu for _, _, cpu in cost) / 60:.1f} CPU-minutes in all.", ""]
    misses, stretches = [], []
    sections = {}
    for title, prefix, _ in BLOCKS:
        start = len(lines)
        lines += [f"## {title}", "", "| crossing | figure | value | limit | status | run |", "|---|---|---|---|---|---|"]
        for bench in sorted(b for b in figures if b.startswith(prefix) and (prefix.endswith("_") or b == prefix)):
            for crossing in CROSSINGS:
                values = figures[bench].get(crossing)
                if values is None:
                    raise ReportError(f"no nominal run of {bench} at {crossing}")
                for name, value in values.items():
                    figure = f"{bench}.{name}"
                    if figure not in bounds:
                        continue
                    kind, bound, unit, row = bounds[figure]
                    statistical, stretch = kinds.get(row, (False, False))
                    state = judge(kind, bound, value)
                    shown = "none" if value is None else f"{value:.4g}"
                    lines.append(f"| {crossing} | {name} | {shown} {unit} | {'at least' if kind == 'min' else 'at most'} "
                                 f"{bound:g} {unit} | {state} | nominal |")
                    if state != "met":
                        (stretches if stretch else misses).append((bench, crossing, name, shown, row))
                    if stretch:
                        lines[-1] = lines[-1].replace(f"| {state} |", f"| {state} (stretch) |")
                    row_name = rows_by_figure.get(figure)
                    if statistical and row_name in spread and crossing in spread[row_name]:
                        ends = spread[row_name][crossing]
                        worst = min(ends) if kind == "min" else max(ends)
                        state = judge(kind, bound, worst)
                        lines.append(f"| {crossing} | {name} | {worst:.4g} {unit} | {'at least' if kind == 'min' else 'at most'} "
                                     f"{bound:g} {unit} | {state}{' (stretch)' if stretch else ''} | 40 samples, 3 sigma |")
                        if state != "met":
                            (stretches if stretch else misses).append(
                                (bench, crossing, name + " (3 sigma)", f"{worst:.4g}", row_name))
        lines.append("")
        sections[prefix] = lines[start + 2:-1]
    logs = sorted(runs.rglob("run.log"))
    events = defaultdict(list)
    for log in logs:
        for analysis, text in stepping(log):
            events[log, analysis].append(text)
    failed = {log for (log, _), texts in events.items() if any("failed" in text.lower() for text in texts)}
    lines += ["## Operating points", "",
              f"{len(logs)} ngspice runs. In {len({log for log, _ in events})} of them an operating point needed "
              f"gmin stepping; in {len(failed)} of those, gmin stepping failed and ngspice went on to true gmin "
              "stepping or source stepping. Every such point began a hold sweep of the cell bench (analyses "
              "numbered from 0, the hold sweeps from 5). Each row sets the hold SNM of that sweep's supply "
              "against the grid points either side (mV, beta 1.0 / 1.5 / 2.0); it agrees when each cell's SNM "
              f"lies within {AGREE_MV:g} mV of the line through its neighbours.", "",
              "| run | analysis | last note | hold SNM on the grid | agrees |", "|---|---|---|---|---|"]
    for (log, analysis), texts in sorted(events.items()):
        found, verdict = neighbours(log.parent, analysis)
        lines.append(f"| `{log.parent.relative_to(runs)}` | {analysis} | {texts[-1]} | {found} | {verdict} |")
        if verdict == "no":
            misses.append((log.parent.name, "a stepped point", f"hold SNM, analysis {analysis}", found, "retention"))
    lines += ["", "## Misses", ""]
    lines += [f"- {bench} at {crossing}: {name} = {value} ({row})" for bench, crossing, name, value, row in misses] \
        or ["None: every figure of a binding row and every own limit above is met at every crossing."]
    if stretches:
        lines += ["", "Stretch rows, which gate nothing, missed at:", ""]
        lines += [f"- {crossing}: {name} = {value} ({row})" for bench, crossing, name, value, row in stretches]
    return "\n".join(lines) + "\n", misses, sections, made


def fill(page, prefix, table, made):
    """Put a block's crossing table between its two marks in its page."""
    text = page.read_text()
    begin, end = MARK.format(prefix), END.format(prefix)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ReportError(f"{page} has no single pair of crossing marks for {prefix}")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    body = [begin, f"<!-- Written by doc/crossings_report.py from make crossings on the tree of commit {made}. -->",
            ""] + table + ["", end]
    page.write_text(head + "\n".join(body) + tail)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text, misses, sections, made = page(argv[1])
        out = Path(argv[2])
        for _, prefix, name in BLOCKS:
            fill(out.parent / name, prefix, sections[prefix], made)
    except (ReportError, OSError, KeyError, ValueError) as error:
        print(f"crossings_report: cannot report: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"crossings_report: {argv[2]} written, {len(misses)} misses of binding rows or stepped points")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
