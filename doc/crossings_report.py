"""The crossings page from make crossings' signoff run, and a line for each block in its page:
crossings_report.py RUN_FOLDER OUT.md (the block pages lie beside OUT.md)."""
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "crossings.toml"
# bench prefix, heading, block page, what its line names
BLOCKS = [
    ("cell", "Bitcells (cell bench)", "bitcell.md", "the cell bench, nominal and over 40 mismatch samples,"),
    ("precharge", "Precharge cell (32-cell column of leaf cells)", "cells.md", "the precharge bench (own limits)"),
    ("bitline", "Bench columns (bitline bench)", "blocks.md", "the bitline bench"),
    ("pattern", "16x16 array (pattern benches)", "blocks.md", "the three pattern benches"),
    ("neighbour", "16x16 array (neighbour bench)", "blocks.md", "the neighbour bench"),
]
MARK = "<!-- crossings: {} -->"
END = "<!-- end of crossings: {} -->"
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
STRETCH = re.compile(r"stretch row (\w+), (met|missed): ")
TIME = re.compile(r"([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system")
AGREE_MV = 10.0  # a stepped point's hold SNM from the line through its grid neighbours
FIRST_HOLD = 5  # analyses of the cell bench before its hold sweeps


class ReportError(Exception):
    """A run folder or configuration that the page cannot be made from."""


def configuration(path=CONFIG):
    """(the crossings {name: corner} of the file itself, every [[spec]] row and the bench
    names of the file and its includes)."""
    def load(file, seen):
        if file in seen:
            raise ReportError(f"{file} includes itself")
        data = tomllib.loads(file.read_text())
        include = data.get("include", [])
        rows, benches = [], set()
        for name in [include] if isinstance(include, str) else include:
            more_rows, more_benches = load(ROOT / name, seen | {file})[1:]
            rows += more_rows
            benches |= more_benches
        rows += data.get("spec", [])
        benches |= {bench["name"] for bench in data.get("bench", [])}
        return data, rows, benches

    data, rows, benches = load(Path(path), frozenset())
    crossings = {corner["name"]: corner for corner in data.get("corner", [])}
    if not crossings:
        raise ReportError(f"{path} names no crossing")
    return crossings, rows, benches


def at_crossings(rows, crossings, benches):
    """[(row, bench)] of the rows judged at the crossings: those naming them, and those that
    name no corner and so hold at every one (a layout figure such as an area aside)."""
    found = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue
        named = row.get("corners", list(crossings))
        at = [corner for corner in named if corner in crossings]
        if at and at != list(crossings):
            raise ReportError(f"row {row['name']} names only {', '.join(at)} of the crossings")
        if at:
            found.append((row, bench))
    return found


def block_of(bench):
    for key, *_ in BLOCKS:
        if bench == key or bench.startswith(key + "_"):
            return key
    raise ReportError(f"bench {bench} belongs to no block")


def report(path):
    """(verdict, the spec check) of signoff's report.json."""
    data = json.loads(Path(path).read_text())
    verdict = data.get("verdict") if isinstance(data, dict) else None
    spec = data.get("checks", {}).get("spec") if isinstance(data, dict) else None
    if not isinstance(verdict, str) or not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(f"{path} holds no verdict or no spec check with items")
    for item in spec["items"]:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise ReportError(f"{path}: a spec item without name, status and text: {item!r}")
    return verdict, spec


def statuses(spec):
    """{row: signoff's word for it} from the spec check's items (binding rows) and its
    notes on stretch rows."""
    found = {}
    for item in spec["items"]:
        if item["status"] not in ("pass", "fail"):
            raise ReportError(f"row {item['name']}: signoff's item says '{item['status']}'")
        found[item["name"]] = "met" if item["status"] == "pass" else "missed"
    for note in spec.get("notes", []):
        match = STRETCH.match(note) if isinstance(note, str) else None
        if match:
            found[match[1]] = f"{match[2]} (stretch)"
    return found


def values(path):
    """{row: {where: [values]}} of signoff's spec/values.csv."""
    found = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEAD:
            raise ReportError(f"{path} does not open with {','.join(VALUES_HEAD)}")
        for line in reader:
            if len(line) != len(VALUES_HEAD):
                raise ReportError(f"{path}: a line of {len(line)} fields: {line!r}")
            found[line[0]][line[1]].append(float(line[2]))
    return found


def figures(row, crossings, found):
    """{crossing: the row's values there}: one without mismatch, or the two ends of mean
    minus and plus 3 sigma."""
    sampled = "samples" in row
    if sampled and row.get("statistic") != "3sigma":
        raise ReportError(f"row {row['name']}: the page shows 3sigma rows only, not {row.get('statistic')}")
    if row["name"] not in found:
        raise ReportError(f"row {row['name']} has no value at any crossing")
    shown = {}
    for crossing in crossings:
        where = f"{crossing}, 3sigma of {row['samples']} samples" if sampled else crossing
        got = found[row["name"]].get(where, [])
        if len(got) != (2 if sampled else 1):
            raise ReportError(f"row {row['name']}: {len(got)} values at '{where}', not {2 if sampled else 1}")
        shown[crossing] = got
    return shown


def cell(ends):
    """One value, or both ends of a 3-sigma row from the least to the greatest."""
    return " to ".join(f"{value:.4g}" for value in sorted(ends))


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


def on_line(low, here, high, share, within=AGREE_MV):
    """Whether HERE lies within WITHIN of the line from LOW to HIGH, SHARE of the way along."""
    return abs(here - (low + share * (high - low))) <= within


def neighbours(folder, analysis):
    """For a cell bench run, (the hold SNM of the sweep pair that the analysis belongs to
    and of the grid points either side, whether it agrees with them); ('', 'not a hold
    sweep') for any other analysis."""
    sys.path.insert(0, str(ROOT / "benches"))
    import cell_post  # noqa: E402
    import measure  # noqa: E402
    if not (Path(folder) / "cell_hold.txt").is_file() or analysis < FIRST_HOLD:
        return "", "not a hold sweep"
    blocks = measure.read_blocks(Path(folder) / "cell_hold.txt")
    pair = (analysis - FIRST_HOLD) // 2
    found, snms, supplies = [], {}, {}
    for index in (pair - 1, pair, pair + 1):
        if 0 <= index < len(blocks) // 2:
            supplies[index] = float(blocks[2 * index]["v(vdd10)"][0])
            curves = cell_post.butterflies(blocks, 2 * index)
            snms[index] = [1000 * measure.signed_snm(curves[c]) for c in cell_post.CELLS]
            found.append(f"{supplies[index]:.2f} V: " + " / ".join(f"{v:.0f}" for v in snms[index]))
    if pair - 1 not in snms or pair + 1 not in snms:
        return ", ".join(found), "no neighbour on one side"
    share = (supplies[pair] - supplies[pair - 1]) / (supplies[pair + 1] - supplies[pair - 1])
    agrees = all(on_line(low, here, high, share) for low, here, high in zip(snms[pair - 1], snms[pair], snms[pair + 1]))
    return ", ".join(found), "yes" if agrees else "no"


def operating_points(run, crossings):
    """(lines of the page's section, [disagreeing points]) over the crossings' ngspice runs."""
    logs = sorted(log for log in (run / "spec").rglob("run.log")
                  if any(log.parent.name == c or log.parent.name.startswith(c + "_sample_") for c in crossings))
    if not logs:
        raise ReportError(f"{run / 'spec'} holds no run.log of a crossing")
    events = defaultdict(list)
    for log in logs:
        for analysis, text in stepping(log):
            events[log, analysis].append(text)
    failed = {log for (log, _), texts in events.items() if any("failed" in text.lower() for text in texts)}
    lines = ["## Operating points", "",
             f"{len(logs)} ngspice runs at the crossings. In {len({log for log, _ in events})} of them an operating "
             f"point needed gmin stepping, and in {len(failed)} of those gmin stepping failed and ngspice went on to "
             "true gmin stepping or source stepping. Each row below sets the hold SNM of that sweep's supply against "
             "the grid points either side (mV, beta 1.0 / 1.5 / 2.0), with the analyses numbered from 0 and the hold "
             f"sweeps from {FIRST_HOLD}. A point agrees when each cell's SNM lies within {AGREE_MV:g} mV of the line "
             "through its neighbours.", "",
             "| run | analysis | last note | hold SNM on the grid | agrees |", "|---|---|---|---|---|"]
    disagreeing = []
    for (log, analysis), texts in sorted(events.items()):
        found, verdict = neighbours(log.parent, analysis)
        lines.append(f"| `{log.parent.relative_to(run)}` | {analysis} | {texts[-1]} | {found} | {verdict} |")
        if verdict == "no":
            disagreeing.append(f"the stepped point of `{log.parent.relative_to(run)}`, analysis {analysis}: {found}")
    return lines, disagreeing


def limit(row):
    bounds = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return " and ".join(bound for bound in bounds if bound) + (f" {row['unit']}" if row.get("unit") else "")


def conditions(corner):
    passives = f"{corner['res']} R and C" if "res" in corner else "typical R and C"
    return f"| {corner['name']} | {corner['process']} | {passives} | {corner['vdd']:.1f} V | {corner['temp']:g} degC |"


def summary(what, judged, made):
    """The block page's line: met at every crossing, or the misses."""
    missed = [name for name, (status, _) in judged.items() if status == "missed"]
    stretch = [name for name, (status, _) in judged.items() if status == "missed (stretch)"]
    if missed:
        text = (f"At the five crossings of the operating range, signoff finds these rows of {what} missed: "
                f"{', '.join(missed)}.")
    else:
        text = f"At the five crossings of the operating range, every binding row of {what} is met."
    if stretch:
        text += (f" The stretch row{'s' if len(stretch) > 1 else ''} {', '.join(stretch)} "
                 f"{'miss' if len(stretch) > 1 else 'misses'} (a stretch row gates nothing).")
    return [text + f" The figures and the run (`make crossings`, commit {made}) are in "
            "[grotile at the crossings of the operating range](crossings.md)."]


def page(run_folder, config=CONFIG):
    """(the page, {block: its page's lines}, [disagreeing stepped points])."""
    folder = Path(run_folder)
    run = folder / "signoff"
    crossings, rows, benches = configuration(config)
    judged_rows = at_crossings(rows, crossings, benches)
    verdict, spec = report(run / "report.json")
    judged_by = statuses(spec)
    found = values(run / "spec" / "values.csv")
    made = (folder / "commit.txt").read_text().strip()
    command = (folder / "command.txt").read_text().strip()
    cost = TIME.fullmatch((folder / "time.txt").read_text().strip().splitlines()[-1])
    if not made or not command or not cost:
        raise ReportError(f"{folder}: commit.txt, command.txt or time.txt is empty or garbled")
    wall, cpu = float(cost[1]), float(cost[2]) + float(cost[3])
    for key, *_ in BLOCKS:
        if not any(block_of(bench) == key for _, bench in judged_rows):
            raise ReportError(f"no row at the crossings for the block {key}")

    lines = ["<!-- Generated by doc/crossings_report.py from the run of make crossings; do not edit. -->",
             "# grotile at the crossings of the operating range", "",
             "The specification holds every row at 3.3 V and 85 degC at tt, ss and ff. The chips around grotile run",
             "from 3.0 V to 3.6 V and from -40 degC to 85 degC, so every row is also held, outside CI, at the five",
             "crossings of that range below. Each is an own row of the crossings configuration with the",
             "specification's limit, judged by signoff over all five crossings. The cell bench runs once without",
             "mismatch and over 40 fixed-seed mismatch samples at each crossing (the table gives mean minus and",
             "plus 3 sigma, the lesser first). The precharge, bitline and pattern benches run once without",
             "mismatch, and the precharge figures have own limits. The hold row's supply (1.5 V) and the",
             "retention grid are the specification's at every crossing.", "",
             "| crossing | process | passives | supply | temperature |", "|---|---|---|---|---|"]
    lines += [conditions(corner) for corner in crossings.values()]
    lines += ["", f"The run is `{command}`, made by `make crossings` on the tree of commit {made}. It cost "
              f"{cpu / 60:.1f} CPU-minutes and {wall / 60:.1f} minutes wall. It judges the specification's rows at "
              "tt, ss and ff as well, since the crossings configuration includes the library's. Its last line is "
              f"**SIGNOFF {verdict}**, and its spec check {'passes' if spec.get('status') == 'pass' else 'fails'} with "
              f"{sum(item['status'] == 'pass' for item in spec['items'])} of {len(spec['items'])} items passed (a run "
              "of some checks alone ends PARTIAL when none fails, FAIL when one does).", ""]

    summaries = {}
    for key, title, _, what in BLOCKS:
        lines += [f"## {title}", "", "| row | limit | run | " + " | ".join(crossings) + " | signoff |",
                  "|---|---|---|" + "---|" * len(crossings) + "---|"]
        judged = {}
        for row, bench in judged_rows:
            if block_of(bench) != key:
                continue
            if row["name"] not in judged_by:
                raise ReportError(f"row {row['name']} has no item or stretch note in signoff's report")
            status = judged_by[row["name"]]
            shown = figures(row, crossings, found)
            run_kind = f"{row['samples']} samples" if "samples" in row else "nominal"
            lines.append(f"| {row['name']} | {limit(row)} | {run_kind} | "
                         + " | ".join(cell(shown[c]) for c in crossings) + f" | {status} |")
            judged[row["name"]] = (status, row)
        everywhere = [row["name"] for name, (_, row) in judged.items() if "corners" not in row]
        if everywhere:
            lines += ["", f"{', '.join(everywhere)} names no corner, so signoff judges "
                      f"{'them' if len(everywhere) > 1 else 'it'} at tt, ss and ff as well."]
        lines.append("")
        summaries[key] = summary(what, judged, made)

    section, disagreeing = operating_points(run, crossings)
    lines += section
    failed = [item for item in spec["items"] if item["status"] != "pass"]
    stretch = [note for note in spec.get("notes", []) if isinstance(note, str) and note.startswith("stretch row")
               and "missed" in note]
    lines += ["", "## Misses", ""]
    if failed or disagreeing:
        lines += [f"- {item['name']}: {item['text']}" for item in failed] + [f"- {text}" for text in disagreeing]
    else:
        lines.append("None: signoff finds every binding row met, at the crossings and at tt, ss and ff.")
    if stretch:
        lines += ["", "Stretch rows, which gate nothing:", ""] + [f"- {note.removeprefix('stretch row ')}" for note in stretch]
    return "\n".join(lines) + "\n", summaries, disagreeing


def filled(text, name, key, body):
    """A block page's text with its line put between its two marks."""
    begin, end = MARK.format(key), END.format(key)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ReportError(f"{name} has no single pair of crossing marks for {key}")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    return head + "\n".join([begin] + body + [end]) + tail


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[2])
    try:
        text, summaries, disagreeing = page(argv[1])
        pages = {}
        for key, _, name, _ in BLOCKS:
            path = out.parent / name
            pages[path] = filled(pages[path] if path in pages else path.read_text(), path, key, summaries[key])
    except (ReportError, OSError, KeyError, ValueError, TypeError, AttributeError) as error:
        print(f"crossings_report: cannot report: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    for path, body in pages.items():
        path.write_text(body)
    print(f"crossings_report: {argv[2]} and {len(pages)} block pages written; "
          f"{len(disagreeing)} stepped points disagree with their neighbours")
    return 1 if disagreeing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
