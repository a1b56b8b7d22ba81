"""Tests of the build flow (gen/build.tcl under Magic, xschem/netlist.sh) and of the
fault patches: what make and signoff rely on."""
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def build(cell, gen, call, out):
    env = dict(os.environ, GROTILE_CELL=cell, GROTILE_GEN=gen, GROTILE_CALL=call, GROTILE_OUT=str(out))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "gen" / "build.tcl")],
                          cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert (out / "gds" / f"{cell}.gds").is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{cell}.gds"))
    return layout.cell(cell).dbbox()


def test_rebuild_starts_from_nothing(tmp_path):
    """A cell rebuilt smaller in the same folder keeps nothing of the larger one (Magic's
    load would read the old .mag from the search path and paint over it)."""
    assert shutil.which("magic"), "magic is not on PATH"
    big = build("grotile_ring", "ring.tcl", "ring_draw inner_w 10.0 inner_h 10.0", tmp_path)
    small = build("grotile_ring", "ring.tcl", "ring_draw inner_w 4.0 inner_h 4.0", tmp_path)
    assert small.width() < big.width() - 5.9, f"the rebuilt ring is {small}, the first {big}"


def test_generator_refuses_bad_argument(tmp_path):
    """A draw call with an argument that no generator knows fails and writes nothing."""
    env = dict(os.environ, GROTILE_CELL="grotile_ring", GROTILE_GEN="ring.tcl", GROTILE_CALL="ring_draw nokit_width 3",
               GROTILE_OUT=str(tmp_path))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "gen" / "build.tcl")],
                   cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert not (tmp_path / "gds" / "grotile_ring.gds").exists()


def test_netlist_cut_short_is_refused(tmp_path):
    """netlist.sh takes a netlist only when every .subckt is closed: a schematic that
    does not exist, or a cut netlist, leaves no netlist behind."""
    done = subprocess.run(["bash", "xschem/netlist.sh", "nokit_cell", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "nokit_cell.spice").exists()


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda p: p.stem)
def test_fault_patch_applies_and_says_so(patch, tmp_path):
    """Each planted fault says in its first line that it is a deliberate test bug and
    applies cleanly to a copy of the tracked sources."""
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug"), f"{patch.name}: first line"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / name).is_file():
            shutil.copy(ROOT / name, target)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "FAILED" not in done.stdout and "fuzz" not in done.stdout, done.stdout
