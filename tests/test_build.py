"""Tests of the build flow, the generators' geometry and the fault patches."""
import os
import re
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
                          cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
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
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "gen" / "build.tcl")],
                          cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode != 0 and "unknown parameter" in done.stdout + done.stderr
    assert not (tmp_path / "gds" / "grotile_ring.gds").exists()


@pytest.mark.parametrize("args, says", [
    (["ROWS=1", "COLS=4", "BETA=1.0"], "ROWS must be a whole number from 2 to 32, not '1'"),
    (["ROWS=4", "COLS=33", "BETA=1.0"], "COLS must be a whole number from 2 to 32, not '33'"),
    (["ROWS=4", "COLS=2.5", "BETA=1.0"], "COLS must be a whole number from 2 to 32, not '2.5'"),
    (["ROWS=4", "COLS=4", "BETA=1.2"], "BETA must be 1.0, 1.5 or 2.0, not '1.2'"),
    (["ROWS=4", "COLS=4"], "BETA must be 1.0, 1.5 or 2.0, not ''"),
])
def test_tile_refuses_a_bad_size_or_beta(tmp_path, args, says):
    done = subprocess.run(["make", "-s", "tile", *args, f"BUILD={tmp_path}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and says in done.stderr and "nothing written" in done.stderr, done.stderr
    assert not any(tmp_path.iterdir())


@pytest.fixture(scope="module")
def small_tile(tmp_path_factory):
    """make tile ROWS=2 COLS=3 BETA=2.0 into a build folder of its own, leaf cells and all."""
    build = tmp_path_factory.mktemp("tile_build")
    done = subprocess.run(["make", "-s", "tile", "ROWS=2", "COLS=3", "BETA=2.0", f"BUILD={build}"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return build / "tile"


def test_tile_writes_its_views(small_tile):
    cell = "grotile_array_2x3_b20"
    for path in (f"gds/{cell}.gds", f"lef/{cell}.lef", f"netlist/{cell}.spice", f"xschem/{cell}.sch", f"xschem/{cell}.sym"):
        assert (small_tile / path).is_file() and (small_tile / path).stat().st_size > 0, path
    netlist = (small_tile / "netlist" / f"{cell}.spice").read_text()
    assert f".subckt {cell} WL[0] WL[1] BL[0] BL[1] BL[2] BLB[0] BLB[1] BLB[2] PRE_N VDD VSS" in netlist.replace("\n+", "")
    assert netlist.count("grotile_bitcell_b20\n") >= 6 and netlist.rstrip().endswith(".end")
    lef = (small_tile / "lef" / f"{cell}.lef").read_text()
    assert f"MACRO {cell}" in lef and "PIN BLB[2]" in lef and "PIN WL[1]" in lef


def test_tile_ignores_a_cell_of_its_name_among_the_leaves(small_tile):
    """A stale layout of the tile's name in the leaf cells' folder (here the strap's,
    renamed) is not read: the tile built again has the same LEF."""
    build = small_tile.parent
    cell = "grotile_array_2x3_b20"
    first = (small_tile / "lef" / f"{cell}.lef").read_text()
    stale = (build / "mag" / "grotile_tap.mag").read_text()
    (build / "mag" / f"{cell}.mag").write_text(stale)
    try:
        done = subprocess.run(["make", "-s", "tile", "ROWS=2", "COLS=3", "BETA=2.0", f"BUILD={build}"], cwd=ROOT,
                              capture_output=True, text=True)
    finally:
        (build / "mag" / f"{cell}.mag").unlink()
    assert done.returncode == 0, done.stderr[-2000:]
    assert (small_tile / "lef" / f"{cell}.lef").read_text() == first


def test_tile_passes_the_ring_check(small_tile):
    tap = re.search(r"^TAP_DISTANCE := ([\d.]+)$", (ROOT / "Makefile").read_text(), re.M)[1]
    done = subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), str(ROOT / "checks" / "ring_taps.py"),
                           str(small_tile / "gds" / "grotile_array_2x3_b20.gds"), "grotile_array_2x3_b20",
                           "--tap-distance", tap], capture_output=True, text=True)
    assert done.returncode == 0 and "ring and taps ok" in done.stdout, done.stdout + done.stderr


def fake_xschem(folder, netlist, lines):
    """An xschem stand-in on PATH that writes the first LINES lines of a real netlist
    where netlist.sh asks for it, and exits 0."""
    folder.mkdir()
    script = folder / "xschem"
    script.write_text("#!/usr/bin/env bash\n"
                      "while [ $# -gt 0 ]; do case $1 in -o) out=$2; shift;; --netlist_filename) name=$2; shift;; esac; shift; done\n"
                      f"head -n {lines} {netlist} > \"$out/$name\"\n")
    script.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


@pytest.fixture(scope="module")
def array_netlist():
    """The 8x8's LVS netlist as make wrote it, without its .end: several .subckt blocks."""
    built = ROOT / "build" / "netlist" / "grotile_array_8x8_b10.spice"
    assert built.is_file(), f"no {built} (make netlists)"
    lines = built.read_text().splitlines()
    assert lines[-1].lower() == ".end" and sum(l.lower().startswith(".subckt") for l in lines) >= 3
    return lines[:-1]


def test_netlist_of_a_missing_schematic_is_refused(tmp_path):
    done = subprocess.run(["bash", "xschem/netlist.sh", "nokit_cell", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "nokit_cell.spice").exists()


@pytest.mark.parametrize("where", ["before the last .ends", "after the top cell's .ends"])
def test_netlist_cut_short_is_refused(array_netlist, tmp_path, where):
    """A real hierarchical netlist cut inside its last cell, or just after the top
    cell's .ends (every block closed, the cells it places missing), leaves no netlist."""
    source = tmp_path / "whole.spice"
    source.write_text("\n".join(array_netlist) + "\n")
    ends = [i for i, line in enumerate(array_netlist) if line.lower().startswith(".ends")]
    lines = ends[-1] if where == "before the last .ends" else ends[0] + 1
    out = tmp_path / "out"
    env = fake_xschem(tmp_path / "bin", source, lines)
    done = subprocess.run(["bash", "xschem/netlist.sh", "grotile_array_8x8_b10", str(out)], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "cut short" in done.stderr, done.stderr
    assert not (out / "grotile_array_8x8_b10.spice").exists()


def test_netlist_whole_is_taken(array_netlist, tmp_path):
    """The same stand-in with the whole netlist gives the netlist with its .end."""
    source = tmp_path / "whole.spice"
    source.write_text("\n".join(array_netlist) + "\n")
    out = tmp_path / "out"
    env = fake_xschem(tmp_path / "bin", source, len(array_netlist))
    done = subprocess.run(["bash", "xschem/netlist.sh", "grotile_array_8x8_b10", str(out)], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (out / "grotile_array_8x8_b10.spice").read_text().splitlines()[-1] == ".end"


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda p: p.stem)
def test_fault_patch_applies_and_says_so(patch, tmp_path):
    """Each planted fault says in its first line that it is a deliberate test bug and
    applies cleanly to a copy of the tracked sources."""
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug"), f"{patch.name}: first line"
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / name).is_file():
            shutil.copy(ROOT / name, target)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "FAILED" not in done.stdout and "fuzz" not in done.stdout, done.stdout


def test_block_without_its_leaf_cells_is_not_written(tmp_path):
    """A column built where no leaf cell was made fails and writes nothing (Magic's
    getcell would make empty cells of the missing names)."""
    env = dict(os.environ, GROTILE_CELL="grotile_column_32_b10", GROTILE_GEN="tiler.tcl",
               GROTILE_CALL="tiler_draw rows 32 cols 1 beta 1.0 kind column", GROTILE_OUT=str(tmp_path))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "gen" / "build.tcl")],
                          cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode != 0 and "no cell grotile_tap" in done.stdout + done.stderr
    assert not (tmp_path / "gds" / "grotile_column_32_b10.gds").exists()


def test_block_with_drc_errors_is_not_written(tmp_path):
    """A block (here the ring with its contacts 0.3 um apart, under the licon spacing)
    fails its build and leaves no GDS; a row cell's errors alone do not stop it."""
    env = dict(os.environ, GROTILE_CELL="grotile_ring", GROTILE_GEN="ring.tcl", GROTILE_CALL="ring_draw pitch 0.3",
               GROTILE_OUT=str(tmp_path))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "gen" / "build.tcl")],
                          cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode != 0 and "Magic DRC errors" in done.stdout + done.stderr, done.stdout[-1500:]
    assert not (tmp_path / "gds" / "grotile_ring.gds").exists()


def met2_of(lef, pin):
    """The met2 rectangles of a pin in a LEF file, as (x0, x1) pairs."""
    text = Path(lef).read_text()
    body = text.split(f"PIN {pin}\n", 1)[1].split(f"END {pin}", 1)[0]
    layers = re.split(r"LAYER (\w+) ;", body)
    rects = []
    for layer, shapes in zip(layers[1::2], layers[2::2]):
        if layer == "met2":
            rects += [(float(a), float(c)) for a, _, c, _ in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", shapes)]
    return rects


@pytest.mark.parametrize("pin", ["BL", "BLB"])
def test_precharge_bitlines_on_the_bitcell_tracks(pin):
    """The precharge cell's metal2 bitlines lie exactly on every bitcell's, so the tiler
    stacks them without a jog."""
    precharge = met2_of(ROOT / "views" / "lef" / "grotile_precharge.lef", pin)
    for beta in ("10", "15", "20"):
        cell = met2_of(ROOT / "views" / "lef" / f"grotile_bitcell_b{beta}.lef", pin)
        assert precharge == cell and len(cell) == 1, f"{pin}: precharge {precharge}, bitcell b{beta} {cell}"


@pytest.mark.parametrize("call, says", [
    ("tiler_draw rows 0 cols 8", "rows must be a whole number"),
    ("tiler_draw rows 8 cols 2.5", "cols must be a whole number"),
    ("tiler_draw rows 8 cols 8 beta 1.2", "unknown beta"),
    ("tiler_draw rows 32 cols 2 kind column", "a column has one column"),
    ("tiler_draw rows 8 cols 8 kind nokit", "unknown kind"),
])
def test_tiler_refuses_bad_argument(tmp_path, call, says):
    """The tiler names the bad argument and builds nothing."""
    (tmp_path / "mag").mkdir()
    for cell in ("grotile_tap", "grotile_dummy", "grotile_bitcell_b10", "grotile_precharge", "grotile_precharge_strap"):
        shutil.copy(ROOT / "build" / "mag" / f"{cell}.mag", tmp_path / "mag")
    env = dict(os.environ, GROTILE_CELL="grotile_array_nokit", GROTILE_GEN="tiler.tcl", GROTILE_CALL=call,
               GROTILE_OUT=str(tmp_path))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "gen" / "build.tcl")],
                          cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode != 0 and says in done.stdout + done.stderr, done.stdout[-1500:] + done.stderr[-500:]
    assert not (tmp_path / "gds" / "grotile_array_nokit.gds").exists()


def test_resistor_keeps_its_implant(tmp_path):
    """The res_xhigh_po chain written by the build flow carries its 2 kOhm implant (URPM,
    79/20) over every bar, so that it reads back as res_xhigh_po, not generic poly (Magic
    drops the layer from a GDS written after its full DRC in the same session)."""
    build("grotile_res_probe", "bias.tcl", "res_probe_draw", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "grotile_res_probe.gds"))
    top = layout.cell("grotile_res_probe")
    urpm = db.Region(top.begin_shapes_rec(layout.layer(79, 20)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(66, 13)))
    assert not bodies.is_empty() and (bodies - urpm).is_empty(), f"URPM {urpm.bbox()}, resistor bodies {bodies.bbox()}"
