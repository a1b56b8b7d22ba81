"""Tests of checks/tap_ties.py on the strap and the precharge-row filler."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "checks"))
import tap_variants  # noqa: E402
import tap_ties  # noqa: E402

GDS = ROOT / "build" / "gds" / "grotile_tap.gds"
SCHEMATIC = ROOT / "build" / "netlist" / "grotile_tap.spice"


@pytest.fixture(scope="module")
def built():
    assert GDS.is_file() and SCHEMATIC.is_file(), "run make first: the strap's GDS and netlist are missing"
    return GDS


def run(gds, schematic=SCHEMATIC):
    done = subprocess.run([sys.executable, str(ROOT / "checks" / "tap_ties.py"), str(gds), "grotile_tap", str(schematic)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout


def test_built_strap_passes(built):
    code, out = run(built)
    assert code == 0, out
    assert "tap ties ok" in out


def test_missing_ntap_fails(built, tmp_path):
    code, out = run(tap_variants.without_tap(built, tmp_path / "t.gds", in_well=True))
    assert code == 1 and "n-well" in out and "not tied to VDD" in out


def test_missing_ptap_fails(built, tmp_path):
    code, out = run(tap_variants.without_tap(built, tmp_path / "t.gds", in_well=False))
    assert code == 1 and "no p+ tap" in out


def test_short_fails(built, tmp_path):
    code, out = run(tap_variants.shorted(built, tmp_path / "t.gds"))
    assert code == 1 and "VDD and WL are shorted" in out


def test_missing_label_fails(built, tmp_path):
    code, out = run(tap_variants.label_dropped(built, tmp_path / "t.gds", "VSS"))
    assert code == 1 and "labelled ports" in out


def test_open_port_fails(built, tmp_path):
    code, out = run(tap_variants.open_port(built, tmp_path / "t.gds"))
    assert code == 1 and "WL is open" in out


def test_missing_gds_fails(tmp_path):
    code, out = run(tmp_path / "none.gds")
    assert code == 1 and "cannot run" in out


def test_garbled_gds_fails(tmp_path):
    code, out = run(tap_variants.garbled(tmp_path / "t.gds"))
    assert code == 1 and "cannot run" in out


def test_schematic_cut_short_fails(built, tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt grotile_tap WL VDD VSS\n")
    code, out = run(built, cut)
    assert code == 1 and "not closed" in out


def test_schematic_of_other_cell_fails(built, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt nokit_tap WL VDD VSS\n.ends\n")
    with pytest.raises(tap_ties.CheckError):
        tap_ties.check(built, "grotile_tap", other)


FILLER = ROOT / "build" / "gds" / "grotile_precharge_strap.gds"
FILLER_SCHEMATIC = ROOT / "build" / "netlist" / "grotile_precharge_strap.spice"


def run_filler(gds):
    done = subprocess.run([sys.executable, str(ROOT / "checks" / "tap_ties.py"), str(gds), "grotile_precharge_strap",
                           str(FILLER_SCHEMATIC)], capture_output=True, text=True)
    return done.returncode, done.stdout


def test_built_filler_passes():
    assert FILLER.is_file() and FILLER_SCHEMATIC.is_file(), "run make first: the filler's GDS and netlist are missing"
    code, out = run_filler(FILLER)
    assert code == 0 and "tap ties ok" in out, out


def test_filler_without_ntap_fails(tmp_path):
    code, out = run_filler(tap_variants.without_tap(FILLER, tmp_path / "f.gds", in_well=True))
    assert code == 1 and "not tied to VDD" in out, out


def test_filler_with_ptap_fails(tmp_path):
    code, out = run_filler(tap_variants.with_ptap(FILLER, tmp_path / "f.gds"))
    assert code == 1 and "p+ tap but no VSS port" in out, out
