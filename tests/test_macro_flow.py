"""Tests of flow/macro/check_run.py, the verdict on a run of the macro flow."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "macro_flow"
sys.path.insert(0, str(ROOT / "flow" / "macro"))
import check_run  # noqa: E402


@pytest.fixture
def run(tmp_path):
    """A copy of a passing run folder (the flow at the scratch Liberty)."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "clean", folder)
    # the logs are kept under other names, since the repository ignores *.log
    shutil.copy(CASES / "clean_openroad_log.txt", folder / "openroad.log")
    shutil.copy(CASES / "clean_merge_log.txt", folder / "merge.log")
    return folder


def set_figure(folder, key, value):
    path = folder / "summary.txt"
    lines = [f"{key} {value}" if line.split()[0] == key else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def add_to_log(folder, text):
    path = folder / "openroad.log"
    path.write_text(path.read_text() + text)


def problems(folder):
    return check_run.check(folder)[0]


def test_clean_run_passes(run):
    found, report = check_run.check(run)
    assert found == []
    assert "859 um of routed wire" in report[0] and "KLayout DRC 0" in report[0]
    assert report[1] == "warnings not about the tile: DRT-0349 x10"
    assert report[2].startswith("CPU 14.6 s")


def test_command_line_exit_codes(run):
    passed = subprocess.run([sys.executable, str(ROOT / "flow" / "macro" / "check_run.py"), str(run)],
                            capture_output=True, text=True)
    assert passed.returncode == 0 and "macro flow: PASS" in passed.stdout
    set_figure(run, "drc_violations", 1)
    failed = subprocess.run([sys.executable, str(ROOT / "flow" / "macro" / "check_run.py"), str(run)],
                            capture_output=True, text=True)
    assert failed.returncode == 1 and "FAIL drc_violations is 1" in failed.stdout


@pytest.mark.parametrize("key, passing, failing", [
    ("drc_violations", 0, 1),
    ("antenna_violations", 0, 1),
    ("antenna_violations_global_route", 0, 1),
    ("placement_check_final", 0, 1),
    ("power_grid_VDD_open", 0, 1),
    ("floating_nets", 0, 1),
    ("max_slew_violations", 0, 1),
    ("hold_violations", 0, 1),
    ("routed", 1, 0),
    ("macro_supply_pins_on_tile_nets", 2, 1),
    ("paths_through_precharge_arc", 2, 1),
    ("worst_setup_slack_ns", "0.000", "-0.001"),
    ("worst_hold_slack_ns", "0.000", "-0.001"),
])
def test_limit_and_one_step_past(run, key, passing, failing):
    set_figure(run, key, passing)
    assert problems(run) == []
    set_figure(run, key, failing)
    assert problems(run) == [f"{key} is {float(failing):g}"]


@pytest.mark.parametrize("routed", [18, 20])
def test_routed_tile_pins_either_side(run, routed):
    set_figure(run, "macro_pins_routed", routed)
    assert problems(run) == [f"macro_pins_routed is {routed}"]


def test_missing_and_garbled_summary(run):
    path = run / "summary.txt"
    text = path.read_text()
    path.write_text(text.replace("drc_violations 0\n", ""))
    assert problems(run) == ["summary has no drc_violations"]
    path.write_text(text.replace("drc_violations 0", "drc_violations none"))
    assert any(problem.startswith("summary:") for problem in problems(run))
    path.write_text(text + "drc_violations 0\n")
    assert any("unparsed" in problem for problem in problems(run))
    path.unlink()
    assert any(problem.startswith("summary:") for problem in problems(run))


def test_unfinished_run_fails(run):
    path = run / "summary.txt"
    path.write_text(path.read_text().replace("finished 1\n", ""))
    assert "summary has no finished" in problems(run)


@pytest.mark.parametrize("warning", [
    # the warning the Magic LEF raised before its obsolete line was dropped
    "[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete in version 5.6 or later.\n"
    "The NOWIREEXTENSIONATPIN statement will be ignored. See file views/lef/grotile_array_16x16_b10.lef at line 4.\n",
    "[WARNING MPL-0002] Could not align all pins of the macro sram to the track-grid. 16 out of 49 pins were aligned.\n",
    "[WARNING PDN-0189] Supply pin sram/VDD is not connected to any net.\n",
    "Warning: views/lib/tt/grotile.lib line 40, default_max_transition is 0.0.\n",
    "[WARNING GRT-0001] Net VSS_TILE has no wires.\n",
])
def test_warning_about_the_tile_fails(run, warning):
    add_to_log(run, "\n" + warning + "\n")
    found = problems(run)
    assert len(found) == 1 and found[0].startswith("warning about the tile:")


def test_other_warning_is_listed_and_passes(run):
    add_to_log(run, "\n[WARNING RSZ-0062] Unable to repair all setup violations.\n")
    found, report = check_run.check(run)
    assert found == []
    assert report[1] == "warnings not about the tile: DRT-0349 x10, RSZ-0062 x1"


def test_error_in_log_fails(run):
    add_to_log(run, "\n[ERROR GRT-0118] Routing congestion too high.\n")
    assert problems(run) == ["error in the log: [ERROR GRT-0118] Routing congestion too high."]


def test_log_without_the_tile_lef_or_wire_length_fails(run):
    path = run / "openroad.log"
    text = path.read_text()
    path.write_text(text.replace("LEF file: views/lef/grotile_array_16x16_b10.lef", "LEF file: views/lef/other.lef"))
    assert problems(run) == ["the log shows no reading of the tile's LEF"]
    path.write_text(text.replace("Total wire length =", "Total wire length:"))
    assert problems(run) == ["the log gives no routed wire length"]
    path.unlink()
    assert any(problem.startswith("OpenROAD log:") for problem in problems(run))


def test_router_markers_fail(run):
    shutil.copy(CASES / "drt_markers.rpt", run / "route_drc.rpt")
    assert problems(run) == ["router DRC report holds 3 markers"]


def test_garbled_or_missing_router_report_fails(run):
    (run / "route_drc.rpt").write_text("something else\n")
    assert any(problem.startswith("router DRC report:") for problem in problems(run))
    (run / "route_drc.rpt").unlink()
    assert any(problem.startswith("router DRC report:") for problem in problems(run))


def test_klayout_violation_fails(run):
    # the met3 piece below the minimum area that the router left at WL[0] in the first run
    shutil.copy(CASES / "drc_m3_min_area.lyrdb", run / "drc.lyrdb")
    assert problems(run) == ["KLayout DRC: 1 violations (m3.6)"]


def test_garbled_or_missing_klayout_report_fails(run):
    path = run / "drc.lyrdb"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert any(problem.startswith("KLayout DRC:") for problem in problems(run))
    path.write_text(text.replace("<name>m3.6</name>", "<name>m3.x</name>"))
    assert any("without rules m3.6" in problem for problem in problems(run))
    path.unlink()
    assert any(problem.startswith("KLayout DRC:") for problem in problems(run))


def test_gds_merge_without_a_cell_fails(run):
    path = run / "merge.log"
    path.write_text("[ERROR] LEF Cell 'grotile_array_16x16_b10' has no matching GDS/OAS cell. Cell will be empty.\n")
    assert problems(run) == ["the GDS merge left a cell without layout (merge.log)"]


@pytest.mark.parametrize("step", ["openroad", "merge", "drc"])
def test_failed_missing_or_garbled_step_fails(run, step):
    path = run / f"time_{step}.txt"
    path.write_text("Command exited with non-zero status 1\n1 4.0 0.3 4.5\n")
    assert problems(run) == [f"{step} exited with 1"]
    path.write_text("0 4.0\n")
    assert any(problem.startswith(f"time of {step}:") for problem in problems(run))
    path.unlink()
    assert any(problem.startswith(f"time of {step}:") for problem in problems(run))
