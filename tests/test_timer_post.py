"""Tests of benches/timer_post.py, the timer benches' pulse and slack arithmetic."""
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import timer_post  # noqa: E402

VDD = 3.3
STEP = 1e-12
LEVEL = VDD - timer_post.SETTLED_V


def limit(row):
    """(kind, bound) of a locked row of the periphery specification."""
    rows = [r for r in tomllib.loads((ROOT / "signoff" / "grotile_periphery.limits.toml").read_text())["spec"]
            if r["name"] == row]
    assert len(rows) == 1, f"the locked file holds no single row {row}"
    return ("min", rows[0]["min"]) if "min" in rows[0] else ("max", rows[0]["max"])


def holds(row, value):
    kind, bound = limit(row)
    return value >= bound if kind == "min" else value <= bound


def ramp(time, t0, t1, v0, v1):
    """v0 before t0, v1 after t1, a straight line between."""
    return np.interp(time, [t0, t1], [v0, v1])


def waves(fall=0.5e-9, rise=1.5e-9, lines=None, end=3e-9, edge=0.1e-9):
    """A bench's waves: REQ rises at 0.2 ns, PRE_N falls through VDD/2 at fall (a 100 ps
    edge) and rises through it at rise (an edge of the given length), and each bitline
    given as (start volts, time at which it reaches VDD - 10 mV, volts at the end)."""
    time = np.arange(0.0, end + STEP / 2, STEP)
    block = {"time": time, "v(req)": ramp(time, 0.2e-9, 0.3e-9, 0, VDD)}
    pre_n = np.where(time < rise - edge / 2, ramp(time, fall - 0.05e-9, fall + 0.05e-9, VDD, 0),
                     ramp(time, rise - edge / 2, rise + edge / 2, 0, VDD))
    block["v(pre_n)"] = pre_n
    for name, (start, settle, final) in (lines or {"v(bl)": (0.0, 1.0e-9, VDD), "v(blb)": (VDD, 0.9e-9, VDD)}).items():
        if start >= LEVEL:
            # a line that dips when PRE_N falls and climbs back
            wave = np.interp(time, [0, fall, fall + 0.1e-9, settle, settle + 0.1e-9, end],
                             [start, start, VDD - 0.3, LEVEL, final, final])
        else:
            wave = np.interp(time, [0, fall, settle, settle + 0.1e-9, end], [start, start, LEVEL, final, final])
        block[name] = wave
    return block


def test_figures_of_a_plain_run():
    found = timer_post.figures(waves(), VDD)
    assert found["pulse_ns"] == pytest.approx(1.0, abs=1e-6)
    assert found["slack_ps"] == pytest.approx(500.0, abs=0.01)
    assert found["settle_ps"] == pytest.approx(500.0, abs=0.01)


@pytest.mark.parametrize("bl, blb", [(0.9e-9, 1.1e-9), (1.1e-9, 0.9e-9)])
def test_last_bitline_is_picked_in_either_order(bl, blb):
    found = timer_post.figures(waves(lines={"v(bl)": (0.0, bl, VDD), "v(blb)": (VDD, blb, VDD)}), VDD)
    assert found["slack_ps"] == pytest.approx(400.0, abs=0.01)


@pytest.mark.parametrize("late", ["v(bl3)", "v(blb12)"])
def test_last_of_many_bitlines(late):
    lines = {f"v({side}{col})": (0.0, 0.8e-9, VDD) for side in ("bl", "blb") for col in range(16)}
    lines[late] = (0.0, 1.2e-9, VDD)
    assert timer_post.figures(waves(lines=lines), VDD)["slack_ps"] == pytest.approx(300.0, abs=0.01)


def test_line_that_never_dips_counts_from_the_fall():
    block = waves(lines={"v(bl)": (0.0, 1.0e-9, VDD)})
    block["v(blb)"] = np.full_like(block["time"], VDD)
    assert timer_post.figures(block, VDD)["slack_ps"] == pytest.approx(500.0, abs=0.01)


@pytest.mark.parametrize("settle, ok", [(1.4e-9, True), (1.401e-9, False)])
def test_slack_one_step_either_side_of_its_limit(settle, ok):
    """A slack of 100 ps holds timer_slack; 1 ps less does not."""
    found = timer_post.figures(waves(lines={"v(bl)": (0.0, settle, VDD)}), VDD)
    assert holds("timer_slack", round(found["slack_ps"], 6)) is ok
    assert holds("timer_tile_slack", round(found["slack_ps"], 6)) is ok


@pytest.mark.parametrize("rise, ok", [(2.5e-9, True), (2.501e-9, False)])
def test_pulse_one_step_either_side_of_its_limit(rise, ok):
    """A pulse of 2.0 ns holds timer_pulse_max; 1 ps more does not."""
    found = timer_post.figures(waves(rise=rise), VDD)
    assert holds("timer_pulse_max", round(found["pulse_ns"], 6)) is ok


@pytest.mark.parametrize("order", [("v(bl)", "v(blb)"), ("v(blb)", "v(bl)")])
def test_line_that_dips_counts_from_its_last_return(order):
    """One line reaches the level at 0.9 ns, dips 50 mV and is back at 1.45 ns, PRE_N
    rising through VDD/2 at 1.5 ns: 50 ps, not the 600 ps of its first arrival. The
    other line is done at 0.8 ns."""
    block = waves()
    time = block["time"]
    block[order[0]] = np.interp(time, [0, 0.5e-9, 0.9e-9, 1.1e-9, 1.2e-9, 1.45e-9, 1.55e-9, 3e-9],
                                [0.0, 0.0, LEVEL, LEVEL, LEVEL - 0.05, LEVEL, VDD, VDD])
    block[order[1]] = np.interp(time, [0, 0.5e-9, 0.8e-9, 0.9e-9, 3e-9], [0.0, 0.0, LEVEL, VDD, VDD])
    assert timer_post.figures(block, VDD)["slack_ps"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("settle, slack", [(1.307e-9, 193.0), (1.309e-9, measure.FAIL_MIN)])
def test_line_must_be_up_before_pre_n_leaves_its_low_level(settle, slack):
    """With a PRE_N rise of 400 ps, PRE_N crosses 2 % of VDD 192 ps before VDD/2. A line
    at the level 1 ps before that is precharged (193 ps); 1 ps after, it is not, though
    it is 191 ps ahead of VDD/2."""
    found = timer_post.figures(waves(edge=0.4e-9, lines={"v(bl)": (0.0, settle, VDD)}), VDD)
    assert found["slack_ps"] == pytest.approx(slack, abs=0.01)


@pytest.mark.parametrize("order", [("v(bl)", "v(blb)"), ("v(blb)", "v(bl)")])
def test_line_carried_over_the_level_by_the_edge_fails(order):
    """A line that stops 21 mV short, into which PRE_N's rise couples 4 % of its swing
    (130 mV), crosses the level with PRE_N at 8.5 % of VDD: a failing sample, though it
    is over the level 40 ps before PRE_N reaches VDD/2. The other line is done early."""
    block = waves()
    time = block["time"]
    short = np.interp(time, [0, 0.5e-9, 1.2e-9, 3e-9], [0.0, 0.0, VDD - 0.021, VDD - 0.021])
    lifted = np.where(time > 1.2e-9, 0.04 * block["v(pre_n)"], 0.0)
    block[order[0]] = short + lifted
    block[order[1]] = np.interp(time, [0, 0.5e-9, 0.8e-9, 0.9e-9, 3e-9], [0.0, 0.0, LEVEL, VDD, VDD])
    found = timer_post.figures(block, VDD)
    assert found["slack_ps"] == measure.FAIL_MIN and found["pulse_ns"] == pytest.approx(1.0, abs=1e-6)


def test_pre_n_that_never_reaches_its_low_level_fails_the_sample():
    """PRE_N dips to a fifth of VDD only: no line is counted as precharged."""
    block = waves()
    block["v(pre_n)"] = np.maximum(block["v(pre_n)"], 0.2 * VDD)
    assert timer_post.figures(block, VDD)["slack_ps"] == measure.FAIL_MIN


def test_bitline_left_low_fails_the_sample():
    found = timer_post.figures(waves(lines={"v(bl)": (0.0, 1.0e-9, VDD - 0.05)}), VDD)
    assert found["slack_ps"] == measure.FAIL_MIN and not holds("timer_slack", found["slack_ps"])


def test_pulse_that_never_ends_fails_the_sample():
    found = timer_post.figures(waves(rise=4e-9), VDD)
    assert found["pulse_ns"] == measure.FAIL_MAX and found["slack_ps"] == measure.FAIL_MIN


def test_req_rising_twice_cannot_be_measured():
    block = waves()
    block["v(req)"] = np.where(block["time"] > 2.5e-9, 0.0, block["v(req)"]) + np.where(block["time"] > 2.7e-9, VDD, 0)
    with pytest.raises(measure.MeasureError):
        timer_post.figures(block, VDD)


def test_pre_n_that_never_falls_cannot_be_measured():
    block = waves()
    block["v(pre_n)"] = np.full_like(block["time"], VDD)
    with pytest.raises(measure.MeasureError):
        timer_post.figures(block, VDD)


def test_missing_column_cannot_be_measured():
    block = waves()
    del block["v(req)"]
    with pytest.raises(measure.MeasureError):
        timer_post.figures(block, VDD)


def test_no_bitline_cannot_be_measured():
    block = waves()
    del block["v(bl)"], block["v(blb)"]
    with pytest.raises(measure.MeasureError):
        timer_post.figures(block, VDD)


def write(folder, block, stop="tran 3E-09\n"):
    names = list(block)
    rows = np.column_stack([block[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    (folder / "timer_waves.txt").write_text("\n".join(lines) + "\n")
    if stop is not None:
        (folder / "timer_stop.txt").write_text(stop)


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "timer_post.py"), str(folder), str(VDD)],
                          capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    block = waves()
    block = {name: values[::10] for name, values in block.items()}
    write(tmp_path, block)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "pulse_ns = 1" in done.stdout and "slack_ps = 500" in done.stdout


def test_script_fails_without_waves(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1 and "cannot measure" in done.stderr


def test_script_fails_on_garbled_waves(tmp_path):
    (tmp_path / "timer_waves.txt").write_text("time v(req) v(pre_n) v(bl)\n0 0 3.3\n1e-9 0 x 3.3\n")
    done = post(tmp_path)
    assert done.returncode == 1 and "cannot measure" in done.stderr


@pytest.mark.parametrize("stop, code", [("tran 3.00003E-09\n", 0), ("tran 3.0001E-09\n", 1), ("tran 3.2E-09\n", 1)])
def test_script_refuses_waves_short_of_the_stop_time(tmp_path, stop, code):
    """Waves to 3 ns against a deck that stops at 3 ns (printed to six digits), 30 fs
    later, or 100 fs and 200 ps later, as a run cut short would leave them."""
    block = {name: values[::10] for name, values in waves().items()}
    write(tmp_path, block, stop=stop)
    done = post(tmp_path)
    assert done.returncode == code, done.stderr
    assert code == 0 or "short of the deck" in done.stderr


@pytest.mark.parametrize("stop", [None, "", "tran\n", "tran 3E-09 x\n", "tran -3E-09\n", "ramp 3E-09\n",
                                  "tran 3E-09\ntran 3E-09\n"])
def test_script_fails_on_a_missing_or_garbled_stop_time(tmp_path, stop):
    block = {name: values[::10] for name, values in waves().items()}
    write(tmp_path, block, stop=stop)
    done = post(tmp_path)
    assert done.returncode == 1 and "cannot measure" in done.stderr
