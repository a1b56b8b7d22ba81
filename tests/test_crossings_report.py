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

CONFIGS = {name: crossings_report.configuration(config) for name, config, _ in crossings_report.RUNS}
CROSSINGS = CONFIGS["library"][0]
JUDGED = {name: crossings_report.at_crossings(rows, crossings, benches)
          for name, (crossings, rows, benches, _) in CONFIGS.items()}
FIRST_BENCH = {"library": "cell", "periphery": "bias"}
COST = {"library": "600.0 s wall, 1500.0 s user, 300.0 s system\n",
        "periphery": "120.0 s wall, 300.0 s user, 60.0 s system\n"}
LIMITS = {"library": "grotile.limits.toml", "periphery": "grotile_periphery.limits.toml"}
OWN_ROWS = {"library": "crossings_rows.toml", "periphery": "crossings_periphery_rows.toml"}
STEPPED = "Note: Starting dynamic gmin stepping\n"


def run(folder, value=lambda row, crossing: 50.0, ends=(40.0, 60.0), drop=None, status=None, logs=("slow_cold",),
        runs=("library", "periphery")):
    """A folder as make crossings leaves it, every row at every crossing in each of RUNS;
    DROP(row, where) leaves a line of values.csv out, STATUS gives a row another word in
    report.json ('met', 'missed', None for no word at all, or any other status of its item)."""
    for name in runs:
        spec = folder / name / "signoff" / "spec"
        spec.mkdir(parents=True)
        values, items, notes = ["row,where,value,unit,netlist"], [], []
        for row, bench in JUDGED[name]:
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
        (folder / name / "signoff" / "report.json").write_text(json.dumps(report))
        for log in logs:
            (spec / FIRST_BENCH[name] / log).mkdir(parents=True)
            (spec / FIRST_BENCH[name] / log / "run.log").write_text("No. of Data Rows : 5\n" + STEPPED)
        config = dict((run[0], run[1]) for run in crossings_report.RUNS)[name]
        (folder / name / "command.txt").write_text(
            f"signoff run {config} --only spec -j 3 --out build/crossings/{name}/signoff\n")
        (folder / name / "time.txt").write_text(COST[name])
    (folder / "commit.txt").write_text("0000000, 2026-12-25\n")
    return folder


MARKED = {"bitcell.md": ["cell"], "cells.md": ["precharge"], "blocks.md": ["bitline", "pattern", "neighbour"],
          "bias.md": ["bias"], "timer.md": ["timer"], "sense.md": ["sense"]}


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


def items(name):
    return sum(1 for row, _ in JUDGED[name] if not row.get("stretch")) + 1


# all present

def test_all_present(tmp_path):
    code, page, out = make(run(tmp_path / "r"), tmp_path)
    assert code == 0, out
    assert "| read_snm_b10_crossings | at least 200 mV | nominal | 50 | 50 | 50 | 50 | 50 | met |" in page
    assert "| read_snm_b10_crossings_3sigma | at least 200 mV | 40 samples | 40 to 60 |" in page
    assert "| precharge_bl_settle_crossings | at most 2e-09 s | nominal |" in page
    assert "| pattern_walking_16x16_b10_crossings | at most 0 bits | nominal |" in page
    assert "| snm_beta_spread | at most 20 % | nominal |" in page
    assert "| bias_iout_min_crossings | at least 0.65 uA | nominal | 50 | 50 | 50 | 50 | 50 | met |" in page
    assert "| bias_startup_ramp_crossings | at most 2 us | nominal |" in page
    assert "| timer_slack_crossings | at least 100 ps | nominal |" in page
    assert "| timer_tile_slack | at least 100 ps | nominal | 50 | 50 | 50 | 50 | 50 | met |" in page
    assert ("timer_tile_slack names no corner, so signoff judges it at tt, ss, ff, ss_lowrc and ff_highrc as well."
            in page)
    assert "snm_beta_spread names no corner, so signoff judges it at tt, ss and ff as well." in page
    assert "## Bias-current reference (bias bench)" in page and "## Precharge timer (timer benches)" in page
    bias = page.split("## Bias-current reference (bias bench)")[1].split("## ")[0]
    assert "R1 is simulated at its 25 degC value at every temperature" in bias
    assert (f"| `signoff run signoff/crossings.toml --only spec -j 3 --out build/crossings/library/signoff` | 30.0 | "
            f"10.0 | SIGNOFF PARTIAL | passes, {items('library')} of {items('library')} items passed |") in page
    assert (f"| `signoff run signoff/crossings_periphery.toml --only spec -j 3 --out build/crossings/periphery/signoff` "
            f"| 6.0 | 2.0 | SIGNOFF PARTIAL | passes, {items('periphery')} of {items('periphery')} items passed |") in page
    assert "cost 36.0 CPU-minutes and 12.0 minutes wall together" in page
    assert ("the library run also judges its rows at tt, ss and ff, and the periphery run at tt, ss, ff, ss_lowrc "
            "and ff_highrc.") in page
    assert "| slow_cold | ss | high R and C | 3.0 V | -40 degC |" in page
    assert "None: signoff finds every binding row met" in page


def test_every_limit_row_is_at_the_crossings():
    """Each row of the library's specification that names corners and each row of the
    periphery's that is sampled, nominal at the crossings, and for the cell bench also over
    its samples; rows naming neither corners nor samples already hold at all."""
    for name, (_, _, benches, _) in CONFIGS.items():
        names = {row["name"] for row, _ in JUDGED[name]}
        for row in tomllib.loads((ROOT / "signoff" / LIMITS[name]).read_text())["spec"]:
            if row["figure"].split(".")[0] not in benches:
                continue
            if "corners" not in row and "samples" not in row:
                assert row["name"] in names
                continue
            assert f"{row['name']}_crossings" in names and row["name"] not in names
            assert (f"{row['name']}_crossings_3sigma" in names) == (row["figure"].split(".")[0] in {"cell", "sense"})
    assert {"precharge_bl_short_crossings", "precharge_blb_short_crossings", "precharge_bl_settle_crossings"} \
        <= {row["name"] for row, _ in JUDGED["library"]}
    assert {bench for _, bench in JUDGED["periphery"]} == {"bias", "timer", "timer_tile", "sense"}


def test_periphery_rows_at_the_crossings_are_nominal_but_the_sense_benchs():
    assert {bench for row, bench in JUDGED["periphery"] if "samples" in row} == {"sense"}


def test_rows_of_a_bench_not_built_are_left_out():
    """A row whose bench the configuration does not define yet gets no row at the
    crossings; one whose bench it defines does, in either order."""
    limits = {"spec": [{"name": "a", "figure": "read.x", "max": 1, "corners": ["tt"], "about": "a"},
                       {"name": "b", "figure": "bias.y", "max": 2, "corners": ["tt"], "about": "b"}]}
    for order in (limits["spec"], limits["spec"][::-1]):
        found = tomllib.loads(crossings_rows.rows({"spec": order}, ["c1"], set(), benches={"bias"}))["spec"]
        assert [row["name"] for row in found] == ["b_crossings"]
    assert len(tomllib.loads(crossings_rows.rows(limits, ["c1"], set()))["spec"]) == 2


def test_bench_names_follow_the_includes():
    names = crossings_rows.bench_names(ROOT / "signoff" / "crossings_periphery.toml")
    assert {"bias", "timer", "timer_tile", "sense"} <= names and "read" not in names


@pytest.mark.parametrize("row, judged", [
    ({"name": "a", "figure": "bias.x", "samples": 40}, False),
    ({"name": "a", "figure": "bias.x", "samples": 40, "corners": ["tt"]}, False),
    ({"name": "a", "figure": "bias.x"}, True),
    ({"name": "a", "figure": "bias.x", "samples": 40, "corners": list(CROSSINGS)}, True),
])
def test_a_sampled_row_without_corners_is_not_at_the_crossings(row, judged):
    assert bool(crossings_report.at_crossings([row], CROSSINGS, {"bias"})) is judged


def test_rows_file_is_what_the_limits_give():
    assert subprocess.run([sys.executable, str(ROOT / "signoff" / "crossings_rows.py"), "--check"]).returncode == 0


@pytest.mark.parametrize("name", ["crossings_rows.toml", "crossings_periphery_rows.toml"])
def test_rows_check_fails_on_a_changed_or_missing_file(tmp_path, monkeypatch, name):
    for file in (ROOT / "signoff").glob("*.toml"):
        (tmp_path / file.name).write_text(file.read_text())
    monkeypatch.setattr(crossings_rows, "SIGNOFF", tmp_path)
    assert crossings_rows.main(["crossings_rows.py", "--check"]) == 0
    (tmp_path / name).write_text((tmp_path / name).read_text() + "\n")
    assert crossings_rows.main(["crossings_rows.py", "--check"]) == 1
    (tmp_path / name).unlink()
    assert crossings_rows.main(["crossings_rows.py", "--check"]) == 1


def test_rows_of_a_sampled_row_without_corners():
    """Nominal at the crossings, with the statistic row only for a sampled bench; a row with
    neither corners nor samples gives none."""
    limits = {"spec": [{"name": "a", "figure": "bias.x", "min": 1, "unit": "uA", "samples": 40,
                        "statistic": "3sigma", "about": "x"},
                       {"name": "b", "figure": "timer_tile.y", "min": 1, "about": "y"}]}
    nominal = tomllib.loads(crossings_rows.rows(limits, ["c1", "c2"], set()))["spec"]
    assert [(row["name"], row["corners"], "samples" in row) for row in nominal] == [("a_crossings", ["c1", "c2"], False)]
    both = tomllib.loads(crossings_rows.rows(limits, ["c1", "c2"], {"bias"}))["spec"]
    assert [row["name"] for row in both] == ["a_crossings", "a_crossings_3sigma"]


@pytest.mark.parametrize("name", ["library", "periphery"])
def test_rows_copy_each_limit(name):
    limits = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / LIMITS[name]).read_text())["spec"]}
    own = tomllib.loads((ROOT / "signoff" / OWN_ROWS[name]).read_text())["spec"]
    assert own
    for row in own:
        source = limits[row["name"].removesuffix("_3sigma").removesuffix("_crossings")]
        for key in ("figure", "min", "max", "unit", "stretch", "about"):
            assert row.get(key) == source.get(key), (row["name"], key)
        assert row["corners"] == list(CROSSINGS) and row["reason"]
        assert (row.get("samples"), row.get("statistic")) == \
            ((source["samples"], source["statistic"]) if row["name"].endswith("_3sigma") else (None, None))


@pytest.mark.parametrize("config", ["signoff/crossings.toml", "signoff/crossings_periphery.toml"])
def test_signoff_reads_the_configuration(config):
    done = subprocess.run(["signoff", "validate", config], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_both_configurations_name_the_same_crossings():
    assert CONFIGS["periphery"][0] == CROSSINGS


def test_other_crossings_in_the_periphery_fail(tmp_path):
    config = tmp_path / "crossings_periphery.toml"
    config.write_text((ROOT / "signoff" / "crossings_periphery.toml").read_text().replace("temp = -40", "temp = -30"))
    runs = [crossings_report.RUNS[0], ("periphery", str(config), crossings_report.RUNS[1][2])]
    with pytest.raises(crossings_report.ReportError, match="names other crossings"):
        crossings_report.page(run(tmp_path / "r"), runs)


def test_block_without_a_row_at_the_crossings_fails(tmp_path):
    name, config, blocks = crossings_report.RUNS[1]
    runs = [crossings_report.RUNS[0], (name, config, blocks + [("read", "Read through the amplifier", "sense.md", "x")])]
    with pytest.raises(crossings_report.ReportError, match="no row at the crossings for the block read"):
        crossings_report.page(run(tmp_path / "r"), runs)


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
    for name, what in (("bias.md", "the bias bench"), ("timer.md", "the timer benches on the column slice and on the 16x16")):
        text = (tmp_path / name).read_text()
        assert f"every binding row of {what} is met. The figures and the run (`make crossings`, commit 0000000, " \
            "2026-12-25) are in [grotile at the crossings of the operating range](crossings.md)." in text
        assert len(text.splitlines()) == 5 and text.endswith("tail\n")


def test_block_line_names_a_missed_row(tmp_path):
    code, page, out = make(run(tmp_path / "r", status={"leak_b20_crossings_3sigma": "missed"}), tmp_path)
    assert code == 0, out
    assert "these rows of the cell bench, nominal and over 40 mismatch samples, missed: leak_b20_crossings_3sigma." \
        in (tmp_path / "bitcell.md").read_text()
    assert "| leak_b20_crossings_3sigma | at most 200 pA | 40 samples | 40 to 60 |" in page
    assert "- leak_b20_crossings_3sigma: 50 (limit) at slow_cold" in page
    assert "| SIGNOFF FAIL | fails, " in page and "| SIGNOFF PARTIAL | passes, " in page


@pytest.mark.parametrize("name, page_name", [("timer_slack_crossings", "timer.md"), ("timer_tile_slack", "timer.md"),
                                             ("bias_standby_crossings", "bias.md")])
def test_block_line_names_a_missed_periphery_row(tmp_path, name, page_name):
    code, page, out = make(run(tmp_path / "r", status={name: "missed"}), tmp_path)
    assert code == 0, out
    assert f"missed: {name}." in (tmp_path / page_name).read_text()
    assert f"- {name}: 50 (limit) at slow_cold" in page
    assert f"| {name} |" in page and page.count("| SIGNOFF FAIL | fails, ") == 1
    other = "bias.md" if page_name == "timer.md" else "timer.md"
    assert "is met" in (tmp_path / other).read_text()


def test_page_without_marks_fails(tmp_path):
    code, page, out = make(run(tmp_path / "r"), tmp_path, marked={**MARKED, "cells.md": []})
    assert code == 1 and "crossing marks" in out and not page


def test_periphery_page_without_marks_fails(tmp_path):
    code, page, out = make(run(tmp_path / "r"), tmp_path, marked={**MARKED, "timer.md": ["bias"]})
    assert code == 1 and "crossing marks for timer" in out and not page


# a missing bench, figure, crossing or statistic

@pytest.mark.parametrize("drop, says", [
    (lambda row, where: row["figure"].startswith("bitline."), "bitline_b10_crossings has no value"),
    (lambda row, where: row["figure"] == "precharge.blb_short_mv", "precharge_blb_short_crossings has no value"),
    (lambda row, where: row["name"] == "write_b15_crossings" and where == "passives_slow", "passives_slow"),
    (lambda row, where: row["name"] == "leak_b10_crossings_3sigma", "leak_b10_crossings_3sigma has no value"),
    (lambda row, where: row["name"] == "hold_snm_b20_crossings_3sigma" and where.startswith("fast_hot_high"),
     "fast_hot_high, 3sigma of 40 samples"),
    (lambda row, where: row["figure"].startswith("bias."), "bias_iout_min_crossings has no value"),
    (lambda row, where: row["figure"] == "timer_tile.slack_ps", "timer_tile_slack has no value"),
    (lambda row, where: row["name"] == "timer_pulse_max_crossings" and where == "fast_hot_high", "fast_hot_high"),
])
def test_missing_value_fails_and_writes_nothing(tmp_path, drop, says):
    code, page, out = make(run(tmp_path / "r", drop=drop), tmp_path)
    assert code == 1 and "cannot report" in out and says in out, out
    assert not page and untouched(tmp_path)


def test_one_end_of_a_statistic_missing_fails(tmp_path):
    folder = run(tmp_path / "r")
    csv = folder / "library" / "signoff" / "spec" / "values.csv"
    lines = csv.read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith('write_b10_crossings_3sigma,"slow_cold')))
    csv.write_text("\n".join(lines) + "\n")
    code, page, out = make(folder, tmp_path)
    assert code == 1 and "1 values at 'slow_cold, 3sigma of 40 samples'" in out and not page


@pytest.mark.parametrize("name", ["leak_b15_crossings", "drv_b10_crossings_3sigma", "bias_line_crossings",
                                  "timer_tile_slack"])
def test_row_missing_from_the_report_fails(tmp_path, name):
    """A binding row without its item, or a stretch row without its note."""
    code, page, out = make(run(tmp_path / "r", status={name: None}), tmp_path)
    assert code == 1 and f"{name} has no item or stretch note" in out and not page


@pytest.mark.parametrize("name", ["library/signoff/report.json", "library/signoff/spec/values.csv",
                                  "periphery/signoff/report.json", "periphery/signoff/spec/values.csv",
                                  "periphery/time.txt", "library/command.txt", "commit.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = run(tmp_path / "r")
    (folder / name).unlink()
    code, page, out = make(folder, tmp_path)
    assert code == 1 and "cannot report" in out and not page and untouched(tmp_path)


def test_missing_folder_fails(tmp_path):
    code, _, out = make(tmp_path / "nothing", tmp_path)
    assert code == 1 and "cannot report" in out


@pytest.mark.parametrize("runs", [("library",), ("periphery",)])
def test_one_run_missing_fails(tmp_path, runs):
    code, page, out = make(run(tmp_path / "r", runs=runs), tmp_path)
    assert code == 1 and "cannot report" in out and not page and untouched(tmp_path)


def test_no_run_of_a_crossing_logged_fails(tmp_path):
    code, _, out = make(run(tmp_path / "r", logs=("tt",)), tmp_path)
    assert code == 1 and "no run.log of a crossing" in out


@pytest.mark.parametrize("name", ["library", "periphery"])
def test_no_run_of_a_crossing_logged_in_one_run_fails(tmp_path, name):
    folder = run(tmp_path / "r")
    for log in (folder / name / "signoff" / "spec").rglob("run.log"):
        log.rename(log.with_name("other.log"))
    code, _, out = make(folder, tmp_path)
    assert code == 1 and f"{name}/signoff/spec holds no run.log of a crossing" in out


# garbled input

@pytest.mark.parametrize("name, text", [
    ("library/signoff/report.json", "{\"verdict\": \"PASS\""),
    ("library/signoff/report.json", "{\"verdict\": \"PASS\", \"checks\": {}}"),
    ("periphery/signoff/report.json", "[]"),
    ("library/signoff/spec/values.csv", "row,where,value\nread_snm_b10_crossings,slow_cold,300\n"),
    ("periphery/signoff/spec/values.csv", "row,where,value,unit,netlist\nbias_line_crossings,slow_cold\n"),
    ("library/time.txt", "ten minutes\n"),
    ("periphery/time.txt", ""),
    ("periphery/command.txt", "\n"),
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


@pytest.mark.parametrize("name", ["write_b20_crossings", "bias_active_crossings"])
def test_garbled_status_fails(tmp_path, name):
    code, _, out = make(run(tmp_path / "r", status={name: "fine"}), tmp_path)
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
    assert "4 ngspice runs at the crossings. In 4 of them" in page
    for name in ("library/signoff/spec/cell/fast_hot_low_sample_3", "periphery/signoff/spec/bias/slow_cold"):
        assert f"| `{name}` | 1 | Note: Starting dynamic gmin stepping |  | not a hold sweep |" in page
    assert "/tt`" not in page


def test_open_items_are_counted_apart(tmp_path):
    """A failing item that signoff marks as pending is counted as open in the run's line; a
    plain failure is not."""
    folder = run(tmp_path / "r")
    path = folder / "periphery" / "signoff" / "report.json"
    data = json.loads(path.read_text())
    data["checks"]["spec"]["items"].append({"name": "read_x", "status": "fail",
                                             "text": "there is no [[bench]] named read yet",
                                             "pending": "not built yet"})
    data["checks"]["spec"]["items"].append({"name": "read_y", "status": "fail", "text": "missed"})
    path.write_text(json.dumps(data))
    text = crossings_report.page(folder)[0]
    assert ", 1 open on the pending list |" in text
