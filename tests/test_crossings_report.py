"""Tests of doc/crossings_report.py and signoff/crossings_rows.py on run folders built in tmp_path."""
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "doc" / "crossings_report.py"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "signoff"))
import crossings_report  # noqa: E402
import crossings_rows  # noqa: E402

CROSSINGS, ROWS, BENCHES = crossings_report.configuration()
JUDGED = crossings_report.at_crossings(ROWS, CROSSINGS, BENCHES)
STEPPED = "Note: Starting dynamic gmin stepping\n"


def run(folder, value=lambda row, crossing: 50.0, ends=(40.0, 60.0), drop=None, status=None, logs=("slow_cold",)):
    """A folder as make crossings leaves it, every row at every crossing; DROP(row, where)
    leaves a line of values.csv out, STATUS gives a row another word in report.json ('met',
    'missed', None for no word at all, or any other status of its item)."""
    spec = folder / "signoff" / "spec"
    spec.mkdir(parents=True)
    values, items, notes = ["row,where,value,unit,netlist"], [], []
    for row, bench in JUDGED:
        unit = row.get("unit", "")
        for crossing in CROSSINGS:
            if "samples" in row:
                where = f"{crossing}, 3sigma of {row['samples']} samples"
                found = [f'{row["name"]},"{where}",{end},{unit},layout' for end in ends]
            else:
                where = crossing
                found = [f"{row['name']},{where},{value(row, crossing)},{unit},layout"]
            if drop is None or not drop(row, where):
                values += found
        state = (status or {}).get(row["name"], "met")
        if state is None:
            continue
        if row.get("stretch"):
            notes.append(f"stretch row {row['name']}, {state}: 50 (at most 20) at slow_cold; 5 values from 40 to 60")
        else:
            items.append({"name": row["name"], "status": {"met": "pass", "missed": "fail"}.get(state, state),
                          "text": "50 (limit) at slow_cold"})
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    items.append({"name": "corners", "status": "pass", "text": ", ".join(CROSSINGS)})
    failed = any(item["status"] != "pass" for item in items)
    report = {"verdict": "FAIL" if failed else "PARTIAL",
              "checks": {"spec": {"status": "fail" if failed else "pass", "items": items, "notes": notes}}}
    (folder / "signoff" / "report.json").write_text(json.dumps(report))
    for name in logs:
        (spec / "cell" / name).mkdir(parents=True)
        (spec / "cell" / name / "run.log").write_text("No. of Data Rows : 5\n" + STEPPED)
    (folder / "commit.txt").write_text("0000000, 2026-12-25\n")
    (folder / "command.txt").write_text("signoff run signoff/crossings.toml --only spec -j 3 --out build/crossings/signoff\n")
    (folder / "time.txt").write_text("600.0 s wall, 1500.0 s user, 300.0 s system\n")
    return folder


MARKED = {"bitcell.md": ["cell"], "cells.md": ["precharge"], "blocks.md": ["bitline", "pattern", "neighbour"]}


def make(folder, tmp_path, marked=MARKED):
    """(exit, page, output) of the report on FOLDER, block pages beside the page."""
    for name, keys in marked.items():
        text = "# page\n" + "".join(f"<!-- crossings: {k} -->\nold\n<!-- end of crossings: {k} -->\n" for k in keys)
        (tmp_path / name).write_text(text + "tail\n")
    out = tmp_path / "page.md"
    done = subprocess.run([sys.executable, str(REPORT), str(folder), str(out)], capture_output=True, text=True)
    return done.returncode, out.read_text() if out.exists() else "", done.stdout + done.stderr


def untouched(tmp_path):
    return all("\nold\n" in (tmp_path / name).read_text() for name in MARKED)


# all present

def test_all_present(tmp_path):
    code, page, out = make(run(tmp_path / "r"), tmp_path)
    assert code == 0, out
    assert "| read_snm_b10_crossings | at least 200 mV | nominal | 50 | 50 | 50 | 50 | 50 | met |" in page
    assert "| read_snm_b10_crossings_3sigma | at least 200 mV | 40 samples | 40 to 60 |" in page
    assert "| precharge_bl_settle_crossings | at most 2e-09 s | nominal |" in page
    assert "| pattern_walking_16x16_b10_crossings | at most 0 bits | nominal |" in page
    assert "| snm_beta_spread | at most 20 % | nominal |" in page
    assert "30.0 CPU-minutes and 10.0 minutes wall" in page
    items = sum(1 for row, _ in JUDGED if not row.get("stretch")) + 1
    assert f"**SIGNOFF PARTIAL**, and its spec check passes with {items} of {items} items passed" in page
    assert "| slow_cold | ss | high R and C | 3.0 V | -40 degC |" in page
    assert "None: signoff finds every binding row met" in page


def test_every_limit_row_is_at_the_crossings():
    """Each row of the specification that names corners, nominal at the crossings, and for
    the cell bench also over its samples; rows naming no corner already hold at all."""
    names = {row["name"] for row, _ in JUDGED}
    for row in tomllib.loads((ROOT / "signoff" / "grotile.limits.toml").read_text())["spec"]:
        if row["figure"].split(".")[0] not in BENCHES:
            continue
        if "corners" not in row:
            assert row["name"] in names
            continue
        assert f"{row['name']}_crossings" in names
        assert (f"{row['name']}_crossings_3sigma" in names) == row["figure"].startswith("cell.")
    assert {"precharge_bl_short_crossings", "precharge_blb_short_crossings", "precharge_bl_settle_crossings"} <= names


def test_rows_file_is_what_the_limits_give():
    assert subprocess.run([sys.executable, str(ROOT / "signoff" / "crossings_rows.py"), "--check"]).returncode == 0


def test_rows_copy_each_limit():
    limits = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "grotile.limits.toml").read_text())["spec"]}
    own = tomllib.loads((ROOT / "signoff" / "crossings_rows.toml").read_text())["spec"]
    for row in own:
        source = limits[row["name"].removesuffix("_3sigma").removesuffix("_crossings")]
        for key in ("figure", "min", "max", "unit", "stretch"):
            assert row.get(key) == source.get(key), (row["name"], key)
        assert row["corners"] == list(CROSSINGS) and row["reason"]
        assert (row.get("samples"), row.get("statistic")) == \
            ((source["samples"], source["statistic"]) if row["name"].endswith("_3sigma") else (None, None))


def test_signoff_reads_the_configuration():
    done = subprocess.run(["signoff", "validate", "signoff/crossings.toml"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# block pages

def test_block_pages_get_a_line_each(tmp_path):
    code, page, out = make(run(tmp_path / "r", status={"snm_beta_spread": "missed"}), tmp_path)
    assert code == 0, out
    blocks = (tmp_path / "blocks.md").read_text()
    assert blocks.count("every binding row of") == 3 and "\nold\n" not in blocks and blocks.endswith("tail\n")
    assert "[grotile at the crossings of the operating range](crossings.md)" in blocks
    bitcell = (tmp_path / "bitcell.md").read_text()
    assert "The stretch row snm_beta_spread misses" in bitcell
    assert "- snm_beta_spread, missed: 50 (at most 20)" in page
    assert len(bitcell.splitlines()) == 5 and "|" not in bitcell


def test_block_line_names_a_missed_row(tmp_path):
    code, page, out = make(run(tmp_path / "r", status={"leak_b20_crossings_3sigma": "missed"}), tmp_path)
    assert code == 0, out
    assert "these rows of the cell bench, nominal and over 40 mismatch samples, missed: leak_b20_crossings_3sigma." \
        in (tmp_path / "bitcell.md").read_text()
    assert "| leak_b20_crossings_3sigma | at most 200 pA | 40 samples | 40 to 60 |" in page
    assert "- leak_b20_crossings_3sigma: 50 (limit) at slow_cold" in page and "**SIGNOFF FAIL**" in page


def test_page_without_marks_fails(tmp_path):
    code, page, out = make(run(tmp_path / "r"), tmp_path, marked={**MARKED, "cells.md": []})
    assert code == 1 and "crossing marks" in out and not page


# a missing bench, figure, crossing or statistic

@pytest.mark.parametrize("drop, says", [
    (lambda row, where: row["figure"].startswith("bitline."), "bitline_b10_crossings has no value"),
    (lambda row, where: row["figure"] == "precharge.blb_short_mv", "precharge_blb_short_crossings has no value"),
    (lambda row, where: row["name"] == "write_b15_crossings" and where == "passives_slow", "passives_slow"),
    (lambda row, where: row["name"] == "leak_b10_crossings_3sigma", "leak_b10_crossings_3sigma has no value"),
    (lambda row, where: row["name"] == "hold_snm_b20_crossings_3sigma" and where.startswith("fast_hot_high"),
     "fast_hot_high, 3sigma of 40 samples"),
])
def test_missing_value_fails_and_writes_nothing(tmp_path, drop, says):
    code, page, out = make(run(tmp_path / "r", drop=drop), tmp_path)
    assert code == 1 and "cannot report" in out and says in out, out
    assert not page and untouched(tmp_path)


def test_one_end_of_a_statistic_missing_fails(tmp_path):
    folder = run(tmp_path / "r")
    csv = folder / "signoff" / "spec" / "values.csv"
    lines = csv.read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith('write_b10_crossings_3sigma,"slow_cold')))
    csv.write_text("\n".join(lines) + "\n")
    code, page, out = make(folder, tmp_path)
    assert code == 1 and "1 values at 'slow_cold, 3sigma of 40 samples'" in out and not page


@pytest.mark.parametrize("name", ["leak_b15_crossings", "drv_b10_crossings_3sigma"])
def test_row_missing_from_the_report_fails(tmp_path, name):
    """A binding row without its item, or a stretch row without its note."""
    code, page, out = make(run(tmp_path / "r", status={name: None}), tmp_path)
    assert code == 1 and f"{name} has no item or stretch note" in out and not page


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv"])
def test_missing_file_fails(tmp_path, name):
    folder = run(tmp_path / "r")
    (folder / "signoff" / name).unlink()
    code, page, out = make(folder, tmp_path)
    assert code == 1 and "cannot report" in out and not page and untouched(tmp_path)


def test_missing_folder_fails(tmp_path):
    code, _, out = make(tmp_path / "nothing", tmp_path)
    assert code == 1 and "cannot report" in out


def test_no_run_of_a_crossing_logged_fails(tmp_path):
    code, _, out = make(run(tmp_path / "r", logs=("tt",)), tmp_path)
    assert code == 1 and "no run.log of a crossing" in out


# garbled input

@pytest.mark.parametrize("name, text", [
    ("signoff/report.json", "{\"verdict\": \"PASS\""),
    ("signoff/report.json", "{\"verdict\": \"PASS\", \"checks\": {}}"),
    ("signoff/report.json", "[]"),
    ("signoff/spec/values.csv", "row,where,value\nread_snm_b10_crossings,slow_cold,300\n"),
    ("time.txt", "ten minutes\n"),
    ("commit.txt", ""),
])
def test_garbled_file_fails(tmp_path, name, text):
    folder = run(tmp_path / "r")
    (folder / name).write_text(text)
    code, page, out = make(folder, tmp_path)
    assert code == 1 and "cannot report" in out and not page and untouched(tmp_path)


def test_garbled_value_fails(tmp_path):
    code, page, out = make(run(tmp_path / "r", value=lambda row, crossing: "3x0"), tmp_path)
    assert code == 1 and "cannot report" in out and not page


def test_garbled_status_fails(tmp_path):
    code, _, out = make(run(tmp_path / "r", status={"write_b20_crossings": "fine"}), tmp_path)
    assert code == 1 and "item says 'fine'" in out


# the ends of a 3-sigma row

@pytest.mark.parametrize("ends", [(199.9, 260.0), (260.0, 199.9)])
def test_both_ends_shown_least_first_in_either_order(tmp_path, ends):
    code, page, out = make(run(tmp_path / "r", ends=ends), tmp_path)
    assert code == 0, out
    assert "| read_snm_b10_crossings_3sigma | at least 200 mV | 40 samples | 199.9 to 260 | 199.9 to 260 |" in page
    assert "| leak_b10_crossings_3sigma | at most 200 pA | 40 samples | 199.9 to 260 |" in page


# operating points

def test_stepping_notes_counted_by_analysis(tmp_path):
    """A note after two finished analyses belongs to analysis 2; 'completed' is not a
    second event; a failed gmin stepping and the source stepping after it both count."""
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 5\nNo. of Data Rows : 7\nNote: Starting dynamic gmin stepping\n"
                   "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 9\n"
                   "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n")
    assert [index for index, _ in crossings_report.stepping(log)] == [2, 3, 3]
    assert crossings_report.neighbours(tmp_path, 2) == ("", "not a hold sweep")


@pytest.mark.parametrize("here, expected", [(30.0, True), (30.1, False), (10.0, True), (9.9, False)])
def test_agreement_one_step_either_side(here, expected):
    """20 mV on the line a quarter of the way from 0 to 80 mV; 10 mV either side agrees."""
    assert crossings_report.on_line(0.0, here, 80.0, 0.25) is expected


@pytest.mark.parametrize("broken", [False, True])
def test_stepped_point_against_its_grid_neighbours(cell_bench_tt, tmp_path, broken):
    """On the real hold curves at tt the sweep pair at 0.44 V (analyses 29 and 30) agrees
    with 0.45 V and 0.43 V; with that pair's curves taken from the 1.5 V pair, it does not."""
    sys.path.insert(0, str(ROOT / "benches"))
    import measure
    blocks = measure.read_blocks(cell_bench_tt[0] / "cell_hold.txt")
    if broken:
        for offset in (0, 1):
            copy = dict(blocks[offset])
            copy["v(vdd10)"] = blocks[24 + offset]["v(vdd10)"]
            blocks[24 + offset] = copy
    measure.write_blocks(tmp_path / "cell_hold.txt", blocks)
    found, verdict = crossings_report.neighbours(tmp_path, 5 + 24)
    assert "0.44 V" in found and verdict == ("no" if broken else "yes"), found


def test_stepped_points_listed(tmp_path):
    code, page, out = make(run(tmp_path / "r", logs=("slow_cold", "fast_hot_low_sample_3", "tt")), tmp_path)
    assert code == 0, out
    assert "2 ngspice runs at the crossings. In 2 of them" in page
    assert "| `spec/cell/fast_hot_low_sample_3` | 1 | Note: Starting dynamic gmin stepping |  | not a hold sweep |" in page
