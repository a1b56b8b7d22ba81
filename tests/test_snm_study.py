"""Tests of the SNM against VDD study's arithmetic and a second calculation of its SNM."""
import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "study" / "snm_vs_vdd"))
import measure  # noqa: E402
import snm_vs_vdd as study  # noqa: E402

CURVES = CASES / "snm_study_curves_1v0.txt"
GARBLED = CASES / "snm_study_garbled.txt"
TABLE = ROOT / "study" / "snm_vs_vdd" / "snm_vs_vdd.csv"
JUST = 1e-6  # relative step past a bound


# second method: largest square by brute force on a grid

def brute_square(q_swept, qb_read, qb_swept, q_read, lobe, step=0.001):
    """Side of the largest axis-aligned square inside one lobe, found by marking every
    point of a grid of step volts that lies between the curves and testing every k x k
    window of the grid (summed-area table, bisection on k). Curve A is QB = fa(Q),
    curve B is Q = fb(QB); the upper-left lobe lies below A and right of B."""
    top = max(np.max(q_swept), np.max(qb_swept))
    grid = np.arange(0.0, top + step, step)
    x, y = np.meshgrid(grid, grid)
    a = np.interp(x, q_swept, qb_read)
    b = np.interp(y, qb_swept, q_read)
    inside = (y < a) & (x > b) if lobe == "upper-left" else (y > a) & (x < b)
    table = np.zeros((len(grid) + 1, len(grid) + 1), dtype=np.int64)
    table[1:, 1:] = inside.cumsum(0).cumsum(1)

    def fits(k):
        window = table[k:, k:] - table[:-k, k:] - table[k:, :-k] + table[:-k, :-k]
        return bool(np.any(window == k * k))

    low, high = 1, len(grid)
    if not fits(low):
        return 0.0
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if fits(middle) else (low, middle)
    return (low - 1) * step


def curves_1v0():
    """{(mode, beta): (q_swept, qb_read, qb_swept, q_read)} of the committed 1.0 V input."""
    blocks = measure.read_blocks(CURVES)
    assert len(blocks) == 4, f"{CURVES.name} should hold a read pair and a hold pair, has {len(blocks)} blocks"
    found = {}
    for mode, first in (("read", 0), ("hold", 2)):
        a, b = blocks[first], blocks[first + 1]
        for beta in study.BETAS:
            found[(mode, beta)] = (a[f"v(q{beta})"], a[f"v(qb{beta})"], b[f"v(qb{beta})"], b[f"v(q{beta})"])
    return found


def test_brute_square_on_a_butterfly_by_hand():
    """Curve A: QB = clip((0.6 - Q) / 0.2, 0, 1), curve B its mirror; by hand each lobe
    holds a square of side 0.4 (tests/test_measure.py derives it)."""
    sweep = np.linspace(0.0, 1.0, 401)
    drop = np.clip((0.6 - sweep) / 0.2, 0.0, 1.0)
    for lobe in ("upper-left", "lower-right"):
        side = brute_square(sweep, drop, sweep, drop, lobe)
        assert side == pytest.approx(0.4, abs=0.002), f"{lobe}: by hand 0.4, brute force {side}"


@pytest.mark.parametrize("mode", study.MODES)
def test_snm_matches_brute_force_at_1v0(mode):
    """measure.snm (rotated axes) and the brute-force square agree within 3 % on every
    lobe of the study's nominal 1.0 V butterflies, tight enough to catch sqrt 2."""
    for beta in study.BETAS:
        curves = curves_1v0()[(mode, beta)]
        butterfly = measure.snm(*curves)
        for lobe, value in zip(("upper-left", "lower-right"), butterfly.lobes):
            second = brute_square(*curves, lobe)
            assert second > 0.1, f"{mode} b{beta} {lobe}: brute force found no open lobe ({second} V)"
            assert value == pytest.approx(second, rel=0.03), \
                f"{mode} b{beta} {lobe}: measure.snm {value:.4f} V, brute force {second:.4f} V"


def test_table_side_and_diagonal_match_brute_force_at_1v0():
    """The CSV's nominal 1.0 V side is the brute-force side and its diagonal that side
    times sqrt 2, within 3 %."""
    with open(TABLE) as handle:
        rows = [row for row in csv.DictReader(handle) if row["vdd_v"] == "1.0"]
    assert len(rows) == 6, f"the table should hold six 1.0 V rows (3 betas, read and hold), has {len(rows)}"
    for row in rows:
        beta = f"{round(10 * float(row['beta'])):02d}"
        curves = curves_1v0()[(row["condition"], beta)]
        second = 1000 * min(brute_square(*curves, lobe) for lobe in ("upper-left", "lower-right"))
        side, diagonal = float(row["nominal_side_mv"]), float(row["nominal_diagonal_mv"])
        assert side == pytest.approx(second, rel=0.03), f"{row}: side {side} mV, brute force {second:.1f} mV"
        assert diagonal == pytest.approx(math.sqrt(2) * second, rel=0.03), \
            f"{row}: diagonal {diagonal} mV, brute force side x sqrt 2 {math.sqrt(2) * second:.1f} mV"


# reading the runs

def test_butterflies_of_the_1v0_input():
    blocks = measure.read_blocks(CURVES)
    read = study.butterflies(blocks[:2], (1.0,), "vdd")
    hold = study.butterflies(blocks[2:], (1.0,), "0")
    assert set(read) == set(hold) == {(beta, 1.0) for beta in study.BETAS}
    assert all(one.bistable for one in list(read.values()) + list(hold.values()))


def test_butterflies_refuse_a_short_grid():
    with pytest.raises(measure.MeasureError, match="blocks"):
        study.butterflies(measure.read_blocks(CURVES)[:2], study.VDDS, "vdd")


def test_butterflies_refuse_the_wrong_supply_or_wordline():
    blocks = measure.read_blocks(CURVES)
    with pytest.raises(measure.MeasureError, match="supply"):
        study.butterflies(blocks[:2], (1.1,), "vdd")
    with pytest.raises(measure.MeasureError, match="wordline"):
        study.butterflies(blocks[2:], (1.0,), "vdd")
    with pytest.raises(measure.MeasureError, match="wordline"):
        study.butterflies(blocks[:2], (1.0,), "0")


def test_butterflies_refuse_a_pair_in_the_wrong_order():
    blocks = measure.read_blocks(CURVES)
    with pytest.raises(measure.MeasureError, match="not swept"):
        study.butterflies([blocks[1], blocks[0]], (1.0,), "vdd")


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no data file"):
        study.sweep_margins(tmp_path)
    (tmp_path / "snm_read.txt").write_text(GARBLED.read_text())
    (tmp_path / "snm_hold.txt").write_text(GARBLED.read_text())
    with pytest.raises(measure.MeasureError, match="garbled|not numbers"):
        study.sweep_margins(tmp_path)


def op_block(q, qb, current, bl=3.3):
    block = {"v(vdd10)": np.array([3.3]), "v(wl)": np.array([3.3])}
    for beta in study.BETAS:
        block.update({f"v(bl{beta})": np.array([bl]), f"v(q{beta})": np.array([q]),
                      f"v(qb{beta})": np.array([qb]), f"i(vbl{beta})": np.array([current])})
    return block


def test_read_current_sign_and_state(tmp_path):
    """ngspice gives the current into the source's + node; out of BL is its negative."""
    measure.write_blocks(tmp_path / "snm_op.txt", [op_block(0.4, 3.3, -1.0e-4)])
    assert study.read_currents(tmp_path) == {beta: pytest.approx(1.0e-4) for beta in study.BETAS}

    measure.write_blocks(tmp_path / "snm_op.txt", [op_block(0.4, 3.3, 1.0e-4)])
    with pytest.raises(measure.MeasureError, match="no current"):
        study.read_currents(tmp_path)


def test_read_current_refuses_a_cell_not_holding_q_low(tmp_path):
    """0.2 VDD is the limit of a low Q: 0.65 V passes, 0.67 V fails; Q high fails."""
    measure.write_blocks(tmp_path / "snm_op.txt", [op_block(0.65, 3.3, -1.0e-4)])
    study.read_currents(tmp_path)
    for q, qb in ((0.67, 3.3), (3.3, 0.0)):
        measure.write_blocks(tmp_path / "snm_op.txt", [op_block(q, qb, -1.0e-4)])
        with pytest.raises(measure.MeasureError, match="does not hold"):
            study.read_currents(tmp_path)


def test_read_current_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no data file"):
        study.read_currents(tmp_path)
    (tmp_path / "snm_op.txt").write_text(GARBLED.read_text())
    with pytest.raises(measure.MeasureError):
        study.read_currents(tmp_path)


# Vt by constant current

def exponential(gate, vt, slope=0.1):
    """A drain current that is exactly the target at vt and rises a decade per slope volts."""
    return study.VT_CURRENT * 10 ** ((np.asarray(gate) - vt) / slope)


def test_vt_by_hand_on_an_exponential():
    gate = np.arange(0.0, 1.5, 0.01)
    assert study.vt_constant_current(gate, exponential(gate, 0.7034)) == pytest.approx(0.7034, abs=1e-6)
    assert study.vt_constant_current(-gate, -exponential(gate, 0.8123)) == pytest.approx(0.8123, abs=1e-6), \
        "a pfet's negative gate and current give the magnitude"


def test_vt_target_current_just_reached_or_not():
    gate = np.linspace(0.0, 1.0, 101)
    current = exponential(gate, 1.0) * 1.001
    assert study.vt_constant_current(gate, current) == pytest.approx(1.0, abs=0.01)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        study.vt_constant_current(gate, exponential(gate, 1.0) * 0.999)


def test_vt_refuses_a_sweep_starting_past_the_target():
    gate = np.linspace(0.0, 1.0, 101)
    with pytest.raises(measure.MeasureError, match="start"):
        study.vt_constant_current(gate, exponential(gate, -0.01))


def test_vt_takes_the_first_crossing_going_up():
    """Two crossings (0.3 and 0.7 V, a dip between): the lower one counts, whichever of
    the two is the steeper."""
    gate = np.linspace(0.0, 1.0, 101)
    for first, second in ((0.05, 0.2), (0.2, 0.05)):
        current = np.where(gate < 0.5, exponential(gate, 0.3, first), exponential(gate, 0.7, second))
        assert study.vt_constant_current(gate, current) == pytest.approx(0.3, abs=1e-6)


def test_vt_refuses_a_falling_sweep():
    gate = np.linspace(0.0, 1.0, 101)
    with pytest.raises(measure.MeasureError, match="rising"):
        study.vt_constant_current(gate[::-1], exponential(gate, 0.5)[::-1])


def vt_blocks(device, drains, vt=0.7):
    prefix = device[0]
    gate = np.linspace(0.0, 3.3, 331)
    sign = 1 if device == "nfet" else -1
    return [{f"v(g{prefix})": sign * gate, f"v(d{prefix})": np.full_like(gate, sign * drain),
             f"i(vd{prefix})": -sign * exponential(gate, vt)} for drain in drains]


def test_thresholds_read_both_devices(tmp_path):
    measure.write_blocks(tmp_path / "vt_nfet.txt", vt_blocks("nfet", study.VT_DRAINS, 0.7))
    measure.write_blocks(tmp_path / "vt_pfet.txt", vt_blocks("pfet", study.VT_DRAINS, 0.85))
    found = study.thresholds(tmp_path)
    assert found[("nfet", 0.1)] == pytest.approx(0.7, abs=1e-6)
    assert found[("pfet", 3.3)] == pytest.approx(0.85, abs=1e-6)


def test_thresholds_refuse_wrong_drain_missing_or_garbled(tmp_path):
    measure.write_blocks(tmp_path / "vt_nfet.txt", vt_blocks("nfet", (3.3, 0.1)))
    measure.write_blocks(tmp_path / "vt_pfet.txt", vt_blocks("pfet", study.VT_DRAINS))
    with pytest.raises(measure.MeasureError, match="drain"):
        study.thresholds(tmp_path)
    measure.write_blocks(tmp_path / "vt_nfet.txt", vt_blocks("nfet", (0.1,)))
    with pytest.raises(measure.MeasureError, match="blocks"):
        study.thresholds(tmp_path)
    (tmp_path / "vt_nfet.txt").write_text(GARBLED.read_text())
    with pytest.raises(measure.MeasureError):
        study.thresholds(tmp_path)
    (tmp_path / "vt_nfet.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no data file"):
        study.thresholds(tmp_path)


# mean - 3 sigma

def test_mean_minus_3sigma_by_hand():
    """0.1 ... 0.5: mean 0.3, sample sigma sqrt(0.025) = 0.158114, low end -0.174342."""
    for values in ([0.1, 0.2, 0.3, 0.4, 0.5], [0.5, 0.4, 0.3, 0.2, 0.1]):
        mean, sigma, low = study.mean_minus_3sigma(values)
        assert (mean, sigma, low) == pytest.approx((0.3, 0.158114, -0.174342), abs=1e-6)


def test_mean_minus_3sigma_refuses_too_few_or_not_finite():
    for values in ([], [0.3], [0.3, math.nan], [0.3, math.inf]):
        with pytest.raises(measure.MeasureError):
            study.mean_minus_3sigma(values)


# the 20 % crossing

VDDS = [1.0, 1.1, 1.2, 1.3]
HIGH = [100.0, 100.0, 100.0, 100.0]


def test_crossing_by_hand():
    """Shortfalls 5, 15, 30, 40 %: 20 % is a third of the way from 1.1 to 1.2 V."""
    vdd, status = study.within_crossing(VDDS, [95.0, 85.0, 70.0, 60.0], HIGH)
    assert status == "crossed" and vdd == pytest.approx(1.1 + 0.1 / 3, abs=1e-9)
    reverse = study.within_crossing(VDDS[::-1], [60.0, 70.0, 85.0, 95.0], HIGH)
    assert reverse[1] == "crossed" and reverse[0] == pytest.approx(vdd, abs=1e-9), "the grid's order does not matter"


def test_crossing_just_past_and_at_the_limit():
    """20.1 % at 1.1 V is past (crossing from 1.0 V, 5 %); exactly 20 % is within."""
    vdd, status = study.within_crossing(VDDS, [95.0, 79.9, 70.0, 60.0], HIGH)
    assert status == "crossed" and vdd == pytest.approx(1.0 + 0.1 * 15 / 15.1, abs=1e-9)
    vdd, status = study.within_crossing(VDDS, [95.0, 80.0, 70.0, 60.0], HIGH)
    assert status == "crossed" and vdd == pytest.approx(1.1, abs=1e-9)


def test_crossing_takes_the_first_going_up():
    """Past at 1.1 V, back within at 1.2 V, past again at 1.3 V: the lower one counts."""
    vdd, status = study.within_crossing(VDDS, [95.0, 75.0, 90.0, 60.0], HIGH)
    assert status == "crossed" and vdd == pytest.approx(1.0 + 0.1 * 15 / 20, abs=1e-9)


def test_crossing_never_or_always_past_and_swapped_betas():
    assert study.within_crossing(VDDS, [99.0, 95.0, 90.0, 85.0], HIGH) == (None, "within")
    assert study.within_crossing(VDDS, [70.0, 60.0, 50.0, 40.0], HIGH) == (None, "past")
    assert study.within_crossing(VDDS, HIGH, [95.0, 85.0, 70.0, 60.0]) == (None, "within"), \
        "with the betas swapped the 'low' cell is the better one, so it never falls short"


def test_crossing_refuses_a_closed_snm_or_a_repeated_supply():
    with pytest.raises(measure.MeasureError, match="no valid SNM"):
        study.within_crossing(VDDS, [95.0, 0.0, 70.0, 60.0], HIGH)
    with pytest.raises(measure.MeasureError, match="each once"):
        study.within_crossing([1.0, 1.0], [95.0, 90.0], [100.0, 100.0])


# the decks

def test_sweep_deck_covers_the_grid():
    assert study.VDDS[0] == 1.0 and study.VDDS[-1] == 3.3 and len(study.VDDS) == 24
    deck = study.sweep_deck()
    loop = next(line for line in deck.splitlines() if line.startswith("foreach sup"))
    assert [float(word) for word in loop.split()[2:]] == list(study.VDDS)
    assert deck.count("wrdata snm_read.txt") == 2 and deck.count("wrdata snm_hold.txt") == 2


# second figures and the SNM / VDD peak

def test_agree_just_inside_and_past_either_side():
    """15 % either way: 1.149 and 0.851 against 1.0 pass, 1.151 and 0.849 fail."""
    assert study.agree("case", 1.149, 1.0, 0.15) == pytest.approx(0.149)
    assert study.agree("case", 0.851, 1.0, 0.15) == pytest.approx(-0.149)
    for value in (1.151, 0.849):
        with pytest.raises(measure.MeasureError, match="past"):
            study.agree("case", value, 1.0, 0.15)
    assert study.agree("case", 2.0, 1.0, 0.15 * 10) == pytest.approx(1.0), "a factor of 2 is +100 %"
    for value, reference in ((1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)):
        with pytest.raises(measure.MeasureError, match="cannot be compared"):
            study.agree("case", value, reference, 0.15)


def test_ratio_peak_by_hand_either_order_and_tie():
    """SNM 0.2, 0.5, 0.6 V at 1, 2, 3 V: ratios 0.2, 0.25, 0.2, so 2 V."""
    assert study.ratio_peak([1.0, 2.0, 3.0], [0.2, 0.5, 0.6]) == 2.0
    assert study.ratio_peak([3.0, 2.0, 1.0], [0.6, 0.5, 0.2]) == 2.0
    assert study.ratio_peak([1.0, 2.0], [0.2, 0.4]) == 1.0, "on a tie the lower supply counts"
    assert study.ratio_peak([1.0, 2.0], [0.2, 0.41]) == 2.0
    for vdds, margins in (([], []), ([0.0, 1.0], [0.1, 0.2]), ([1.0, 2.0], [0.2, math.nan])):
        with pytest.raises(measure.MeasureError):
            study.ratio_peak(vdds, margins)


def test_check_deck_uses_each_cells_access_width_and_no_run_of_the_cell():
    deck = study.check_deck()
    for beta, width in (("10", 0.84), ("15", 0.56), ("20", 0.42)):
        line = next(row for row in deck.splitlines() if row.startswith(f"Xaccess{beta} "))
        assert f"w={width} " in line, line
        line = next(row for row in deck.splitlines() if row.startswith(f"Xpull{beta} "))
        assert f"w={study.WIDTH} " in line, line
    assert "dc vx 0 1.65 0.001" in deck


# read current: access and pull-down in series

NODE = np.linspace(0.0, 1.5, 151)


def test_series_current_by_hand():
    """Access 100 uA x (1 - v/2), pull-down 100 uA x v: they meet at 2/3 V, 66.67 uA,
    whichever of the two is the steeper."""
    current, node = study.series_current(NODE, 1e-4 * (1 - NODE / 2), 1e-4 * NODE)
    assert (current, node) == pytest.approx((1e-4 * 2 / 3, 2 / 3), rel=1e-6)
    current, node = study.series_current(NODE, 1e-4 * (1 - 2 * NODE), 0.5e-4 * NODE)
    assert (current, node) == pytest.approx((0.5e-4 * 0.4, 0.4), rel=1e-6)


@pytest.mark.parametrize("access, pull_down", [
    (1e-4 * NODE, 1e-4 * (1 - NODE / 2)),                  # the roles swapped
    (1e-4 * (3 - NODE / 2), 1e-4 * NODE),                   # never meet
    (1e-4 * (NODE - (NODE - 0.3) * (NODE - 0.6) * (NODE - 0.9)), 1e-4 * NODE),  # meet three times
], ids=["swapped", "never", "three_times"])
def test_series_current_refuses_curves_that_do_not_meet_once(access, pull_down):
    with pytest.raises(measure.MeasureError, match="crossing"):
        study.series_current(NODE, access, pull_down)


def test_series_current_refuses_a_falling_or_short_sweep():
    with pytest.raises(measure.MeasureError, match="rising"):
        study.series_current(NODE[::-1], 1e-4 * (1 - NODE / 2), 1e-4 * NODE)
    with pytest.raises(measure.MeasureError, match="equal vectors"):
        study.series_current(NODE[:1], NODE[:1], NODE[:1])


def test_series_currents_from_the_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no data file"):
        study.series_currents(tmp_path)
    block = {"v(x)": NODE}
    for beta, scale in zip(study.BETAS, (1.0, 0.8, 0.7)):
        block[f"i(vma{beta})"] = scale * 1e-4 * (1 - NODE / 2)
        block[f"i(vmp{beta})"] = 1e-4 * NODE
    measure.write_blocks(tmp_path / "check_iv.txt", [block])
    found = study.series_currents(tmp_path)
    assert found["10"] == pytest.approx((1e-4 * 2 / 3, 2 / 3), rel=1e-6)
    assert found["20"][0] < found["15"][0] < found["10"][0]
    (tmp_path / "check_iv.txt").write_text(GARBLED.read_text())
    with pytest.raises(measure.MeasureError):
        study.series_currents(tmp_path)


def test_read_current_check_catches_a_factor_of_two():
    """The cell's read current against the series solution: 2 % either way, so a factor
    of 2 (or a half) fails."""
    assert study.agree("case", 1.0199e-4, 1e-4, study.CURRENT_AGREE) == pytest.approx(0.0199)
    for value in (1.0201e-4, 0.9799e-4, 2e-4, 0.5e-4):
        with pytest.raises(measure.MeasureError, match="past"):
            study.agree("case", value, 1e-4, study.CURRENT_AGREE)


# Vt: the second figure from the models' nominal temperature

def test_kt1_shift_by_hand():
    """nfet: kt1 -0.3792 + 5.479881e-9 / (0.8e-6 - 2 x 7.6507e-8) = -0.370730; pfet:
    -0.569245 - 3.613085e-8 / 0.70925e-6 - 5.841868e-8 / 0.815446e-6
    + 2.738055e-14 / (0.70925e-6 x 0.815446e-6) = -0.644485. From 30 to 85 degC,
    T / Tnom - 1 = 358.15 / 303.15 - 1 = 0.181428."""
    assert study.kt1_shift("nfet", 85.0) == pytest.approx(-0.370730 * 0.181428, rel=1e-5)
    assert study.kt1_shift("pfet", 85.0) == pytest.approx(-0.644485 * 0.181428, rel=1e-5)
    assert study.kt1_shift("nfet", study.MODEL_TNOM) == 0.0


# Vt at |Vds| 0.1 V of the study's runs vt (85 degC), vt_tnom (30 degC) and vt_cold (27 degC)
VT_85 = {("nfet", 0.1): 0.70192, ("pfet", 0.1): 0.84009}
VT_30 = {("nfet", 0.1): 0.78084, ("pfet", 0.1): 0.93971}
VT_27 = {("nfet", 0.1): 0.78512, ("pfet", 0.1): 0.94516}


def test_vt_check_passes_the_85_degc_run_and_fails_a_run_at_27_degc():
    found = study.vt_second(VT_85, VT_30)
    assert found["nfet"][1] == pytest.approx(-0.0163, abs=5e-4)
    assert found["pfet"][1] == pytest.approx(0.0210, abs=5e-4)
    with pytest.raises(measure.MeasureError, match="nfet.*past 5 %"):
        study.vt_second(VT_27, VT_30)
    with pytest.raises(measure.MeasureError, match="pfet.*past 5 %"):
        study.vt_second({("nfet", 0.1): VT_85[("nfet", 0.1)], ("pfet", 0.1): VT_27[("pfet", 0.1)]}, VT_30)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_vt_check_just_inside_and_past_either_side(device):
    expected = {name: VT_30[(name, 0.1)] + study.kt1_shift(name, study.TEMP) for name in ("nfet", "pfet")}
    for step, fails in ((1 - JUST, False), (1 + JUST, True)):
        for sign in (1, -1):
            found = {(name, 0.1): expected[name] for name in expected}
            found[(device, 0.1)] = expected[device] * (1 + sign * study.VT_AGREE * step)
            if fails:
                with pytest.raises(measure.MeasureError, match="past"):
                    study.vt_second(found, VT_30)
            else:
                study.vt_second(found, VT_30)


def test_vt_check_refuses_a_missing_device():
    with pytest.raises(measure.MeasureError, match="pfet"):
        study.vt_second({("nfet", 0.1): 0.7}, VT_30)
