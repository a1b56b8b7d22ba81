"""Tests of benches/sense_post.py, the sense bench's offset, kickback and standby arithmetic."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import sense_runs  # noqa: E402

POST = ROOT / "benches" / "sense_post.py"
FAIL = 10000


def post(folder):
    done = subprocess.run([sys.executable, str(POST), str(folder), "3.3"], capture_output=True, text=True)
    return done.returncode, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}, done.stderr


def limit(row):
    rows = [r for r in tomllib.loads((ROOT / "signoff" / "grotile_periphery.limits.toml").read_text())["spec"]
            if r["name"] == row]
    assert len(rows) == 1, f"the locked file holds no single row {row}"
    return rows[0].get("min"), rows[0].get("max")


def holds(row, value):
    low, high = limit(row)
    return (low is None or value >= low) and (high is None or value <= high)


def test_every_figure_of_a_clean_run(tmp_path):
    """An offset of 2.5 mV, lines moving 30 and 20 mV, DOUT crossing 500 ps after SAE,
    90 and 80 pA out of VSS."""
    sense_runs.write(tmp_path)
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert figures == pytest.approx({"offset_mv": 2.5, "kickback_mv": 30.0, "decision_ps": 500.0,
                                     "standby_na": 0.09}, abs=0.01)


@pytest.mark.parametrize("offset, figure", [(-0.0413, -41.5), (0.0, 0.5), (0.0206, 20.5), (0.1275, 127.5)])
def test_offset_is_the_middle_of_the_last_bracket(tmp_path, offset, figure):
    sense_runs.write(tmp_path, offset=offset)
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["offset_mv"] == pytest.approx(figure)


@pytest.mark.parametrize("offset, ok", [(0.0495, True), (0.0505, False), (-0.0495, True), (-0.0505, False)])
def test_offset_either_side_of_its_limits(tmp_path, offset, ok):
    """Brackets of 49..50 mV and 50..51 mV against +50 mV, -50..-49 mV and -51..-50 mV
    against -50 mV (the amplifier's true offset inside each)."""
    sense_runs.write(tmp_path, offset=offset)
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert (holds("sense_offset_high", figures["offset_mv"]) and holds("sense_offset_low", figures["offset_mv"])) is ok


@pytest.mark.parametrize("offset, figure", [(0.2, FAIL), (-0.2, -FAIL)])
def test_offset_beyond_the_search_fails_the_sample(tmp_path, offset, figure):
    """An amplifier that reads 1 at -128 mV or 0 at +128 mV: a failing value of its sign."""
    sense_runs.write(tmp_path, offset=offset)
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["offset_mv"] == figure


@pytest.mark.parametrize("moves, figure", [((0.03, 0.02), 30), ((0.02, 0.03), 30), ((0.099, 0.0), 99),
                                           ((0.0, 0.101), 101)])
def test_kickback_takes_the_line_that_moves_most(tmp_path, moves, figure):
    sense_runs.write(tmp_path, kicks=[sense_runs.kick_wave(0.1, moves), sense_runs.kick_wave(-0.1, (0.01, 0.01))])
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["kickback_mv"] == pytest.approx(figure, abs=0.01)
    assert holds("sense_kickback", round(figures["kickback_mv"], 6)) is (figure <= 100)


@pytest.mark.parametrize("order", [0, 1])
def test_kickback_and_decision_take_the_worse_firing(tmp_path, order):
    waves = [sense_runs.kick_wave(0.1, (0.05, 0.0), decision=0.6e-9), sense_runs.kick_wave(-0.1, (0.02, 0.0))]
    if order:
        waves = [sense_runs.kick_wave(0.1, (0.02, 0.0)), sense_runs.kick_wave(-0.1, (0.05, 0.0), decision=0.6e-9)]
    sense_runs.write(tmp_path, kicks=waves)
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["kickback_mv"] == pytest.approx(50) and figures["decision_ps"] == pytest.approx(600)


def test_a_move_after_dout_settles_does_not_count(tmp_path):
    """A 300 mV step on BL 100 ps after DOUT has settled is not kickback."""
    wave = sense_runs.kick_wave(0.1)
    wave["v(bl)"] = wave["v(bl)"] + np.where(wave["time"] > 3.45e-9 + 0.6e-9, 0.3, 0.0)
    sense_runs.write(tmp_path, kicks=[wave, sense_runs.kick_wave(-0.1)])
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["kickback_mv"] == pytest.approx(30)


@pytest.mark.parametrize("currents", [(90e-12, 201e-12), (201e-12, 90e-12)])
def test_standby_takes_the_larger_state(tmp_path, currents):
    sense_runs.write(tmp_path, idle=sense_runs.standby(currents))
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["standby_na"] == pytest.approx(0.201)
    assert not holds("sense_standby", figures["standby_na"])
    assert holds("sense_standby", 0.199)


@pytest.mark.parametrize("douts", [(3.3, 3.3), (0.0, 0.0), (1.65, 0.0)])
def test_standby_needs_dout_holding_each_value(tmp_path, douts):
    sense_runs.write(tmp_path, idle=sense_runs.standby(douts=douts))
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and "cannot measure" in err


def test_firing_that_never_resolves_is_refused(tmp_path):
    sense_runs.write(tmp_path, kicks=[sense_runs.kick_wave(0.1, settle=False), sense_runs.kick_wave(-0.1)])
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and "never resolved" in err


@pytest.mark.parametrize("order", [0, 1])
def test_a_wrong_read_fails_the_sample(tmp_path, order):
    """An amplifier whose offset exceeds 100 mV reads one of the kickback firings wrong:
    DOUT stays on its rail, and both figures are failing values, not a refusal."""
    waves = [sense_runs.kick_wave(0.1, settle="wrong"), sense_runs.kick_wave(-0.1)]
    sense_runs.write(tmp_path, kicks=waves[::-1] if order else waves)
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert figures["kickback_mv"] == FAIL and figures["decision_ps"] == FAIL and figures["offset_mv"] == 2.5


@pytest.mark.parametrize("row, column, value", [(4, "second", 1.65), (6, "first", 3.3), (0, "second", 1.0)])
def test_search_firing_between_the_rails_or_no_complement_is_refused(tmp_path, row, column, value):
    searched = sense_runs.search(0.0025)
    searched[column][row] = value
    sense_runs.write(tmp_path, searched=searched)
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and "cannot measure" in err


def test_search_that_does_not_follow_the_bisection_is_refused(tmp_path):
    searched = sense_runs.search(0.0025)
    searched["trial"][5] += 0.004
    sense_runs.write(tmp_path, searched=searched)
    code, figures, err = post(tmp_path)
    assert code == 1 and "bisection" in err


def test_search_with_a_halving_missing_is_refused(tmp_path):
    sense_runs.write(tmp_path, searched=sense_runs.search(0.0025, halvings=7))
    code, figures, err = post(tmp_path)
    assert code == 1 and "firings" in err


def test_lines_not_100_mv_apart_are_refused(tmp_path):
    sense_runs.write(tmp_path, kicks=[sense_runs.kick_wave(0.05), sense_runs.kick_wave(-0.1)])
    code, figures, err = post(tmp_path)
    assert code == 1 and "apart" in err


@pytest.mark.parametrize("stop", ["tran 5.10006E-09\n", "tran 6E-09\n"])
def test_waves_short_of_the_stop_time_are_refused(tmp_path, stop):
    sense_runs.write(tmp_path, stop=stop)
    code, figures, err = post(tmp_path)
    assert code == 1 and "short of the deck" in err


def test_waves_within_the_printed_stop_time_pass(tmp_path):
    sense_runs.write(tmp_path, stop="tran 5.10004E-09\n")
    code, _, err = post(tmp_path)
    assert code == 0, err


@pytest.mark.parametrize("name", ["sense_offset.txt", "sense_kick.txt", "sense_standby.txt", "sense_stop.txt"])
def test_missing_file_fails(tmp_path, name):
    sense_runs.write(tmp_path, skip=(name,))
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and name in err


def test_garbled_line_fails(tmp_path):
    sense_runs.write(tmp_path)
    path = tmp_path / "sense_kick.txt"
    lines = path.read_text().splitlines()
    lines[30] = lines[30][:20] + " x " + lines[30][20:]
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and "cannot measure" in err


def test_one_kickback_wave_only_fails(tmp_path):
    sense_runs.write(tmp_path, kicks=[sense_runs.kick_wave(0.1)])
    code, figures, err = post(tmp_path)
    assert code == 1 and "not 2" in err
