"""Tests of benches/measure.py on inputs with answers known by hand."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import measure_inputs as inputs  # noqa: E402


def near(value, expected, rel=0.01):
    return value == pytest.approx(expected, rel=rel)


# 1. Butterfly with a square known by hand

def test_symmetric_butterfly_square_by_hand():
    """Curve A: Q swept x in [0, 1], QB = clip((0.6 - x) / 0.2, 0, 1); curve B the
    mirror (QB swept y, Q = clip((0.6 - y) / 0.2, 0, 1)).

    By hand, upper-left lobe: the lower curve is B, y = 0.6 - 0.2 x (0 <= x <= 1); the
    upper curve is A, y = 1 for x < 0.4 and y = 3 - 5 x beyond. A square of side s with
    its lower-left corner on B at x = a fits when L(a) + s <= U(a + s), i.e.
    0.6 - 0.2 a + s <= 1 (a + s < 0.4) or 0.6 - 0.2 a + s <= 3 - 5 (a + s) (beyond);
    both are tightest at a = 0 and give s = 0.4. The lower-right lobe is the mirror
    image, so SNM = 0.4. Scaling both axes by 3.3 scales the square: 1.32. The ideal
    step pair (infinite gain, threshold 0.5) leaves a square of 0.5 in each lobe."""
    unit = measure.snm(*inputs.butterfly((0.4, 0.6), (0.4, 0.6)))
    assert near(unit.snm, 0.4), f"by hand the square is 0.4, measured {unit.snm}"
    assert near(unit.lobes[0], 0.4) and near(unit.lobes[1], 0.4), f"both lobes should be 0.4: {unit.lobes}"
    assert unit.bistable and unit.metastable, f"a bistable butterfly has a metastable crossing: {unit}"

    scaled = measure.snm(*inputs.butterfly((0.4, 0.6), (0.4, 0.6), scale=3.3))
    assert near(scaled.snm, 1.32), f"scaled by 3.3 the square is 1.32 V, measured {scaled.snm}"

    step = measure.snm(*inputs.step_butterfly(0.5))
    assert near(step.snm, 0.5), f"the ideal step pair leaves a 0.5 square, measured {step.snm}"
    assert step.bistable, f"the ideal step pair is bistable: {step}"


# 2. Unequal lobes, either side

def test_unequal_lobes_either_side():
    """Curve A drops between Q = 0.3 and 0.5 (QB = clip((0.5 - x) / 0.2, 0, 1)), curve B
    between QB = 0.4 and 0.6. By hand: upper-left lobe, lower curve y = 0.6 - 0.2 a,
    upper curve y = 2.5 - 5 x, so 0.6 - 0.2 a + s <= 2.5 - 5 (a + s) gives
    s <= (1.9 - 4.8 a) / 6, 0.31667 at a = 0. Lower-right lobe: lower curve A, y = 0
    beyond x = 0.5; upper curve B, y = 0.6 - 0.2 x; a square on (a, 0) fits when
    s <= 0.6 - 0.2 (a + s), i.e. s <= (0.6 - 0.2 a) / 1.2, 0.41667 at a = 0.5. SNM is
    the smaller, 0.31667; with the drops swapped the lobes swap and the SNM stays."""
    first = measure.snm(*inputs.butterfly((0.3, 0.5), (0.4, 0.6)))
    assert near(first.snm, 0.31667), f"SNM should be the upper-left lobe 0.31667, measured {first.snm}"
    assert near(first.lobes[0], 0.31667) and near(first.lobes[1], 0.41667), \
        f"lobes (upper-left, lower-right) should be (0.31667, 0.41667): {first.lobes}"

    mirror = measure.snm(*inputs.butterfly((0.4, 0.6), (0.3, 0.5)))
    assert near(mirror.snm, 0.31667), f"the mirror's SNM should be 0.31667 (now lower-right), measured {mirror.snm}"
    assert near(mirror.lobes[0], 0.41667) and near(mirror.lobes[1], 0.31667), \
        f"the mirror's lobes should be swapped to (0.41667, 0.31667): {mirror.lobes}"


# 3. No bistability

def test_single_crossing_is_not_bistable():
    """Both inverters straight lines out = 0.8 - 0.6 in (gain 0.6 < 1): the curves cross
    once, at (0.5, 0.5); the cell holds no state, so the SNM is zero or less and the
    bench prints FAIL_MIN."""
    one = measure.snm(*inputs.line_butterfly(0.8, 0.6))
    assert one.crossings == 1 and not one.metastable, f"gain 0.6 lines cross once, at a stable point: {one}"
    assert one.snm <= 0, f"a monostable butterfly has no positive SNM, measured {one.snm}"
    assert not one.bistable, f"a single crossing is not bistable: {one}"
    assert measure.snm_mv(one) <= measure.FAIL_MIN, f"the bench must print FAIL_MIN or less, got {measure.snm_mv(one)}"


# 4. Just bistable, just not

def test_lobe_just_open_and_just_closed():
    """Both inverters out = clip(0.5 - 1.25 (in - 0.5), 0, 1) (lobes of 0.1); curve A's QB
    moved down by v before clipping. By hand, upper-left lobe: lower curve B,
    y = 0.9 - 0.8 x; upper curve A, y = 1.125 - v - 1.25 x; 0.9 - 0.8 a + s <=
    1.125 - v - 1.25 (a + s) gives s <= (0.225 - v - 0.45 a) / 2.25, so the lobe is
    (0.225 - v) / 2.25 and closes at v = 0.225. v = 0.215 leaves 0.00444 (bistable);
    v = 0.235, 20 mV further, closes it (SNM <= 0)."""
    open_ = measure.snm(*inputs.butterfly((0.1, 0.9), (0.1, 0.9), shift_a=0.215))
    assert near(open_.snm, 0.01 / 2.25), f"by hand the lobe left is 0.00444, measured {open_.snm}"
    assert open_.bistable, f"a lobe of 0.00444 is still bistable: {open_}"
    assert measure.snm_mv(open_) > 0, f"the bench should print a small positive SNM, got {measure.snm_mv(open_)}"

    closed = measure.snm(*inputs.butterfly((0.1, 0.9), (0.1, 0.9), shift_a=0.235))
    assert closed.snm <= 0, f"the lobe closes at v = 0.225; at 0.235 the SNM should be <= 0, measured {closed.snm}"
    assert not closed.bistable, f"with a lobe closed the cell is not bistable: {closed}"
    assert measure.snm_mv(closed) <= measure.FAIL_MIN, f"the bench must print FAIL_MIN or less, got {measure.snm_mv(closed)}"


def test_three_metastable_crossings_split_at_the_middle_one():
    """d(c) of six half-sine bumps, + 0.2, - 0.2, + 1.0, - 1.0, + 0.2, - 0.2, falls through
    zero three times. Split at the middle fall, the upper-left lobe holds the + 1.0 bump
    and the lower-right the - 1.0 bump, each a square of side 0.5; split at the first or
    the last fall, one lobe keeps only a 0.2 bump (side 0.1)."""
    found = measure.snm(*inputs.wiggle_butterfly([0.2, 0.2, 1.0, 1.0, 0.2, 0.2]))
    assert found.crossings == 5 and found.metastable, f"six bumps cross zero five times: {found}"
    assert near(found.lobes[0], 0.5, rel=0.002) and near(found.lobes[1], 0.5, rel=0.002), \
        f"split at the middle fall, both lobes are 0.5: {found.lobes}"
    assert near(found.snm, 0.5, rel=0.002), f"the SNM is 0.5, measured {found.snm}"


# 5. Write trip and write margin

def test_trip_and_write_margin():
    """A write ramp with WL 0 .. 4.95 V and Q falling (or rising) as a steep tanh centred
    on WL = 2.0 V trips at 2.0 V; a write that never flips gives None and FAIL_MIN less
    half of VDD and its gap; a trip above VDD gives FAIL_MIN less the excess; the worse
    side sets the margin whichever side it is; a cell not in the state to be written
    over is an error."""
    falling = measure.trip(*inputs.write_ramp(2.0), falling=True)
    assert falling == pytest.approx(2.0, abs=1e-3), f"Q falls through QB at WL = 2.0 V, measured {falling}"
    rising = measure.trip(*inputs.write_ramp(2.0, rising=True), falling=False)
    assert rising == pytest.approx(2.0, abs=1e-3), f"Q rises through QB at WL = 2.0 V, measured {rising}"

    never = measure.trip(*inputs.held_ramp(), falling=True)
    assert never is None, f"a cell that never flips has no trip, got {never}"
    held_gap = measure.gap(*inputs.held_ramp()[1:], falling=True)
    assert held_gap > 0, f"a cell that never flips keeps Q above QB, gap {held_gap}"
    value = measure.write_margin_mv(3.3, [None, 1.0], [held_gap, 0.0])
    assert value == pytest.approx(measure.FAIL_MIN - 1650.0 - 1000 * held_gap), \
        f"a side without a trip gives FAIL_MIN - VDD/2 - gap in mV, got {value}"

    late = measure.trip(*inputs.write_ramp(3.5), falling=True)
    assert late == pytest.approx(3.5, abs=1e-3), f"the late write trips at 3.5 V, measured {late}"
    value = measure.write_margin_mv(3.3, [late, 1.0])
    assert value == pytest.approx(measure.FAIL_MIN - 200.0, abs=1.0), f"a trip at 3.5 V gives FAIL_MIN - 200 mV, got {value}"
    later = measure.write_margin_mv(3.3, [3.6, 1.0])
    assert later < value <= measure.FAIL_MIN, "a later trip gives a lower failing value, so the figure moves with the sample"

    for trips in ([1.0, 2.0], [2.0, 1.0]):
        margin = measure.write_margin_mv(3.3, trips)
        assert margin == pytest.approx(1300.0), f"trips {trips}: the worse side gives 1300 mV, got {margin}"

    wl, q, qb = inputs.write_ramp(2.0, rising=True)
    with pytest.raises(measure.MeasureError):
        measure.trip(wl, q, qb, falling=True)  # Q starts low: nothing to write to 0


def test_gap_takes_the_least_value_anywhere():
    """Q - QB of 2.0, 1.2, 0.3, 0.9, 1.6 V has its least value, 0.3 V, in the middle, in
    either order of the points; a flip in the middle (-0.4 V) is the least too. The
    rising side reads QB - Q: with Q and QB swapped it is 0.3 V again, and on the
    unswapped curve it is -2.0 V."""
    qb = np.full(5, 0.5)
    q = qb + np.array([2.0, 1.2, 0.3, 0.9, 1.6])
    assert measure.gap(q, qb, falling=True) == pytest.approx(0.3), "the least Q - QB is 0.3 V, in the middle"
    assert measure.gap(q[::-1], qb[::-1], falling=True) == pytest.approx(0.3), "reversed, the least is still 0.3 V"
    assert measure.gap(qb, q, falling=False) == pytest.approx(0.3), "the rising side reads QB - Q: 0.3 V"
    assert measure.gap(q, qb, falling=False) == pytest.approx(-2.0), "QB - Q of this curve is at least -2.0 V"

    flipped = qb + np.array([1.0, 0.6, -0.4, 0.2, 0.8])
    assert measure.gap(flipped, qb, falling=True) == pytest.approx(-0.4), "a flip in the middle gives -0.4 V"
    assert measure.gap(flipped[::-1], qb, falling=True) == pytest.approx(-0.4), "reversed, still -0.4 V"


def test_write_trip_just_either_side_of_vdd():
    """A trip 1 mV below VDD (3.299 V) is a margin of 1 mV; 1 mV above (3.301 V) fails,
    FAIL_MIN less 1 mV; exactly at VDD is a margin of 0; on either side of the write."""
    for trips in ([3.299, 1.0], [1.0, 3.299]):
        assert measure.write_margin_mv(3.3, trips) == pytest.approx(1.0), f"trips {trips}: 1 mV below VDD is 1 mV"
    for trips in ([3.301, 1.0], [1.0, 3.301]):
        assert measure.write_margin_mv(3.3, trips) == pytest.approx(measure.FAIL_MIN - 1.0), \
            f"trips {trips}: 1 mV above VDD must fail with FAIL_MIN - 1 mV"
    assert measure.write_margin_mv(3.3, [3.3, 1.0]) == pytest.approx(0.0, abs=1e-9), "a trip at VDD is a margin of 0"


# 6. Retention voltage

def test_retention_on_grid():
    """The lowest supply of the unbroken run of holding points from the top of the
    bench's grid (0.1 .. 1.5 V): 340 mV when SNM > 0 from 0.34 V up; FAIL_MAX when
    1.5 V does not hold; 410 mV when 0.4 V fails below a run from 0.41 V (0.3 V holding
    again does not count); the same answer in either order; a repeated supply or an
    empty grid is an error."""
    from_034 = inputs.retention_grid(lambda v: v - 0.33)
    assert measure.retention_mv(from_034) == pytest.approx(340.0), "holding from 0.34 V up gives 340 mV"

    top_fails = inputs.retention_grid(lambda v: -0.01 if v == 1.5 else 0.1)
    assert measure.retention_mv(top_fails) == pytest.approx(measure.FAIL_MAX + 10.0), \
        "a grid whose top point fails (SNM -10 mV) must give FAIL_MAX + 10 mV"

    hole = inputs.retention_grid(lambda v: -0.01 if v == 0.4 or v < 0.3 else 0.05)
    assert measure.retention_mv(hole) == pytest.approx(410.0), \
        f"0.4 V fails, so the run from the top ends at 0.41 V, got {measure.retention_mv(hole)}"
    assert measure.retention_mv(sorted(hole)) == measure.retention_mv(sorted(hole, reverse=True)), \
        "ascending and descending grids must give the same retention"

    with pytest.raises(measure.MeasureError):
        measure.retention_mv(from_034 + [(1.0, 0.2)])
    with pytest.raises(measure.MeasureError):
        measure.retention_mv([])


def test_retention_floor_is_a_failing_value():
    """A grid that holds down to its lowest point (0.1 V) has not measured the retention:
    FAIL_MAX plus the lowest point's SNM in mV, whether that point just holds (0.1 mV)
    or clearly holds (5 and 8 mV, which must differ). A lowest point just failing (0 and
    -0.1 mV) gives the next supply up, 150 mV. The order of the grid does not matter."""
    def floor(lowest):
        return inputs.retention_grid(lambda v: lowest if v == 0.1 else 0.05)

    assert measure.retention_mv(floor(1e-4)) == pytest.approx(measure.FAIL_MAX + 0.1), \
        "a lowest point that just holds must give FAIL_MAX + 0.1 mV, not the floor"
    for lowest in (0.0, -1e-4):
        assert measure.retention_mv(floor(lowest)) == pytest.approx(150.0), \
            f"a lowest point at SNM {lowest} V fails, so the retention is 150 mV"
    five, eight = measure.retention_mv(floor(0.005)), measure.retention_mv(floor(0.008))
    assert five == pytest.approx(measure.FAIL_MAX + 5.0) and eight == pytest.approx(measure.FAIL_MAX + 8.0), \
        f"the floor's value must move with the lowest SNM: {five}, {eight}"
    assert measure.retention_mv(sorted(floor(0.005))) == five, "an ascending grid gives the same value"


# 7. Leakage

def test_leak_from_source_currents():
    """ngspice reports current out of a source's + node as negative: -40, -3 and -1 pA out
    of the three sources is 44 pA of standby current; a cell that lost its state is FAIL_MAX."""
    leak = measure.leak_pa([-40e-12, -3e-12, -1e-12], held=True)
    assert leak == pytest.approx(44.0), f"40 + 3 + 1 pA out of the sources is 44 pA, got {leak}"
    assert measure.leak_pa([-40e-12, -3e-12, -1e-12], held=False) == pytest.approx(measure.FAIL_MAX + 44.0), \
        "a cell that did not hold must give FAIL_MAX plus its current"
    with pytest.raises(measure.MeasureError):
        measure.leak_pa([float("nan"), 0.0, 0.0], held=True)
    for held in (True, False):
        with pytest.raises(measure.MeasureError):
            measure.leak_pa([], held=held)


# 8. Read SNM spread

def test_spread_between_read_snms():
    """The spread is how far the first SNM lies below the second, as a share of the
    second: 0.4 against 0.5 is 20 %, 0.5 against 0.4 is -25 %; an SNM that is not valid
    (zero or negative) on either side gives FAIL_MAX or more."""
    assert measure.spread_pct(0.4, 0.5) == pytest.approx(20.0), "0.4 below 0.5 is 20 %"
    assert measure.spread_pct(0.5, 0.4) == pytest.approx(-25.0), "0.5 against 0.4 is -25 %"
    for low, high in ((0.0, 0.5), (-0.1, 0.5), (0.5, 0.0), (0.4, -0.2)):
        assert measure.spread_pct(low, high) >= measure.FAIL_MAX, f"spread_pct({low}, {high}) must give FAIL_MAX or more"
    assert measure.spread_pct(-0.2, 0.5) > measure.spread_pct(-0.1, 0.5), "a more closed lobe gives a larger failing value"


# 9. wrdata files

def test_read_blocks_good_file():
    """A file as ngspice writes it with wr_vecnames, wr_singlescale and appendwrite: two
    blocks, each under its own header, read as two dicts with lower-case names."""
    blocks = measure.read_blocks(CASES / "wrdata_good.txt")
    assert len(blocks) == 2, f"the file holds two blocks, read {len(blocks)}"
    assert list(blocks[0]) == ["v(nq)", "v(qb10)", "v(qb15)"], f"first block names: {list(blocks[0])}"
    assert list(blocks[1]) == ["v(wl)", "v(q)", "v(qb)"], f"second block names, lower-cased: {list(blocks[1])}"
    assert np.allclose(blocks[0]["v(qb15)"], [3.3, 1.41, 8e-4]), f"v(qb15) read as {blocks[0]['v(qb15)']}"
    assert np.allclose(measure.column(blocks[1], "V(Q)"), [3.3, 1.65]), "column() should find V(Q) as v(q)"


@pytest.mark.parametrize("name", ["wrdata_missing.txt", "wrdata_empty.txt", "wrdata_garbled.txt",
                                  "wrdata_short_row.txt", "wrdata_no_header.txt", "wrdata_nan.txt"])
def test_read_blocks_bad_file(name):
    """A missing or empty file, a garbled line, a short row, numbers before any header
    and a value that is not finite each raise MeasureError."""
    with pytest.raises(measure.MeasureError):
        measure.read_blocks(CASES / name)


# 10. One failing sample in 40

def test_one_failing_sample_in_40_fails_the_row():
    """For each statistical row of the cell bench, 39 typical samples and one with the
    module's failing value give mean - 3 sigma below a minimum limit (or mean + 3 sigma
    above a maximum limit), with sigma taken with ddof 1 and ddof 0. A small negative
    (-1 mV) in place of FAIL_MIN would not fail the write row: 39 at 816 mV and one at
    -1 mV keep mean - 3 sigma above 300 mV."""
    rows = [("read SNM", "min", 200.0, 500.0), ("hold SNM", "min", 100.0, 600.0),
            ("write margin", "min", 300.0, 800.0), ("leakage", "max", 200.0, 50.0),
            ("retention", "max", 1000.0, 300.0)]
    for name, kind, limit, typical in rows:
        failing = measure.FAIL_MIN if kind == "min" else measure.FAIL_MAX
        samples = np.array([typical] * 39 + [failing])
        for ddof in (1, 0):
            sigma = samples.std(ddof=ddof)
            if kind == "min":
                figure = samples.mean() - 3 * sigma
                assert figure < limit, f"{name}: mean - 3 sigma (ddof {ddof}) = {figure:.1f}, not below {limit}"
            else:
                figure = samples.mean() + 3 * sigma
                assert figure > limit, f"{name}: mean + 3 sigma (ddof {ddof}) = {figure:.1f}, not above {limit}"

    small = np.array([816.0] * 39 + [-1.0])
    for ddof in (1, 0):
        figure = small.mean() - 3 * small.std(ddof=ddof)
        assert figure > 300.0, f"-1 mV was expected to slip through the write row; mean - 3 sigma = {figure:.1f}"


def test_failing_snm_moves_with_the_sample():
    """A closed lobe prints FAIL_MIN less the closed amount, so two samples closed by
    different amounts print different values (signoff asks that a figure move with
    the mismatch sample)."""
    little = measure.snm(*inputs.butterfly((0.1, 0.9), (0.1, 0.9), shift_a=0.235))
    more = measure.snm(*inputs.butterfly((0.1, 0.9), (0.1, 0.9), shift_a=0.300))
    assert measure.snm_mv(more) < measure.snm_mv(little) <= measure.FAIL_MIN, \
        f"more closure must print lower: {measure.snm_mv(little)}, {measure.snm_mv(more)}"


# 11. Empty and non-finite inputs

@pytest.mark.parametrize("call", [
    lambda: measure.leak_pa([], held=True),
    lambda: measure.snm([], [], [], []),
    lambda: measure.trip([], [], [], falling=True),
    lambda: measure.gap([], [], falling=True),
    lambda: measure.write_margin_mv(3.3, []),
    lambda: measure.write_margin_mv(3.3, [1.0], []),
    lambda: measure.retention_mv([]),
    lambda: measure.column({}, "v(q10)"),
], ids=["leak_pa", "snm", "trip", "gap", "write_margin", "write_margin_gaps", "retention", "column"])
def test_empty_input_is_an_error(call):
    with pytest.raises(measure.MeasureError):
        call()


def test_value_not_finite_is_an_error():
    """A NaN in a write ramp is refused by trip and gap."""
    wl, q, qb = inputs.write_ramp(2.0)
    q = q.copy()
    q[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.trip(wl, q, qb, falling=True)
    with pytest.raises(measure.MeasureError):
        measure.gap(q, qb, falling=True)


def test_write_blocks_reads_back(tmp_path):
    """Two blocks written by write_blocks read back equal, names lower-cased."""
    blocks = [{"v(a)": np.array([0.0, 1.5]), "v(b)": np.array([3.3, -2e-12])}, {"time": np.array([1e-9, 2e-9, 3e-9])}]
    measure.write_blocks(tmp_path / "w.txt", blocks)
    back = measure.read_blocks(tmp_path / "w.txt")
    assert len(back) == 2 and list(back[0]) == ["v(a)", "v(b)"]
    assert all(np.allclose(back[i][k], blocks[i][k], rtol=1e-9, atol=0) for i in (0, 1) for k in blocks[i])


def test_title_line_reads_back_and_only_at_the_top(tmp_path):
    """A '*' title before the first header is skipped; one after the data began fails."""
    blocks = [{"v(a)": np.array([0.0, 1.5])}, {"v(b)": np.array([3.3])}]
    measure.write_blocks(tmp_path / "w.txt", blocks, title="written by a generator")
    text = (tmp_path / "w.txt").read_text()
    assert text.startswith("* written by a generator\n")
    back = measure.read_blocks(tmp_path / "w.txt")
    assert len(back) == 2 and np.allclose(back[0]["v(a)"], [0.0, 1.5])
    lines = text.splitlines()
    (tmp_path / "late.txt").write_text("\n".join(lines[1:3] + lines[:1] + lines[3:]) + "\n")
    with pytest.raises(measure.MeasureError, match="title line"):
        measure.read_blocks(tmp_path / "late.txt")


def test_post_main_reads_argv_or_signoff_and_fails_cleanly(monkeypatch, capsys):
    """Folder and VDD from the command line, after the script's own words, or from
    signoff's variables; bad arguments exit 2, a run that cannot be measured exits 1."""
    seen = []

    def figures(folder, vdd, *words):
        seen.append((folder, vdd, words))
        if folder == "broken":
            raise measure.MeasureError("no curves")
        return {"x_mv": 1.5}

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.post_main("p", ["p.py", "run", "3.3"], figures) == 0
    assert measure.post_main("p", ["p.py", "walking", "run", "3.0"], figures, words="PATTERN") == 0
    assert measure.post_main("p", ["p.py"], figures) == 2
    assert measure.post_main("p", ["p.py", "run", "3.3"], figures, words="PATTERN") == 2
    assert measure.post_main("p", ["p.py", "broken", "3.3"], figures) == 1
    assert measure.post_main("p", ["p.py", "run", "3.x"], figures) == 1
    monkeypatch.setenv("SIGNOFF_DIR", "there")
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    assert measure.post_main("p", ["p.py"], figures) == 0
    assert seen == [("run", 3.3, ()), ("run", 3.0, ("walking",)), ("broken", 3.3, ()), ("there", 3.6, ())]
    assert "x_mv = 1.5" in capsys.readouterr().out


def test_crossings_interpolate_both_ways():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.interp(time, [0, 1e-9, 2e-9, 4e-9], [0, 0, 1, 1])
    assert measure.crossings(time, wave, 0.25) == pytest.approx([1.25e-9], abs=1e-15)
    assert measure.crossings(time, wave, 0.25, rising=False) == []
    assert measure.crossings(time, 1 - wave, 0.25, rising=False) == pytest.approx([1.75e-9], abs=1e-15)
    assert measure.crossings(time, 1 - wave, 0.25) == []


def test_crossings_each_pass_once_and_in_order():
    """A wave up, down and up through 0.5 V, once with a sample on the level: each pass
    counts once, the one that lands on the level at that sample."""
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 1.0, 0.0, 0.5, 1.0, 0.0])
    assert measure.crossings(time, wave, 0.5) == pytest.approx([0.5, 3.0])
    assert measure.crossings(time, wave, 0.5, rising=False) == pytest.approx([1.5, 4.5])


def test_crossings_of_a_garbled_wave_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([[0.0, 1.0]], [[0.0, 1.0]], 0.5)
