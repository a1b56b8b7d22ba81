"""Tests of benches/cell_post.py, the cell bench's post script."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "cell_post.py"
sys.path.insert(0, str(ROOT / "benches"))
import cell_post  # noqa: E402
import measure  # noqa: E402

FIGURES = {f"{kind}_b{beta}_{unit}" for kind, unit in (("read_snm", "mv"), ("hold_snm", "mv"), ("write", "mv"),
                                                      ("leak", "pa"), ("drv", "mv")) for beta in ("10", "15", "20")}
FIGURES.add("read_snm_spread_pct")
CURVE_FILES = ("cell_write.txt", "cell_read.txt", "cell_leak.txt", "cell_hold.txt")


@pytest.fixture(scope="module")
def curves(cell_bench_tt):
    return cell_bench_tt[0]


def post(folder):
    done = subprocess.run([sys.executable, str(POST), str(folder), "3.3"], capture_output=True, text=True)
    return done.returncode, dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)), done.stderr


def copy(curves, tmp_path):
    for name in CURVE_FILES:
        shutil.copy(curves / name, tmp_path / name)
    return tmp_path


# whole runs and unreadable inputs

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


def test_no_arguments_is_usage(tmp_path):
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2


# retention grid

def test_grid_is_the_decks():
    """The post script's grid is the supply list of the deck's hold loop, 39 supplies
    from 1.5 V (the hold row) down to 0.1 V."""
    deck = (ROOT / "benches" / "cell.spice").read_text().splitlines()
    first = next(n for n, line in enumerate(deck) if line.startswith("foreach sup "))
    words = deck[first].split()[2:]
    for line in deck[first + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    assert [float(word) for word in words] == cell_post.GRID, "the deck's grid and cell_post.GRID differ"
    assert len(cell_post.GRID) == 39 and cell_post.GRID[0] == 1.5 == cell_post.HOLD_SUPPLY and min(cell_post.GRID) == 0.1


def test_cut_short_hold_grid_fails(curves, tmp_path):
    """A retention grid that lost its last sweep (an odd number of blocks) is refused."""
    folder = copy(curves, tmp_path)
    lines = (folder / "cell_hold.txt").read_text().splitlines()
    headers = [n for n, line in enumerate(lines) if "v(vdd10)" in line]
    assert len(headers) == 78, f"the grid holds 39 supplies of two sweeps, found {len(headers)} headers"
    (folder / "cell_hold.txt").write_text("\n".join(lines[:headers[-1]]) + "\n")
    code, figures, err = post(folder)
    assert code == 1 and not figures and "blocks" in err, f"a cut grid must fail: {figures} {err}"


def test_hold_grid_missing_a_supply_fails(curves, tmp_path):
    """A retention grid that lost a whole supply (both sweeps, so the blocks still pair)
    is refused: the retention figure needs the deck's whole grid."""
    folder = copy(curves, tmp_path)
    lines = (folder / "cell_hold.txt").read_text().splitlines()
    headers = [n for n, line in enumerate(lines) if "v(vdd10)" in line]
    (folder / "cell_hold.txt").write_text("\n".join(lines[:headers[-2]]) + "\n")
    code, figures, err = post(folder)
    assert code == 1 and not figures and "grid" in err, f"a grid short of a supply must fail: {figures} {err}"


def test_lowest_supply_holding_prints_a_failing_retention(curves, tmp_path):
    """Hold curves that keep both lobes open down to 0.1 V (the 1.5 V butterflies scaled
    to every supply of the grid) have not measured the retention: each cell prints
    FAIL_MAX plus its SNM at 0.1 V (1/15 of the hold SNM), never the floor of 100 mV."""
    folder = copy(curves, tmp_path)
    hold = measure.read_blocks(folder / "cell_hold.txt")
    scaled = []
    for supply in cell_post.GRID:
        for block in hold[:2]:
            scaled.append({name: values if name == "v-sweep" else values * supply / cell_post.HOLD_SUPPLY
                           for name, values in block.items()})
    measure.write_blocks(folder / "cell_hold.txt", scaled)
    code, figures, err = post(folder)
    assert code == 0, err
    for cell in cell_post.CELLS:
        hold_snm, drv = float(figures[f"hold_snm_b{cell}_mv"]), float(figures[f"drv_b{cell}_mv"])
        assert drv == pytest.approx(measure.FAIL_MAX + hold_snm / 15, abs=0.1), \
            f"b{cell}: a cell holding at 0.1 V must print FAIL_MAX + {hold_snm / 15:.2f}, printed {drv}"


# leakage: the worse state and the held-state limits

def leak_block(q, qb, leak_pa, cell="10"):
    """One .op row as cell_leak.txt holds it: Q, QB and the three source currents
    (out of each source, so negative) that add up to leak_pa."""
    share = -leak_pa * 1e-12 * np.array([0.6, 0.3, 0.1])
    block = {f"v(q{cell})": np.array([q]), f"v(qb{cell})": np.array([qb])}
    for name, current in zip(("vdd", "vbl", "vblb"), share):
        block[f"i({name}{cell})"] = np.array([current])
    return block


HIGH, LOW = (3.3, 0.0), (0.0, 3.3)  # (Q, QB) of the two stored states at 3.3 V


def test_leakage_takes_the_worse_state_either_way():
    """State 1 (Q high, first block) at 30 pA and state 0 at 50 pA give 50 pA; with the
    currents swapped, 50 pA again."""
    for first, second in ((30.0, 50.0), (50.0, 30.0)):
        value = cell_post.leakage([leak_block(*HIGH, first), leak_block(*LOW, second)], "10", 3.3)
        assert value == pytest.approx(50.0), f"states at {first} and {second} pA: the worse is 50 pA, got {value}"


@pytest.mark.parametrize("state,q,qb,held", [
    (1, 2.971, 0.0, True), (1, 2.969, 0.0, False), (1, 3.3, 0.329, True), (1, 3.3, 0.331, False),
    (0, 0.329, 3.3, True), (0, 0.331, 3.3, False), (0, 0.0, 2.971, True), (0, 0.0, 2.969, False),
])
def test_held_state_limits(state, q, qb, held):
    """A state holds with its high node above 0.9 VDD (2.97 V) and its low node below
    0.1 VDD (0.33 V): 1 mV inside each limit holds, 1 mV past it gives FAIL_MAX plus
    the current. The state under test leaks 50 pA, the other 30 pA."""
    tested = leak_block(q, qb, 50.0)
    other = leak_block(*(LOW if state else HIGH), 30.0)
    blocks = [tested, other] if state else [other, tested]
    value = cell_post.leakage(blocks, "10", 3.3)
    expected = 50.0 if held else measure.FAIL_MAX + 50.0
    assert value == pytest.approx(expected), f"state {state}, Q {q} V, QB {qb} V: expected {expected}, got {value}"


def test_leakage_needs_two_blocks():
    with pytest.raises(measure.MeasureError):
        cell_post.leakage([leak_block(*HIGH, 30.0)], "10", 3.3)
    with pytest.raises(measure.MeasureError):
        cell_post.leakage([], "10", 3.3)


# SNM of the tt run against a brute-force square search

def largest_square(lower_left_x, lower_left_y, fits, top, step=2e-4):
    """The side of the largest square with its lower-left corner on a curve (the points
    given), fits(x, y) telling whether its upper-right corner lies inside the lobe;
    sides are tried on a grid of step up to top."""
    sides = np.arange(0.0, top, step)
    best = 0.0
    for x, y in zip(lower_left_x, lower_left_y):
        inside = fits(x + sides, y + sides)
        count = np.argmin(inside) if not inside.all() else len(sides)
        if count:
            best = max(best, sides[count - 1])
    return best


def brute_force_lobes(a, b, cell, supply):
    """(upper-left, lower-right) square sides of one cell's butterfly from the block pair
    (a: Q swept, b: QB swept). The upper-left lobe lies below curve A and right of
    curve B; both curves fall, so a square fits when its lower-left corner is on B and
    its upper-right corner below A. The lower-right lobe lies above A and left of B: the
    lower-left corner on A, the upper-right corner left of B. Corners every 1 mV."""
    a_x, a_y = a[f"v(q{cell})"], a[f"v(qb{cell})"]
    b_y, b_x = b[f"v(qb{cell})"], b[f"v(q{cell})"]

    def below_a(x, y):
        return (x <= a_x[-1]) & (y <= np.interp(x, a_x, a_y))

    def left_of_b(x, y):
        return (y <= b_y[-1]) & (x <= np.interp(y, b_y, b_x))

    corners = np.arange(0.0, supply, 1e-3)
    upper_left = largest_square(np.interp(corners, b_y, b_x), corners, below_a, supply / 2)
    lower_right = largest_square(corners, np.interp(corners, a_x, a_y), left_of_b, supply / 2)
    return upper_left, lower_right


def test_snm_against_brute_force_search(cell_bench_tt):
    """Read SNM (3.3 V) and hold SNM (1.5 V) of each cell at tt, from the run's curves, by
    measure.snm and by a brute-force square search that shares nothing with its
    rotated axes: both lobes within 3 % (a side read as the diagonal would be 41 % off)."""
    folder, _ = cell_bench_tt
    read = measure.read_blocks(folder / "cell_read.txt")
    hold = measure.read_blocks(folder / "cell_hold.txt")
    assert hold[0]["v(vdd10)"][0] == pytest.approx(1.5), "the hold grid should start with the hold row"
    for what, pair, supply in (("read", read[:2], 3.3), ("hold", hold[:2], 1.5)):
        for cell in cell_post.CELLS:
            a, b = pair
            rotated = measure.snm(a[f"v(q{cell})"], a[f"v(qb{cell})"], b[f"v(qb{cell})"], b[f"v(q{cell})"])
            brute = brute_force_lobes(a, b, cell, supply)
            assert rotated.bistable, f"{what} b{cell}: the tt butterfly should be bistable"
            for side, one, other in zip(("upper-left", "lower-right"), rotated.lobes, brute):
                assert one == pytest.approx(other, rel=0.03), \
                    f"{what} b{cell} {side} lobe: measure.snm {1000 * one:.1f} mV, brute force {1000 * other:.1f} mV"


def test_printed_figures_are_measures(cell_bench_tt):
    """The read and hold SNMs, the retention and the spread that the tt run printed equal
    what measure gives on its curves."""
    folder, printed = cell_bench_tt
    read = measure.read_blocks(folder / "cell_read.txt")
    hold = measure.read_blocks(folder / "cell_hold.txt")

    def butterfly(pair, cell):
        a, b = pair
        return measure.snm(a[f"v(q{cell})"], a[f"v(qb{cell})"], b[f"v(qb{cell})"], b[f"v(q{cell})"])

    supplies = [float(block["v(vdd10)"][0]) for block in hold[::2]]
    for cell in cell_post.CELLS:
        expected = {f"read_snm_b{cell}_mv": measure.snm_mv(butterfly(read[:2], cell)),
                    f"hold_snm_b{cell}_mv": measure.snm_mv(butterfly(hold[:2], cell)),
                    f"drv_b{cell}_mv": measure.retention_mv(
                        [(supply, measure.signed_snm(butterfly(hold[2 * n:2 * n + 2], cell)))
                         for n, supply in enumerate(supplies)])}
        for name, value in expected.items():
            assert printed[name] == pytest.approx(value, rel=1e-4, abs=0.01), f"{name}: printed {printed[name]}, measure {value}"
    spread = measure.spread_pct(measure.signed_snm(butterfly(read[:2], "10")), measure.signed_snm(butterfly(read[:2], "20")))
    assert printed["read_snm_spread_pct"] == pytest.approx(spread, rel=1e-4, abs=0.01)
