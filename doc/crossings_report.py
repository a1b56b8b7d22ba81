"""The crossings page from make crossings' signoff runs, and a line for each block in its page:
crossings_report.py RUN_FOLDER OUT.md (the block pages lie beside OUT.md)."""
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# run folder, crossings configuration, its blocks as (bench prefix, heading, block page, what its line names)
RUNS = [
    ("library", "signoff/crossings.toml", [
        ("cell", "Bitcells (cell bench)", "bitcell.md", "the cell bench, nominal and over 40 mismatch samples,"),
        ("precharge", "Precharge cell (32-cell column of leaf cells)", "cells.md", "the precharge bench (own limits)"),
        ("bitline", "Bench columns (bitline bench)", "blocks.md", "the bitline bench"),
        ("pattern", "16x16 array (pattern benches)", "blocks.md", "the three pattern benches"),
        ("neighbour", "16x16 array (neighbour bench)", "blocks.md", "the neighbour bench"),
    ]),
    ("periphery", "signoff/crossings_periphery.toml", [
        ("bias", "Bias-current reference (bias bench)", "bias.md", "the bias bench"),
        ("timer", "Precharge timer (timer benches)", "timer.md",
         "the timer benches on the column slice and on the 16x16"),
        ("sense", "Latch sense amplifier (sense bench)", "sense.md",
         "the sense bench, nominal and over 40 mismatch samples,"),
    ]),
]
# a sentence under a block's table
NOTES = {"bias": ("R1 is simulated at its 25 degC value at every temperature, because ngspice drops the model's "
                  "temperature coefficient, and the bias page gives the currents with it applied.")}
MARK = "<!-- crossings: {} -->"
END = "<!-- end of crossings: {} -->"
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
STRETCH = re.compile(r"stretch row (\w+), (met|missed): ")
TIME = re.compile(r"([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system")
AGREE_MV = 10.0  # a stepped point's hold SNM from the line through its grid neighbours
FIRST_HOLD = 5  # analyses of the cell bench before its hold sweeps


class ReportError(Exception):
    """A run folder or configuration that the page cannot be made from."""


def configuration(path):
    """(the crossings {name: corner} of the file itself, every [[spec]] row and the bench
    names of the file and its includes, the corner names of its includes)."""
    def load(file, seen):
        if file in seen:
            raise ReportError(f"{file} includes itself")
        data = tomllib.loads(file.read_text())
        include = data.get("include", [])
        rows, benches, corners = [], set(), []
        for name in [include] if isinstance(include, str) else include:
            more = load(ROOT / name, seen | {file})
            rows += more[1]
            benches |= more[2]
            corners += [corner["name"] for corner in more[0].get("corner", [])] + more[3]
        rows += data.get("spec", [])
        benches |= {bench["name"] for bench in data.get("bench", [])}
        return data, rows, benches, corners

    data, rows, benches, corners = load(ROOT / path, frozenset())
    crossings = {corner["name"]: corner for corner in data.get("corner", [])}
    if not crossings:
        raise ReportError(f"{path} names no crossing")
    return crossings, rows, benches, corners


def at_crossings(rows, crossings, benches):
    """[(row, bench)] of the rows judged at the crossings: those naming them, and those that
    name no corner and no samples and so hold at every one (a layout figure such as an area
    aside). A sampled row that names no corner is judged at the typical corner alone."""
    found = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue
        named = row.get("corners", [] if "samples" in row else list(crossings))
        at = [corner for corner in named if corner in crossings]
        if at and at != list(crossings):
            raise ReportError(f"row {row['name']} names only {', '.join(at)} of the crossings")
        if at:
            found.append((row, bench))
    return found


def block_of(bench, blocks):
    for key, *_ in blocks:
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


def operating_points(folder, runs, crossings):
    """(lines of the page's section, [disagreeing points]) over the crossings' ngspice runs
    of every signoff run folder in RUNS, named from FOLDER."""
    logs = []
    for run in runs:
        found = sorted(log for log in (run / "spec").rglob("run.log")
                       if any(log.parent.name == c or log.parent.name.startswith(c + "_sample_") for c in crossings))
        if not found:
            raise ReportError(f"{run / 'spec'} holds no run.log of a crossing")
        logs += found
    events = defaultdict(list)
    for log in logs:
        for analysis, text in stepping(log):
            events[log, analysis].append(text)
    failed = {log for (log, _), texts in events.items() if any("failed" in text.lower() for text in texts)}
    lines = ["## Operating points", "",
             f"{len(logs)} ngspice runs at the crossings. In {len({log for log, _ in events})} of them an operating "
             f"point needed gmin stepping, and in {len(failed)} of those gmin stepping failed and ngspice went on to "
             "true gmin stepping or source stepping. For a hold sweep of the cell bench, each row below sets the hold "
             "SNM of that sweep's supply against the grid points either side (mV, beta 1.0 / 1.5 / 2.0), with the "
             f"analyses numbered from 0 and the hold sweeps from {FIRST_HOLD}. A point agrees when each cell's SNM lies "
             f"within {AGREE_MV:g} mV of the line through its neighbours. Any other stepped point is listed alone.", "",
             "| run | analysis | last note | hold SNM on the grid | agrees |", "|---|---|---|---|---|"]
    disagreeing = []
    for (log, analysis), texts in sorted(events.items()):
        found, verdict = neighbours(log.parent, analysis)
        name = log.parent.relative_to(folder)
        lines.append(f"| `{name}` | {analysis} | {texts[-1]} | {found} | {verdict} |")
        if verdict == "no":
            disagreeing.append(f"the stepped point of `{name}`, analysis {analysis}: {found}")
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


def listing(names):
    """'a', 'a and b', 'a, b and c'."""
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else "".join(names)


def one_run(folder, name, config, blocks):
    """What one signoff run at the crossings gives the page, as a dict."""
    crossings, rows, benches, others = configuration(config)
    judged = at_crossings(rows, crossings, benches)
    for key, *_ in blocks:
        if not any(block_of(bench, blocks) == key for _, bench in judged):
            raise ReportError(f"no row at the crossings for the block {key}")
    verdict, spec = report(folder / name / "signoff" / "report.json")
    command = (folder / name / "command.txt").read_text().strip()
    timed = (folder / name / "time.txt").read_text().strip().splitlines()
    cost = TIME.fullmatch(timed[-1]) if timed else None
    if not command or not cost:
        raise ReportError(f"{folder / name}: command.txt or time.txt is empty or garbled")
    return {"name": name, "config": config, "blocks": blocks, "crossings": crossings, "judged": judged,
            "others": list(dict.fromkeys(others)), "verdict": verdict, "spec": spec, "statuses": statuses(spec),
            "values": values(folder / name / "signoff" / "spec" / "values.csv"), "command": command,
            "wall": float(cost[1]), "cpu": float(cost[2]) + float(cost[3]), "folder": folder / name / "signoff"}


def block_section(done, key, title, what, made):
    """(the page's lines for one block, its page's line)."""
    crossings = done["crossings"]
    lines = [f"## {title}", "", "| row | limit | run | " + " | ".join(crossings) + " | signoff |",
             "|---|---|---|" + "---|" * len(crossings) + "---|"]
    judged = {}
    for row, bench in done["judged"]:
        if block_of(bench, done["blocks"]) != key:
            continue
        if row["name"] not in done["statuses"]:
            raise ReportError(f"row {row['name']} has no item or stretch note in signoff's report")
        status = done["statuses"][row["name"]]
        shown = figures(row, crossings, done["values"])
        run_kind = f"{row['samples']} samples" if "samples" in row else "nominal"
        lines.append(f"| {row['name']} | {limit(row)} | {run_kind} | "
                     + " | ".join(cell(shown[c]) for c in crossings) + f" | {status} |")
        judged[row["name"]] = (status, row)
    everywhere = [row["name"] for name, (_, row) in judged.items() if "corners" not in row]
    if everywhere:
        lines += ["", f"{', '.join(everywhere)} names no corner, so signoff judges "
                  f"{'them' if len(everywhere) > 1 else 'it'} at {listing(done['others'])} as well."]
    if key in NOTES:
        lines += ["", NOTES[key]]
    return lines + [""], summary(what, judged, made)


def page(run_folder, runs=RUNS):
    """(the page, {block: its page's lines}, [disagreeing stepped points])."""
    folder = Path(run_folder)
    made = (folder / "commit.txt").read_text().strip()
    if not made:
        raise ReportError(f"{folder / 'commit.txt'} is empty")
    done = [one_run(folder, *run) for run in runs]
    crossings = done[0]["crossings"]
    for other in done[1:]:
        if other["crossings"] != crossings:
            raise ReportError(f"{other['config']} names other crossings than {done[0]['config']}")

    lines = ["<!-- Generated by doc/crossings_report.py from the runs of make crossings; do not edit. -->",
             "# grotile at the crossings of the operating range", "",
             "The library's specification holds every row at 3.3 V and 85 degC at tt, ss and ff, and the",
             "periphery's adds ss devices with low R and C and ff devices with high R and C. The chips around",
             "grotile run from 3.0 V to 3.6 V and from -40 degC to 85 degC, so every row is also held, outside CI,",
             "at the five crossings of that range below. Each is an own row of a crossings configuration with the",
             "specification's limit, judged by signoff over all five crossings. The cell and sense benches run once",
             "without mismatch and over 40 fixed-seed mismatch samples at each crossing (the table gives mean minus",
             "and plus 3 sigma, the lesser first). The precharge, bitline, pattern, bias and timer benches run once",
             "without mismatch, and the precharge figures have own limits. The timer's row on the whole 16x16",
             "names no corner, so it holds at every corner of its configuration, the crossings included. The hold",
             "row's supply (1.5 V) and the retention grid are the specification's at every crossing.", "",
             "| crossing | process | passives | supply | temperature |", "|---|---|---|---|---|"]
    lines += [conditions(corner) for corner in crossings.values()]
    lines += ["", "| run | CPU-minutes | minutes wall | last line | spec check |", "|---|---|---|---|---|"]
    for one in done:
        items = one["spec"]["items"]
        pending = sum(item["status"] != "pass" and bool(item.get("pending")) for item in items)
        lines.append(f"| `{one['command']}` | {one['cpu'] / 60:.1f} | {one['wall'] / 60:.1f} | "
                     f"SIGNOFF {one['verdict']} | {'passes' if one['spec'].get('status') == 'pass' else 'fails'}, "
                     f"{sum(item['status'] == 'pass' for item in items)} of {len(items)} items passed"
                     + (f", {pending} open on the pending list" if pending else "") + " |")
    judges = [f"the {one['name']} run{' also judges its rows' if not index else ''} at {listing(one['others'])}"
              for index, one in enumerate(done)]
    lines += ["", f"The runs were made one after the other by `make crossings` on the tree of commit {made}, and "
              f"cost {sum(one['cpu'] for one in done) / 60:.1f} CPU-minutes and "
              f"{sum(one['wall'] for one in done) / 60:.1f} minutes wall together. Each crossings configuration "
              f"includes the one that CI runs, so {', and '.join(judges)}. A run of some checks alone ends PARTIAL when "
              "none fails, FAIL when one does.", ""]

    summaries = {}
    for one in done:
        for key, title, _, what in one["blocks"]:
            section, summaries[key] = block_section(one, key, title, what, made)
            lines += section

    section, disagreeing = operating_points(folder, [one["folder"] for one in done], crossings)
    lines += section
    failed = [item for one in done for item in one["spec"]["items"] if item["status"] != "pass"]
    stretch = [note for one in done for note in one["spec"].get("notes", [])
               if isinstance(note, str) and note.startswith("stretch row") and "missed" in note]
    lines += ["", "## Misses", ""]
    if failed or disagreeing:
        lines += [f"- {item['name']}: {item['text']}" for item in failed] + [f"- {text}" for text in disagreeing]
    else:
        lines.append("None: signoff finds every binding row met, at the crossings and at the corners that CI runs.")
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
        for _, _, blocks in RUNS:
            for key, _, name, _ in blocks:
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
