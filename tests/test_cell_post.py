"""Tests of the cell bench's post script on the curves of one real run (schematic
netlists, tt, no mismatch): a whole run gives every figure; a missing, empty or
garbled curve file makes it exit 1 without figures."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "cell_post.py"
FIGURES = {f"{kind}_b{beta}_{unit}" for kind, unit in (("read_snm", "mv"), ("hold_snm", "mv"), ("write", "mv"),
                                                      ("leak", "pa"), ("drv", "mv")) for beta in ("10", "15", "20")}
FIGURES.add("read_snm_spread_pct")


@pytest.fixture(scope="module")
def curves(tmp_path_factory):
    """The curve files of one bench run at tt on the schematic netlists."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    out = tmp_path_factory.mktemp("cell_run")
    done = subprocess.run(["signoff", "sim", "signoff/grotile.toml", "cell", "--corner", "tt", "--schematic", "--samples", "0",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = sorted(out.rglob("cell_write.txt"))
    assert found, f"the bench wrote no curves:\n{done.stdout[-1500:]}\n{done.stderr[-1500:]}"
    return found[0].parent


def post(folder):
    done = subprocess.run([sys.executable, str(POST), str(folder), "3.3"], capture_output=True, text=True)
    return done.returncode, dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)), done.stderr


def copy(curves, tmp_path):
    for name in ("cell_write.txt", "cell_read.txt", "cell_leak.txt", "cell_hold.txt"):
        shutil.copy(curves / name, tmp_path / name)
    return tmp_path


def test_whole_run_prints_every_figure(curves):
    code, figures, err = post(curves)
    assert code == 0, err
    assert set(figures) == FIGURES, f"missing {FIGURES - set(figures)}, extra {set(figures) - FIGURES}"
    assert all(float(value) == float(value) for value in figures.values()), "a figure is not a number"


def test_missing_file_fails(curves, tmp_path):
    folder = copy(curves, tmp_path)
    (folder / "cell_hold.txt").unlink()
    code, figures, err = post(folder)
    assert code == 1 and not figures and "cannot measure" in err


def test_empty_file_fails(curves, tmp_path):
    folder = copy(curves, tmp_path)
    (folder / "cell_leak.txt").write_text("")
    code, figures, err = post(folder)
    assert code == 1 and not figures and "cannot measure" in err


def test_garbled_line_fails(curves, tmp_path):
    folder = copy(curves, tmp_path)
    lines = (folder / "cell_read.txt").read_text().splitlines()
    lines[5] = lines[5][:20] + " x7 " + lines[5][24:]
    (folder / "cell_read.txt").write_text("\n".join(lines) + "\n")
    code, figures, err = post(folder)
    assert code == 1 and not figures and "cannot measure" in err


def test_cut_short_hold_grid_fails(curves, tmp_path):
    """A retention grid that lost its last sweep (an odd number of blocks) is refused."""
    folder = copy(curves, tmp_path)
    lines = (folder / "cell_hold.txt").read_text().splitlines()
    headers = [n for n, line in enumerate(lines) if "v(vdd10)" in line]
    assert len(headers) == 54, f"the grid holds 27 supplies of two sweeps, found {len(headers)} headers"
    (folder / "cell_hold.txt").write_text("\n".join(lines[:headers[-1]]) + "\n")
    code, figures, err = post(folder)
    assert code == 1 and not figures and "blocks" in err, f"a cut grid must fail: {figures} {err}"


def test_no_arguments_is_usage(tmp_path):
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2


def test_hold_grid_missing_a_supply_fails(curves, tmp_path):
    """A retention grid that lost a whole supply (both sweeps, so the blocks still pair)
    is refused: the retention figure needs the deck's whole grid."""
    folder = copy(curves, tmp_path)
    lines = (folder / "cell_hold.txt").read_text().splitlines()
    headers = [n for n, line in enumerate(lines) if "v(vdd10)" in line]
    (folder / "cell_hold.txt").write_text("\n".join(lines[:headers[-2]]) + "\n")
    code, figures, err = post(folder)
    assert code == 1 and not figures and "grid" in err, f"a grid short of a supply must fail: {figures} {err}"
