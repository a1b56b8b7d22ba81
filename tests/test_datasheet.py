"""Tests of doc/datasheets/make_datasheet.py on a part of a real run's spec folder."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "datasheets" / "make_datasheet.py"
# four rows of the spec folder of signoff run signoff/grotile.toml on the tree of commit 78fecc1
CASES = ROOT / "tests" / "cases"
PREFIXES = ["read_snm_b10", "area_b10", "pattern_walking_16x16_b10", "snm_beta_spread"]


def run_folder(tmp_path, values=None, table=None):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    for name, text, case in (("values.csv", values, "datasheet_values.csv"), ("table.md", table, "datasheet_table.md")):
        if text is None:
            shutil.copy(CASES / case, spec / name)
        elif text is not False:
            (spec / name).write_text(text)
    return spec.parent


def make(folder, tmp_path, prefixes=PREFIXES, own=""):
    """The page of the run folder's rows, the specification's limits and an own
    configuration holding the [[spec]] text own."""
    out = tmp_path / "grotile_test.md"
    config = tmp_path / "own.toml"
    config.write_text(own)
    done = subprocess.run([sys.executable, str(SCRIPT), "--limits", str(ROOT / "signoff" / "grotile.limits.toml"),
                           str(config), str(folder), "a named run", str(out), *prefixes], capture_output=True, text=True)
    return done.returncode, out.read_text() if out.exists() else None, done.stderr


def lines_of(case):
    return (CASES / case).read_text().splitlines(keepends=True)


def test_page_from_a_real_run(tmp_path):
    code, page, err = make(run_folder(tmp_path), tmp_path)
    assert code == 0, err
    assert "| read_snm_b10 | at least 200 mV | 372.5 / 411.6 | 398.5 / 437.7 | 346 / 384.9 | 346.02 mV (ff, 3sigma of 40 samples) | met |" in page
    assert "| area_b10 | at most 90 um2 | 22.85 (layout) |" in page
    assert "| pattern_walking_16x16_b10 | at most 0 bits |  | 0 | 0 |" in page
    assert "| snm_beta_spread (stretch) | at most 20 % | 35.91 | 35.67 | 36.28 |" in page
    assert "a named run" in page


@pytest.mark.parametrize("which", ["values.csv", "table.md"])
def test_missing_file_fails(tmp_path, which):
    folder = run_folder(tmp_path, **{("values" if which == "values.csv" else "table"): False})
    code, page, err = make(folder, tmp_path)
    assert code == 1 and page is None and which in err


def test_one_line_garbled_table_fails(tmp_path):
    code, page, err = make(run_folder(tmp_path, table="| read SNM | 346 |\n"), tmp_path)
    assert code == 1 and page is None and "not signoff's table" in err


def test_table_row_with_a_column_missing_fails(tmp_path):
    table = lines_of("datasheet_table.md")
    table[2] = table[2].replace("| met |", "|")
    code, page, err = make(run_folder(tmp_path, table="".join(table)), tmp_path)
    assert code == 1 and page is None and "columns" in err


def test_row_not_in_the_table_fails(tmp_path):
    table = lines_of("datasheet_table.md")
    code, page, err = make(run_folder(tmp_path, table="".join(table[:2] + table[3:])), tmp_path)
    assert code == 1 and page is None and "not in the run's table" in err


def test_statistical_row_with_one_end_fails(tmp_path):
    """A statistical row with one value at a corner would print a bare value under the
    'mean - 3 sigma / mean + 3 sigma' heading."""
    values = [line for line in lines_of("datasheet_values.csv") if "384.88" not in line]
    code, page, err = make(run_folder(tmp_path, values="".join(values)), tmp_path)
    assert code == 1 and page is None and "read_snm_b10 at ff: 1 values" in err


def test_garbled_value_fails(tmp_path):
    values = "".join(lines_of("datasheet_values.csv")).replace("22.8528", "22.8x28")
    code, page, err = make(run_folder(tmp_path, values=values), tmp_path)
    assert code == 1 and page is None and "no number" in err


def test_values_without_header_fail(tmp_path):
    values = "".join(lines_of("datasheet_values.csv")[1:])
    code, page, err = make(run_folder(tmp_path, values=values), tmp_path)
    assert code == 1 and page is None and "header" in err


def test_value_at_a_corner_the_row_does_not_name_fails(tmp_path):
    values = "".join(lines_of("datasheet_values.csv")) + "pattern_walking_16x16_b10,tt,0.0,bits,layout\n"
    code, page, err = make(run_folder(tmp_path, values=values), tmp_path)
    assert code == 1 and page is None and "does not name" in err


def test_prefix_matching_no_row_fails(tmp_path):
    code, page, err = make(run_folder(tmp_path), tmp_path, prefixes=["nokit_row"])
    assert code == 1 and page is None and "no row" in err


def test_own_row_is_marked(tmp_path):
    """A row of the configuration, not of the specification, is marked as the project's own."""
    own = ('[[spec]]\nname = "pattern_walking_16x16_b10_own"\nfigure = "pattern_walking.errors"\nmax = 0\nunit = "bits"\n'
           'corners = ["ss", "ff"]\nabout = "wrong bits in the walking ones pattern, 16 write cycles then 16 read '
           'cycles, transistor level, extracted 16x16 beta-1.0 array"\n')
    values = "".join(lines_of("datasheet_values.csv")).replace("pattern_walking_16x16_b10,", "pattern_walking_16x16_b10_own,")
    code, page, err = make(run_folder(tmp_path, values=values), tmp_path, prefixes=["pattern_walking_16x16_b10_own"], own=own)
    assert code == 0, err
    assert "| pattern_walking_16x16_b10_own (own row) | at most 0 bits |  | 0 | 0 |" in page


def liberty_folder(tmp_path, drop=None):
    folder = tmp_path / "lib"
    for corner in ("tt", "ss", "ff"):
        if corner != drop:
            (folder / corner).mkdir(parents=True)
            shutil.copy(ROOT / "views" / "lib" / corner / "grotile.lib", folder / corner / "grotile.lib")
    return folder


def make_tile(tmp_path, extra):
    out = tmp_path / "grotile_array_16x16_b10.md"
    done = subprocess.run([sys.executable, str(SCRIPT), str(run_folder(tmp_path)), "a named run", str(out),
                           "pattern_walking_16x16_b10", *extra], capture_output=True, text=True)
    return done.returncode, out.read_text() if out.exists() else None, done.stderr


def test_further_table_and_liberty_view(tmp_path):
    """A second run's rows under their own run name, and the Liberty's figures at each corner."""
    code, page, err = make_tile(tmp_path, ["--then", str(run_folder(tmp_path / "second")), "another run", "area_b10",
                                           "--liberty", str(liberty_folder(tmp_path)), "a named characterisation"])
    assert code == 0, err
    assert "Further rows, from: another run." in page and "| area_b10 | at most 90 um2 | 22.85 (layout) |" in page
    assert "## Liberty view" in page and "a named characterisation" in page
    assert "| WL[r] capacitance | fF | 67.29 | 66.71 | 68 |" in page
    assert "| area | um2 | 9979 | 9979 | 9979 |" in page


def test_liberty_view_with_a_corner_missing_fails(tmp_path):
    code, page, err = make_tile(tmp_path, ["--liberty", str(liberty_folder(tmp_path, drop="ss")), "a run"])
    assert code == 1 and page is None and "no Liberty file" in err


@pytest.mark.parametrize("damage", ["cut", "number"])
def test_liberty_view_garbled_fails(tmp_path, damage):
    folder = liberty_folder(tmp_path)
    path = folder / "ff" / "grotile.lib"
    text = path.read_text()
    if damage == "cut":
        text = text[: len(text) // 2]
    else:
        at = text.index("bus (WL)")
        text = text[:at] + text[at:].replace("capacitance : ", "capacitance : x", 1)
    path.write_text(text)
    code, page, err = make_tile(tmp_path, ["--liberty", str(folder), "a run"])
    assert code == 1 and page is None and "make_datasheet:" in err


# six rows of the spec folder of signoff run signoff/grotile_periphery.toml -j 6 on the tree of commit 378c7c4
PERIPHERY = ["bias_iout_min", "bias_startup"]


def make_periphery(tmp_path, values=None):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values if values is not None else (CASES / "datasheet_periphery_values.csv").read_text())
    shutil.copy(CASES / "datasheet_periphery_table.md", spec / "table.md")
    out = tmp_path / "grotile_bias.md"
    done = subprocess.run([sys.executable, str(SCRIPT), "--limits", str(ROOT / "signoff" / "grotile_periphery.limits.toml"),
                           str(ROOT / "signoff" / "periphery_bias.toml"), str(spec.parent), "a named run", str(out),
                           *PERIPHERY], capture_output=True, text=True)
    return done.returncode, out.read_text() if out.exists() else None, done.stderr


def test_page_with_the_specification_s_own_corners(tmp_path):
    """The periphery's five corners are the columns; a sampled row that names no corner
    stands at tt, as mean - 3 sigma / mean + 3 sigma, or as least / greatest sample when
    every sample must hold; the own row at the other four corners likewise."""
    code, page, err = make_periphery(tmp_path)
    assert code == 0, err
    assert "| row | limit | tt | ss | ff | ss_lowrc | ff_highrc | judged | status |" in page
    assert "| bias_iout_min | at least 0.65 uA | 0.8377 / 0.9115 |  |  |  |  |" in page
    assert "| bias_startup | at most 2 us | 0.7849 / 0.7945 |  |  |  |  | 0.79446 us (tt sample 9) | met |" in page
    assert ("| bias_iout_min_corners (own row) | at least 0.65 uA |  | 0.7267 / 0.7939 | 0.9943 / 1.077 | 1.046 / 1.129 "
            "| 0.6898 / 0.7568 |") in page
    assert "ss_lowrc (ss devices, low R and C, 3.3 V, 85 degC)" in page


def test_sampled_row_with_a_single_sample_fails(tmp_path):
    """A row that every sample must meet, with one sample left in the run, is refused."""
    lines = [line for line in lines_of("datasheet_periphery_values.csv") if not line.startswith("bias_startup,")
             or "tt sample 1," in line]
    code, page, err = make_periphery(tmp_path, values="".join(lines))
    assert code == 1 and page is None and "bias_startup at tt: 1 values" in err


@pytest.mark.parametrize("order", [0, 1])
def test_two_rows_of_one_text_keep_their_own_status(tmp_path, order):
    """The two ends of one figure share their text in signoff's table; each row takes the
    line of its own limit, in either order of the lines."""
    sys.path.insert(0, str(SCRIPT.parent))
    import make_datasheet
    head = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    lines = ["| offset | at most 50 | 24.4 | mV | ss | -22.3 | 24.4 | met |\n",
             "| offset | at least -50 | -22.3 | mV | ff | -22.3 | 24.4 | met |\n"]
    path = tmp_path / "table.md"
    path.write_text(head + "".join(lines[::-1] if order else lines))
    status = make_datasheet.read_status(path)
    assert status[("offset", "at most 50")] == ("24.4", "ss", "met")
    assert status[("offset", "at least -50")] == ("-22.3", "ff", "met")
    path.write_text(head + lines[0] + lines[0])
    with pytest.raises(make_datasheet.DatasheetError):
        make_datasheet.read_status(path)
