"""Tests of checks/ring_taps.py, the check of an array's guard ring and well taps."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import ring_layouts  # noqa: E402

RING = ROOT / "build" / "gds" / "grotile_ring.gds"


def run(gds, cell=ring_layouts.CELL, *options):
    done = subprocess.run([sys.executable, str(ROOT / "checks" / "ring_taps.py"), str(gds), cell, *options],
                          capture_output=True, text=True)
    return done.returncode, done.stdout


def test_built_ring_passes():
    """The project's guard ring passes; with no wells its VDD part has nothing to judge."""
    assert RING.is_file(), "run make first: build/gds/grotile_ring.gds is missing"
    code, out = run(RING, "grotile_ring")
    assert code == 0, out
    assert "ring and taps ok" in out and "nothing to judge" in out


@pytest.mark.parametrize("options", [(), ("--tap-distance", "2.0")])
def test_closed_ring_passes(tmp_path, options):
    """A closed ring around the devices, taps near them, at 15 um and at 2 um."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds"), ring_layouts.CELL, *options)
    assert code == 0, out
    assert "ring and taps ok" in out and "2 devices" in out


def test_ring_gap_fails(tmp_path):
    """A 0.005 um gap through the ring's tap, li1 and metal1 opens it."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", gap=("tap", "li1", "met1")))
    assert code == 1 and "ring open" in out and "no single closed ring" in out


@pytest.mark.parametrize("metal", ["li1", "met1"])
def test_ring_metal_cut_fails(tmp_path, metal):
    """A ring closed in tap but cut in one metal is open."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", gap=(metal,)))
    assert code == 1 and f"ring open: the ring's {metal} is not closed" in out


def test_device_outside_ring_fails(tmp_path):
    """An nfet right of the ring lies outside its opening."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", outside_device=True))
    assert code == 1 and "ring open: 1 devices lie outside the ring's opening" in out


def test_ring_round_an_inner_ring_passes(tmp_path):
    """A block with a ring of its own inside the ring (a replica column in the timer)."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", ndiff_top=1.6, inner_ring=(2.0, 2.0)))
    assert code == 0 and "one ring (1 inner rings) around 3 devices" in out, out


def test_open_ring_round_an_inner_ring_fails(tmp_path):
    """With the outer ring cut, the inner ring is the only ring left, and the devices
    outside it lie outside every opening."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", ndiff_top=1.6, inner_ring=(2.0, 2.0),
                                      gap=("tap", "li1", "met1")))
    assert code == 1 and "ring open: 2 devices lie outside the ring's opening" in out, out


def test_inner_ring_astride_the_ring_fails(tmp_path):
    """A ringed block that reaches out through the ring's right side: no ring encloses
    the other, and the p+ tap forms no single closed ring."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", ndiff_top=1.6, inner_ring=(10.5, 4.3)))
    assert code == 1 and "ring open: the p+ tap forms no single closed ring" in out, out


def test_ndiff_at_tap_distance_passes(tmp_path):
    """An n-diffusion reaching exactly 2 um from the ring passes at --tap-distance 2."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", ndiff_top=2.6), ring_layouts.CELL, "--tap-distance", "2")
    assert code == 0, out


def test_ndiff_past_tap_distance_fails(tmp_path):
    """The same n-diffusion one grid step longer is too far from a p+ tap."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", ndiff_top=2.605), ring_layouts.CELL, "--tap-distance", "2")
    assert code == 1 and "tap missing: 1 n-diffusion pieces farther than 2 um" in out


@pytest.mark.parametrize("gap, ok", [(2.0, True), (2.005, False)])
def test_contact_reach_one_step_either_side(tmp_path, gap, ok):
    """Two contacts 2.0 um apart edge to edge leave no stretch of the ring farther than
    1 um from both; one grid step more leaves one."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", contact_gap=gap))
    if ok:
        assert code == 0, out
    else:
        assert code == 1 and "ring contacts missing" in out, out


@pytest.mark.parametrize("distance, ok", [("2.6", True), ("2.595", False)])
def test_pdiff_at_tap_distance_one_step_either_side(tmp_path, distance, ok):
    """A p-diffusion whose far edge lies 2.6 um from the n+ tap passes at 2.6 um and
    fails one grid step shorter."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", pdiff_x1=3.6), ring_layouts.CELL, "--tap-distance", distance)
    if ok:
        assert code == 0, out
    else:
        assert code == 1 and "tap missing: 1 p-diffusion" in out, out


def test_pdiff_far_from_ntap_fails(tmp_path):
    """A p-diffusion 3.1 um from the n+ tap fails at --tap-distance 2."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", pdiff_far=True), ring_layouts.CELL, "--tap-distance", "2")
    assert code == 1 and "tap missing: 1 p-diffusion" in out


def test_pdiff_in_untapped_well_fails(tmp_path):
    """A pfet in an n-well with no tap fails, though another well's n+ tap is near."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", bare_well=True))
    assert code == 1 and "tap missing: 1 p-diffusion" in out


def test_strap_joined_through_substrate_fails(tmp_path):
    """A p+ strap without its metal1 rail to the ring meets VSS only through the substrate."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", strap_joined=False))
    assert code == 1 and "VSS open: 1 p+ tap pieces of 2" in out


def test_vdd_labels_on_unjoined_metal_fail(tmp_path):
    """Two VDD labels on metal1 that does not join are an open VDD."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", vdd_island=True))
    assert code == 1 and "VDD open: the 2 VDD labels lie on 2 nets" in out


def test_vdd_shorted_to_ring_fails(tmp_path):
    """A metal1 bridge from the n+ tap to the ring shorts VDD to VSS."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds", shorted=True))
    assert code == 1 and "VSS and VDD are shorted" in out


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled"])
def test_unreadable_gds_cannot_run(tmp_path, kind):
    """A missing, an empty and a garbled file each stop the check."""
    target = tmp_path / "t.gds"
    if kind == "empty":
        target.write_bytes(b"")
    if kind == "garbled":
        ring_layouts.garbled(target)
    code, out = run(target)
    assert code == 1 and out.startswith("ring taps: cannot run:")


def test_wrong_cell_cannot_run(tmp_path):
    """A cell name the GDS does not hold stops the check."""
    code, out = run(ring_layouts.draw(tmp_path / "t.gds"), "no_such_cell")
    assert code == 1 and "cannot run" in out and "no cell no_such_cell" in out


def test_empty_cell_cannot_run(tmp_path):
    """A cell with no shapes stops the check."""
    code, out = run(ring_layouts.empty_cell(tmp_path / "t.gds"))
    assert code == 1 and "cannot run" in out and "holds no shapes" in out


@pytest.mark.parametrize("distance", ["0", "-1"])
def test_tap_distance_not_positive_exits_2(tmp_path, distance):
    """A tap distance of 0 or less is a bad argument."""
    code, _ = run(ring_layouts.draw(tmp_path / "t.gds"), ring_layouts.CELL, "--tap-distance", distance)
    assert code == 2


def test_ring_side_without_contacts_fails(tmp_path):
    """A ring closed in tap, li1 and metal1 whose left side has no licon or mcon is
    not tied along that side: 'ring contacts missing'."""
    code, out = run(ring_layouts.draw(tmp_path / "bare.gds", bare_side=True))
    assert code == 1 and "ring contacts missing" in out, out


def test_unimplanted_diffusion_fails(tmp_path):
    """A diffusion with neither n+ nor p+ implant can't be judged for tap distance:
    'unclassified diffusion'."""
    code, out = run(ring_layouts.draw(tmp_path / "bare.gds", unimplanted=True))
    assert code == 1 and "unclassified diffusion" in out, out


def test_ptap_in_well_fails(tmp_path):
    """A p+ tap drawn inside an n-well ties no substrate: 'misplaced tap'."""
    code, out = run(ring_layouts.draw(tmp_path / "misplaced.gds", ptap_in_well=True))
    assert code == 1 and "misplaced tap" in out, out


def test_empty_well_fails(tmp_path):
    """An n-well with no n+ tap, even with nothing in it: 'tap missing'."""
    code, out = run(ring_layouts.draw(tmp_path / "empty.gds", empty_well=True))
    assert code == 1 and "tap missing" in out and "holds no n+ tap" in out, out


BLOCKS = ["grotile_array_8x8_b10", "grotile_array_16x16_b10", "grotile_column_32_b10", "grotile_column_32_b15",
          "grotile_column_32_b20", "grotile_column_16_b10", "grotile_precharge_timer"]
TAP_DISTANCE = re.search(r"^TAP_DISTANCE := ([\d.]+)$", (ROOT / "Makefile").read_text(), re.M)[1]
# least distances at which the floor plans pass, in grid steps of 5 nm: every block as
# built (the dummy rows' p-diffusion, farthest from the straps' n+ taps), and the 16x16
# with one inner strap column left out and its gap closed (the core n-diffusion)
FLOOR_UM, MISSING_STRAP_UM, STEP_UM = 4.455, 5.52, 0.005


@pytest.mark.parametrize("cell", BLOCKS)
def test_built_block_passes(cell):
    """Every array and column, and the precharge timer, pass at the project's tap distance."""
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"run make first: {gds} is missing"
    code, out = run(gds, cell, "--tap-distance", TAP_DISTANCE)
    assert code == 0 and "ring and taps ok" in out and "every n+ tap on VDD" in out, out


def test_array_rail_joined_only_through_substrate_fails(tmp_path):
    """The 16x16 with one VSS rail's vias to the straps removed: that rail and the
    straps' p+ taps on it meet VSS only through the substrate."""
    import array_variants
    removed = array_variants.rail_joins_cut(ROOT / "build" / "gds" / f"{array_variants.CELL}.gds", tmp_path / "a.gds")
    assert removed == 34, f"the rail is shared by two rows of 17 straps, {removed} vias removed"
    code, out = run(tmp_path / "a.gds", array_variants.CELL, "--tap-distance", TAP_DISTANCE)
    assert code == 1 and "VSS open" in out and "tap missing" not in out, out


def test_array_strap_column_removed_fails(tmp_path):
    """The 16x16 without one inner strap column: diffusions beside the gap lie farther
    than the tap distance from a tap."""
    import array_variants
    removed = array_variants.strap_column_removed(ROOT / "build" / "gds" / f"{array_variants.CELL}.gds",
                                                  tmp_path / "a.gds")
    assert removed == 18, f"a strap column has 18 rows, {removed} straps removed"
    code, out = run(tmp_path / "a.gds", array_variants.CELL, "--tap-distance", TAP_DISTANCE)
    assert code == 1 and "tap missing" in out, out


def test_tap_distance_lies_between_the_floor_plans():
    """The project's tap distance passes every block as built and fails the floor plan
    that a missing inner strap leaves."""
    assert FLOOR_UM <= float(TAP_DISTANCE) < MISSING_STRAP_UM, TAP_DISTANCE


@pytest.mark.parametrize("distance, ok", [(FLOOR_UM, True), (FLOOR_UM - STEP_UM, False)])
def test_built_array_floor_one_step_either_side(distance, ok):
    gds = ROOT / "build" / "gds" / "grotile_array_16x16_b10.gds"
    assert gds.is_file(), f"run make first: {gds} is missing"
    code, out = run(gds, "grotile_array_16x16_b10", "--tap-distance", f"{distance:.3f}")
    assert code == (0 if ok else 1) and (ok or "p-diffusion" in out), out


@pytest.fixture(scope="module")
def strap_missing(tmp_path_factory):
    """The 16x16 built from a copy of the sources with the tap-strap fault patch applied."""
    copy = tmp_path_factory.mktemp("strap_missing")
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    for name in files:
        if (ROOT / name).is_file() and not name.startswith("build/"):
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, copy / name)
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "tap_strap.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for kind in ("gds", "mag"):
        (copy / "build" / kind).mkdir(parents=True)
        for leaf in ("grotile_tap", "grotile_dummy", "grotile_precharge", "grotile_precharge_strap", "grotile_bitcell_b10"):
            shutil.copy(ROOT / "build" / kind / f"{leaf}.{kind}", copy / "build" / kind)
    done = subprocess.run(["make", "build/gds/grotile_array_16x16_b10.gds"], cwd=copy, capture_output=True, text=True)
    gds = copy / "build" / "gds" / "grotile_array_16x16_b10.gds"
    assert done.returncode == 0 and gds.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return gds


@pytest.mark.parametrize("distance, ok", [(MISSING_STRAP_UM, True), (MISSING_STRAP_UM - STEP_UM, False)])
def test_missing_strap_floor_one_step_either_side(strap_missing, distance, ok):
    code, out = run(strap_missing, "grotile_array_16x16_b10", "--tap-distance", f"{distance:.3f}")
    assert code == (0 if ok else 1) and (ok or "n-diffusion" in out), out
