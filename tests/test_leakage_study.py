"""Arithmetic of the ensemble leakage study on small own inputs."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "study" / "leakage_ensemble"))
import analyse  # noqa: E402
import leakage  # noqa: E402

VDD = 3.3
JUST = 1e-6  # relative step past a bound


# raw files

def test_raw_good():
    values = leakage.read_raw(CASES / "leakage_study_op.txt")
    assert len(values) == 10
    assert values["v(q0)"] == pytest.approx(3.29999997)
    assert values["i(vblb1)"] == pytest.approx(-1.99e-11)


@pytest.mark.parametrize("name", ["leakage_study_op_garbled.txt", "leakage_study_op_short.txt", "leakage_study_none.txt"])
def test_raw_bad_fails(name):
    with pytest.raises(leakage.StudyError):
        leakage.read_raw(CASES / name)


def test_raw_two_points_fails(tmp_path):
    text = (CASES / "leakage_study_op.txt").read_text().replace("No. Points: 1", "No. Points: 2")
    (tmp_path / "two.txt").write_text(text)
    with pytest.raises(leakage.StudyError):
        leakage.read_raw(tmp_path / "two.txt")


def test_pool_cells_sum_and_sign():
    values = leakage.read_raw(CASES / "leakage_study_op.txt")
    found = leakage.pool_cells(values, 2, 1, VDD)
    assert found == pytest.approx([40.0, 60.0])


def test_pool_cells_wrong_state_fails():
    values = leakage.read_raw(CASES / "leakage_study_op.txt")
    with pytest.raises(leakage.StudyError):
        leakage.pool_cells(values, 2, 0, VDD)


def test_pool_cells_missing_cell_fails():
    values = leakage.read_raw(CASES / "leakage_study_op.txt")
    with pytest.raises(leakage.StudyError):
        leakage.pool_cells(values, 3, 1, VDD)


@pytest.mark.parametrize("state", [1, 0])
def test_held_just_past_each_rail(state):
    edge_high, edge_low = leakage.HELD_SHARE * VDD, (1 - leakage.HELD_SHARE) * VDD
    inside = (edge_high * (1 + JUST), edge_low * (1 - JUST))
    outside_q = (edge_high * (1 - JUST), edge_low * (1 - JUST))
    outside_qb = (edge_high * (1 + JUST), edge_low * (1 + JUST))
    for (high, low), expected in ((inside, True), (outside_q, False), (outside_qb, False)):
        q, qb = (high, low) if state else (low, high)
        assert leakage.held(q, qb, state, VDD) is expected


def test_standby_sign():
    assert leakage.standby_pa([-1e-12, -2e-12]) == pytest.approx(3.0)
    with pytest.raises(leakage.StudyError):
        leakage.standby_pa([])


# the pool file

def test_pool_good():
    pool = leakage.read_pool(CASES / "leakage_study_pool.csv")
    assert len(pool["q1"]) == 64 and set(pool["seed"]) == {101, 102}
    assert leakage.duplicates(pool) == 0


def test_pool_garbled_fails():
    with pytest.raises(leakage.StudyError, match="garbled"):
        leakage.read_pool(CASES / "leakage_study_pool_garbled.csv")


def test_pool_missing_fails(tmp_path):
    with pytest.raises(leakage.StudyError, match="no pool file"):
        leakage.read_pool(tmp_path / "pool.csv")


@pytest.mark.parametrize("change", ["header", "empty", "short", "zero", "negative", "twice", "nan"])
def test_pool_bad_variants_fail(tmp_path, change):
    lines = (CASES / "leakage_study_pool.csv").read_text().splitlines()
    if change == "header":
        lines[0] = "seed,instance,q1,q0"
    elif change == "empty":
        lines = lines[:1]
    elif change == "short":
        lines[3] = lines[3].rsplit(",", 1)[0]
    elif change == "zero":
        lines[3] = lines[3].rsplit(",", 1)[0] + ",0"
    elif change == "negative":
        lines[3] = lines[3].rsplit(",", 1)[0] + ",-4.1"
    elif change == "twice":
        lines.append(lines[3])
    else:
        lines[3] = lines[3].rsplit(",", 1)[0] + ",nan"
    (tmp_path / "pool.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(leakage.StudyError):
        leakage.read_pool(tmp_path / "pool.csv")


def test_pool_round_trip(tmp_path):
    rows = [(7, 0, 44.123456789, 45.0), (7, 1, 43.0, 42.987654321)]
    leakage.write_pool(tmp_path / "pool.csv", rows)
    pool = leakage.read_pool(tmp_path / "pool.csv")
    assert pool["q1"] == pytest.approx([44.123456789, 43.0], rel=1e-9)
    assert pool["q0"] == pytest.approx([45.0, 42.987654321], rel=1e-9)


def test_duplicate_pair_counted():
    pool = {"q1": np.array([1.0, 2.0, 1.0, 1.0]), "q0": np.array([3.0, 3.0, 3.0, 4.0])}
    assert leakage.duplicates(pool) == 1


# picks: worse state, medians

@pytest.mark.parametrize("high, low", [(50.0, 40.0), (40.0, 50.0)])
def test_worse_state_both_orders(high, low):
    pool = {"q1": np.array([high]), "q0": np.array([low])}
    assert leakage.figure(pool, "worse") == pytest.approx([50.0])
    assert leakage.figure(pool, "state_mean") == pytest.approx([45.0])
    assert leakage.figure(pool, "q1") == pytest.approx([high])


def test_unknown_figure_fails():
    with pytest.raises(leakage.StudyError):
        leakage.figure({"q1": np.ones(1), "q0": np.ones(1)}, "best")


@pytest.mark.parametrize("values", [[1.0, 10.0, 2.0, 100.0, 3.0], [100.0, 3.0, 2.0, 1.0, 10.0]])
def test_summary_median_mean_both_orders(values):
    found = leakage.summary(values)
    assert found["median"] == 3.0 and found["mean"] == pytest.approx(23.2)
    assert found["low"] == 1.0 and found["high"] == 100.0 and found["ensembles"] == 5


# ensembles

def test_ensembles_disjoint():
    values = np.arange(1.0, 11.0)
    assert leakage.ensembles(values, 1) == pytest.approx(values)
    assert leakage.ensembles(values, 4) == pytest.approx([2.5, 6.5])
    assert leakage.ensembles(values, 10) == pytest.approx([5.5])


def test_ensembles_too_large_fails():
    with pytest.raises(leakage.StudyError):
        leakage.ensembles(np.ones(10), 11)
    with pytest.raises(leakage.StudyError):
        leakage.ensembles(np.ones(10), 0)


def test_sizes_doubling():
    assert leakage.sizes(64, 16) == [1, 2, 4, 8, 16]
    with pytest.raises(leakage.StudyError):
        leakage.sizes(8, 16)


def test_settled_from_last_entry():
    rows = [{"n": 1, "median": 0.5, "mean": 1.0}, {"n": 2, "median": 0.96}, {"n": 4, "median": 0.9},
            {"n": 8, "median": 0.97}, {"n": 16, "median": 0.995}]
    assert analyse.settled(rows, 0.05) == 8
    assert analyse.settled(rows, 0.01) == 16
    assert analyse.settled(rows, 0.001) is None


# lognormal closed form

def test_closed_form_limits():
    mu, sigma = math.log(40.0), 1.2
    mean, median = leakage.closed_form(mu, sigma, 1)
    assert median == pytest.approx(40.0) and mean == pytest.approx(40.0 * math.exp(0.72))
    mean, median = leakage.closed_form(mu, sigma, 10 ** 9)
    assert median == pytest.approx(mean, rel=1e-6)


def test_closed_form_against_sampled_lognormal():
    rng = np.random.default_rng(11)
    values = rng.lognormal(math.log(40.0), 1.0, 16 * 4000)
    mu, sigma = leakage.lognormal_fit(values)
    mean, median = leakage.closed_form(mu, sigma, 16)
    found = leakage.summary(leakage.ensembles(values, 16))
    assert found["mean"] == pytest.approx(mean, rel=0.05)
    assert found["median"] == pytest.approx(median, rel=0.08)


@pytest.mark.parametrize("order", [0, 1])
def test_agree_just_past_factor(order):
    factor = leakage.CLOSED_FORM_FACTOR
    for ratio, expected in ((factor * (1 - JUST), True), (factor * (1 + JUST), False)):
        pair = (10.0 * ratio, 10.0) if order else (10.0, 10.0 * ratio)
        assert leakage.agree(*pair) is expected


def test_agree_catches_factor_two():
    assert not leakage.agree(20.0, 10.0) and not leakage.agree(10.0, 20.0)
    with pytest.raises(leakage.StudyError):
        leakage.agree(0.0, 1.0)


def test_lognormal_fit_needs_positive():
    with pytest.raises(leakage.StudyError):
        leakage.lognormal_fit([1.0, -1.0, 2.0])


# checks of the pool

BASE = np.array([-1.0, 0.0, 1.0])
MEAN_ERROR = math.sqrt(2 / 3)        # sigma 1 on both sides, three values each
SIGMA_ERROR = math.sqrt(2 * 1 / (2 * 2))


@pytest.mark.parametrize("swap", [False, True])
def test_spreads_match_mean_just_past(swap):
    for shift, expected in ((3 * MEAN_ERROR * (1 - JUST), True), (3 * MEAN_ERROR * (1 + JUST), False)):
        first, second = np.exp(BASE), np.exp(BASE + shift)
        if swap:
            first, second = second, first
        assert leakage.spreads_match(first, second)[0] is expected


@pytest.mark.parametrize("swap", [False, True])
def test_spreads_match_sigma_just_past(swap):
    for scale, expected in ((math.exp(3 * SIGMA_ERROR * (1 - JUST)), True), (math.exp(3 * SIGMA_ERROR * (1 + JUST)), False)):
        first, second = np.exp(BASE), np.exp(BASE * scale)
        if swap:
            first, second = second, first
        assert leakage.spreads_match(first, second)[0] is expected


def test_spreads_match_identical_instances_fail():
    assert leakage.spreads_match(np.full(5, 44.0), np.exp(BASE))[0] is False


def test_repeats_just_past():
    first = np.array([44.0, 45.0])
    assert leakage.repeats(first, first * (1 + leakage.REPEAT_TOLERANCE * (1 - 1e-3)))
    assert not leakage.repeats(first, first * (1 + leakage.REPEAT_TOLERANCE * (1 + 1e-3)))
    with pytest.raises(leakage.StudyError):
        leakage.repeats(first, first[:1])


def test_all_differ():
    assert leakage.all_differ([1.0, 2.0, 3.0])
    assert not leakage.all_differ([1.0, 2.0, 1.0])


@pytest.mark.parametrize("sign", [1, -1])
def test_direct_check_single_run_just_past(sign):
    mean, sigma, size = 44.0, 4.0, 256
    edge = leakage.DIRECT_Z * math.sqrt(size) * sigma
    for step, expected in ((1 - JUST, True), (1 + JUST, False)):
        totals = [size * mean + sign * edge * step, size * mean - sign * edge * (1 - JUST)]
        assert leakage.direct_check(totals, mean, sigma, size)[0] is expected


@pytest.mark.parametrize("sign", [1, -1])
def test_direct_check_runs_mean_just_past(sign):
    mean, sigma, size, runs = 44.0, 4.0, 256, 4
    edge = leakage.SIGMA_BOUND * math.sqrt(size) * sigma / math.sqrt(runs)
    spread = [-1.0, 1.0, -1.0, 1.0]
    inside = [size * mean + sign * edge * (1 - JUST) + 0.1 * value for value in spread]
    outside = [size * mean + sign * edge * (1 + JUST) + 0.1 * value for value in spread]
    assert leakage.direct_check(inside, mean, sigma, size)[0]
    assert not leakage.direct_check(outside, mean, sigma, size)[0]


# the array's supplies split

def test_split_array_groups():
    lines, counts = leakage.split_array((CASES / "leakage_study_array.spice").read_text(), 1, 2)
    assert counts == {"cells": 12, "dummies": 2, "precharge": 2}
    text = "\n".join(lines)
    assert "X0 blb_0 wl_0 qb_r0_c0 0 " in text
    assert "X2 qb_r0_c0 q_r0_c0 vdd_cells vdd_cells " in text
    assert "X12 net_1 vdd_dummies vdd_dummies vdd_dummies " in text
    assert "X14 vdd_precharge pre_n bl_0 vdd_precharge " in text
    assert "Cw0" not in text and "Rfloat0 net_2_m1 0 1e15" in text
    assert "VDD" not in text and "VSS" not in text


@pytest.mark.parametrize("edit", [("X13 net_1 VSS VSS VSS", "X13 net_1 VSS BL[1] VSS"),
                                  ("X11 VSS qb_r0_c1 q_r0_c1 VSS", "* X11"),
                                  ("Rfloat0 net_2_m1 0 1e15", "L1 net_2_m1 0 1n"),
                                  ("X3 qb_r0_c0 q_r0_c0", "X3 qb_r0_c1 q_r0_c0")])
def test_split_array_refuses(edit):
    text = (CASES / "leakage_study_array.spice").read_text()
    assert edit[0] in text
    with pytest.raises(leakage.StudyError):
        leakage.split_array(text.replace(edit[0], edit[1]), 1, 2)


def test_array_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(leakage.StudyError):
        analyse.read_array(tmp_path / "array.csv")
    (tmp_path / "array.csv").write_text("seed,state,holding,cells_pa\n3001,1,256,11.2x\n")
    with pytest.raises(leakage.StudyError):
        analyse.read_array(tmp_path / "array.csv")


@pytest.mark.parametrize("side", [1, -1])
def test_sigma_matches_just_past(side):
    values = np.array([-1.0, 0.0, 1.0, -1.0, 0.0, 1.0])
    sigma = values.std(ddof=1)
    error_share = 1 / math.sqrt(2 * (len(values) - 1))
    for step, expected in ((1 - JUST, True), (1 + JUST, False)):
        # the expected sigma that puts the sample exactly BOUND standard errors away, on either side
        target = sigma / (1 + side * leakage.SIGMA_BOUND * error_share * step)
        assert leakage.sigma_matches(values, target)[0] is expected
    with pytest.raises(leakage.StudyError):
        leakage.sigma_matches(values[:2], 1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_just_past_share(sign):
    share = analyse.SETTLED[1]
    for step, expected in ((1 - JUST, 2), (1 + JUST, None)):
        rows = [{"n": 1, "median": 0.5, "mean": 1.0}, {"n": 2, "median": 1 + sign * share * step}]
        assert analyse.settled(rows, share) == expected


# picks of the direct runs and the tile table

def small_pool(cells=512):
    rng = np.random.default_rng(3)
    return {"q1": rng.lognormal(math.log(40.0), 0.1, cells), "q0": rng.lognormal(math.log(41.0), 0.1, cells)}


@pytest.mark.parametrize("order", [0, 1])
def test_direct_rows_lowest_and_highest_run_both_orders(order):
    """Two runs a state, unequal in cells and in the tile: the lowest and highest cells'
    currents and the highest tile, whichever run comes first."""
    cells, tiles = [10200.0, 10300.0], [10230.0, 10340.0]
    if order:
        cells, tiles = cells[::-1], tiles[::-1]
    runs = [{"state": state, "cells_pa": cell, "dummies_pa": 29.0, "precharge_pa": 0.01, "tile_pa": tile}
            for state in (1, 0) for cell, tile in zip(cells, tiles)]
    rows = analyse.direct_rows("ff", "kit", small_pool(), runs)
    assert [row["state"] for row in rows] == [1, 0]
    for row in rows:
        assert (row["array_low_pa"], row["array_high_pa"]) == (10200.0, 10300.0)
        assert row["tile_high_pa"] == 10340.0 and row["tile_mean_pa"] == pytest.approx(10285.0)
        assert row["runs"] == 2 and row["array_mean_pa"] == pytest.approx(10250.0)


def test_direct_rows_refuse_a_state_without_runs():
    runs = [{"state": 1, "cells_pa": 10200.0, "dummies_pa": 29.0, "precharge_pa": 0.01, "tile_pa": 10230.0}]
    with pytest.raises(leakage.StudyError, match="Q=0"):
        analyse.direct_rows("ff", "kit", small_pool(), runs)


@pytest.mark.parametrize("order", [0, 1])
def test_tile_rows_highest_run_and_worst_data_both_orders(order):
    """The highest run of either state, whichever state comes first; the worst data from
    the worse state of each cell (45, 44, 43, 47 pA: mean 44.75, sample sigma
    sqrt(8.75 / 3))."""
    direct = [{"corner": "ff", "spread": "kit", "state": 1, "tile_mean_pa": 11000.0, "tile_high_pa": 11600.0,
               "dummies_pa": 29.0, "precharge_pa": 0.01},
              {"corner": "ff", "spread": "kit", "state": 0, "tile_mean_pa": 11100.0, "tile_high_pa": 11500.0,
               "dummies_pa": 31.0, "precharge_pa": 0.01}]
    if order:
        direct.reverse()
    pool = {"q1": np.array([40.0, 44.0, 42.0, 46.0]), "q0": np.array([45.0, 41.0, 43.0, 47.0])}
    row, = analyse.tile_rows({("ff", "kit"): pool}, direct)
    assert row["uniform_high_pa"] == 11600.0 and row["uniform_mean_pa"] == pytest.approx(11050.0)
    assert row["dummies_precharge_pa"] == pytest.approx(30.01)
    assert row["worst_data_mean_pa"] == pytest.approx(256 * 44.75 + 30.01)
    assert row["worst_data_3sigma_pa"] == pytest.approx(256 * 44.75 + 30.01 + 3 * 16 * math.sqrt(8.75 / 3))


def test_tile_rows_refuse_a_pool_without_direct_runs():
    with pytest.raises(leakage.StudyError, match="no direct rows"):
        analyse.tile_rows({("tt", "kit"): small_pool()}, [])


def test_closed_form_settled_least_n():
    """Within 1 % from n >= (exp(sigma^2) - 1) / (0.99^-2 - 1); with that bound at 100,
    the least power of two is 128."""
    share = 0.01
    sigma = math.sqrt(math.log1p(100 * (0.99 ** -2 - 1)))
    assert analyse.closed_form_settled(sigma, share) == 128
    assert analyse.closed_form_settled(0.0, share) == 1
    with pytest.raises(leakage.StudyError):
        analyse.closed_form_settled(sigma, share, largest=64)


def test_pair_spread_is_the_paper_spread_over_root_two():
    import run_study
    found = {spread: [float(line.split("=")[1]) for line in run_study.SPREADS[spread].splitlines()]
             for spread in ("paper", "pair")}
    assert found["paper"] == pytest.approx([0.16 / 3 * math.sqrt(0.84 * 0.8)] * 2, rel=1e-5)
    assert found["pair"] == pytest.approx([value / math.sqrt(2) for value in found["paper"]], rel=1e-5)
