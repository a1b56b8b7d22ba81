"""Tests of doc/crossings_report.py on small made-up run folders."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "doc" / "crossings_report.py"
CROSSINGS = ["slow_cold", "fast_hot_low", "fast_hot_high", "passives_slow", "transistors_slow"]


def runs(folder, leak=50.0, snm_ends=(250.0, 300.0), bitline=2500.0, missing=None):
    """A folder as make crossings leaves it: nominal.log, mismatch/spec/values.csv, the two commands."""
    folder.mkdir()
    lines = []
    for crossing in CROSSINGS:
        if crossing == missing:
            continue
        lines.append(f"cell {crossing}: read_snm_b10_mv=300, leak_b10_pa={leak}")
        lines.append(f"bitline {crossing}: b10_diff_mv={bitline}")
        lines.append(f"precharge {crossing}: bl_short_mv=0.001, blb_short_mv=0.001, bl_settle=1.5e-09")
        lines.append(f"pattern_walking {crossing}: errors=0, min_diff_mv=2500")
    (folder / "nominal.log").write_text("\n".join(lines) + "\n")
    (folder / "mismatch" / "spec").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for crossing in CROSSINGS:
        for value in snm_ends:
            rows.append(f'read_snm_b10,"{crossing}, 3sigma of 40 samples",{value},mV,layout')
    (folder / "mismatch" / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    for name in ("nominal", "mismatch"):
        (folder / f"{name}.cmd").write_text(f"signoff sim {name}\n")
    return folder


def report(folder, tmp_path):
    out = tmp_path / "page.md"
    done = subprocess.run([sys.executable, str(REPORT), str(folder), str(out)], capture_output=True, text=True)
    return done.returncode, out.read_text() if out.exists() else "", done.stdout + done.stderr


def test_all_met(tmp_path):
    code, page, out = report(runs(tmp_path / "r"), tmp_path)
    assert code == 0, out
    assert "| slow_cold | leak_b10_pa | 50 pA | at most 200 pA | met | nominal |" in page
    assert "| fast_hot_high | b10_diff_mv | 2500 mV | at least 100 mV | met | nominal |" in page
    assert "None: every figure" in page


@pytest.mark.parametrize("leak, state", [(200.0, "met"), (200.1, "missed")])
def test_leakage_just_either_side(tmp_path, leak, state):
    code, page, _ = report(runs(tmp_path / "r", leak=leak), tmp_path)
    assert f"| slow_cold | leak_b10_pa | {leak:.4g} pA | at most 200 pA | {state} | nominal |" in page
    assert code == (0 if state == "met" else 1)


@pytest.mark.parametrize("ends", [(199.9, 260.0), (260.0, 199.9)])
def test_statistical_row_takes_its_worse_end_in_either_order(tmp_path, ends):
    """A minimum row judges the lower of mean - 3 sigma and mean + 3 sigma, in either order."""
    code, page, _ = report(runs(tmp_path / "r", snm_ends=ends), tmp_path)
    assert "| slow_cold | read_snm_b10_mv | 199.9 mV | at least 200 mV | missed | 40 samples, 3 sigma |" in page
    assert code == 1


def test_missing_crossing_fails(tmp_path):
    code, _, out = report(runs(tmp_path / "r", missing="passives_slow"), tmp_path)
    assert code == 1 and "cannot report" in out and "passives_slow" in out


def test_missing_folder_fails(tmp_path):
    code, _, out = report(tmp_path / "nothing", tmp_path)
    assert code == 1 and "cannot report" in out


def test_garbled_log_fails(tmp_path):
    folder = runs(tmp_path / "r")
    (folder / "nominal.log").write_text("cell slow_cold: read_snm_b10_mv=3x0\n")
    code, _, out = report(folder, tmp_path)
    assert code == 1 and "cannot report" in out
