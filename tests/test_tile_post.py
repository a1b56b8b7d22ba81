"""The tile bench's wave arithmetic (benches/tile_post.py) on waves of known figures."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import tile_post  # noqa: E402

VDD = 3.3
TIME = np.linspace(0, 4e-9, 4001)  # 1 ps steps


def ramp(start, length, high, low):
    """A wave at high that ramps to low from start over length (falling or rising)."""
    return np.interp(TIME, [0, start, start + length, TIME[-1]], [high, high, low, low])


def block(lines, pre=None):
    """A waves block of two columns: {name: wave} for the lines given, VDD for the others."""
    found = {"time": TIME, "v(pre_n)": ramp(1e-9, 100e-12, VDD, 0) if pre is None else pre}
    for name in tile_post.lines(2):
        found[name] = lines.get(name, np.full_like(TIME, VDD))
    return found


def settling(at_level, tau=100e-12):
    """A line from 0 V that rises exponentially from 1 ns and reaches VDD - 10 mV at at_level."""
    start = at_level - tau * np.log(VDD / tile_post.SETTLED_V)
    return np.where(TIME < start, 0.0, VDD * (1 - np.exp(-(TIME - start) / tau)))


def test_edge_of_a_wave_that_never_gets_there_fails():
    wave = ramp(1e-9, 1e-9, 0, 1)
    assert tile_post.edge(TIME, wave, 0.25, True) == pytest.approx(1.25e-9, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        tile_post.edge(TIME, wave, 2.0, True, what="a wave that never gets there")


@pytest.mark.parametrize("order", [(1.6e-9, 1.9e-9), (1.9e-9, 1.6e-9)])
def test_settling_is_the_last_line_in_either_order(order):
    """PRE_N crosses VDD/2 at 1.05 ns; the later of two lines sets the figure."""
    waves = block({"v(bl0)": settling(order[0]), "v(blb1)": settling(order[1])})
    assert tile_post.settle_ns(waves, VDD) == pytest.approx(1.9 - 1.05, abs=2e-3)


def test_line_just_outside_the_band_at_the_window_end_fails():
    """PRE_N rises again at 3 ns; a line 11 mV short of VDD then has not settled."""
    pre = np.interp(TIME, [0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 4e-9], [VDD, VDD, 0, 0, VDD, VDD])
    short = np.where(TIME < 1.1e-9, 0.0, VDD - 0.011)
    assert tile_post.settle_ns(block({"v(bl0)": short}, pre), VDD) == measure.FAIL_MAX
    inside = np.where(TIME < 1.1e-9, 0.0, VDD - 0.009)
    assert tile_post.settle_ns(block({"v(bl0)": inside}, pre), VDD) == pytest.approx(0.05, abs=2e-3)


@pytest.mark.parametrize("order", [(200e-12, 300e-12), (300e-12, 200e-12)])
def test_arc_is_the_slowest_line_in_either_order(order):
    """Lines ramping from 0 V over 500 ps, starting 200 and 300 ps after PRE_N's start:
    the slower's mid-point is 300 + 250 - 50 ps after PRE_N's mid-point; 20 to 80 % takes 300 ps."""
    waves = block({"v(bl0)": ramp(1e-9 + order[0], 500e-12, 0, VDD), "v(bl1)": ramp(1e-9 + order[1], 500e-12, 0, VDD)})
    delay, slew = tile_post.precharge_arc(waves, VDD)
    assert delay == pytest.approx(500e-12, abs=1e-13)
    assert slew == pytest.approx(300e-12, abs=1e-13)
    only = tile_post.precharge_arc(waves, VDD, ["v(bl0)"])
    assert only[0] == pytest.approx(order[0] + 250e-12 - 50e-12, abs=1e-13)


def test_arc_without_a_line_at_zero_fails():
    with pytest.raises(measure.MeasureError, match="no line"):
        tile_post.precharge_arc(block({}), VDD)


def test_arc_of_a_line_that_never_rises_fails():
    with pytest.raises(measure.MeasureError):
        tile_post.precharge_arc(block({"v(bl0)": np.zeros_like(TIME)}), VDD)


def test_charge_over_swing_of_a_known_current():
    """A source that delivers 330 fC while its wave rises through VDD gives 100 fF; charge
    outside the window (before the edge, after the next edge) does not count."""
    wave = np.interp(TIME, [0, 1e-9, 1.1e-9, 2.5e-9, 2.6e-9, 4e-9], [0, 0, VDD, VDD, 0, 0])
    current = np.where((TIME >= 1e-9) & (TIME < 1.33e-9), -1e-3, 0.0)
    current = np.where((TIME >= 0.2e-9) & (TIME < 0.5e-9), -5e-3, current)
    current = np.where(TIME >= 2.5e-9, 7e-3, current)
    waves = {"time": TIME, "v(wl0)": wave, "i(vwl0)": current}
    assert tile_post.charge_ff(waves, "vwl0", "v(wl0)", VDD, 0, 100e-12) == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("diffs", [(0.5, 1.2), (1.2, 0.5)])
def test_read_is_the_least_signed_differential_in_either_order(diffs):
    """Row 0 stores 0 in column 0 (BL falls) and 1 in column 1 (BLB falls); WL[0] crosses
    VDD/2 at 1.05 ns and the lines are sensed 2 ns later."""
    waves = block({"v(bl0)": np.full_like(TIME, VDD - diffs[0]), "v(blb1)": np.full_like(TIME, VDD - diffs[1])})
    waves["v(wl0)"] = ramp(1e-9, 100e-12, 0, VDD)
    assert tile_post.read_diff_mv(waves, VDD, 0, 2e-9) == pytest.approx(1000 * min(diffs))
    # the bit's sign: column 0 read as a 1 gives a negative differential
    waves["v(bl0)"], waves["v(blb0)"] = waves["v(blb0)"], waves["v(bl0)"]
    assert tile_post.read_diff_mv(waves, VDD, 0, 2e-9) == pytest.approx(-1000 * diffs[0])


def test_read_after_the_waves_end_fails():
    waves = block({})
    waves["v(wl0)"] = ramp(3e-9, 100e-12, 0, VDD)
    with pytest.raises(measure.MeasureError, match="end before"):
        tile_post.read_diff_mv(waves, VDD, 0, 2e-9)


def test_leakage_file(tmp_path):
    path = tmp_path / "tile_leak.txt"
    path.write_text(" i(vss)\n 5.614e-09\n")
    assert tile_post.leak_na(path) == pytest.approx(5.614)
    path.write_text(" i(vss)\n 5.614e-09\n 5.7e-09\n")
    with pytest.raises(measure.MeasureError, match="single"):
        tile_post.leak_na(path)
    path.write_text(" i(vss)\n 5.6x4e-09\n")
    with pytest.raises(measure.MeasureError):
        tile_post.leak_na(path)
    with pytest.raises(measure.MeasureError):
        tile_post.leak_na(tmp_path / "none.txt")


def test_waves_without_every_line_fail():
    waves = block({})
    del waves["v(blb1)"]
    with pytest.raises(measure.MeasureError, match="whole set"):
        tile_post.settle_ns(waves, VDD)


def test_post_script_fails_on_a_missing_run(tmp_path, capsys):
    assert tile_post.main(["tile_post.py", str(tmp_path), "3.3"]) == 1
    assert "cannot measure" in capsys.readouterr().err
