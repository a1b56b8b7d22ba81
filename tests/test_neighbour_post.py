"""Tests of the neighbour bench's arithmetic, benches/neighbour_post.py."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import neighbour_waves  # noqa: E402

POST = ROOT / "benches" / "neighbour_post.py"


def post(folder):
    done = subprocess.run([sys.executable, str(POST), str(folder), "3.3"], capture_output=True, text=True)
    return done.returncode, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}, done.stderr


def test_equal_reads_move_nothing(tmp_path):
    """Every line falls at 2 V/ns in both neighbour states: no spread, and 100 mV is
    reached 50 ps after the wordline."""
    neighbour_waves.write(tmp_path / "neighbour_waves.txt")
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert figures["spread_pct"] == pytest.approx(0, abs=0.5) and figures["spread_2ns_pct"] == pytest.approx(0, abs=0.01)
    assert figures["reach_ps"] == pytest.approx(50, abs=1.5) and figures["diff_mv"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("read", [0, 1])
def test_slower_state_either_read(tmp_path, read):
    """Column 5's BLB (it stores 1 in reads 0 and 1) falls 1.25 times slower in one of
    its two neighbour states, either one: at the instant the faster reaches 100 mV the
    slower stands at 80 mV, a spread of 20 %."""
    neighbour_waves.write(tmp_path / "neighbour_waves.txt", slowed={(read, 5, "blb"): 1.25})
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert figures["spread_pct"] == pytest.approx(20, abs=0.5) and figures["diff_mv"] == pytest.approx(80, abs=0.5)


def test_worst_column_and_line(tmp_path):
    """Two victims slowed by 1.1 and 1.25 on different lines and columns: the worst counts,
    whichever comes first in the scan."""
    neighbour_waves.write(tmp_path / "neighbour_waves.txt", slowed={(4, 2, "bl"): 1.25, (0, 9, "blb"): 1.1})
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["spread_pct"] == pytest.approx(20, abs=0.5)
    neighbour_waves.write(tmp_path / "neighbour_waves.txt", slowed={(4, 2, "bl"): 1.1, (0, 9, "blb"): 1.25})
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["spread_pct"] == pytest.approx(20, abs=0.5)


def test_read_that_never_reaches_100_mv_is_a_failing_value(tmp_path):
    """A column whose line falls so slowly that neither state reaches 100 mV gives a
    spread past 10000 % and a delay past 10000 ps."""
    neighbour_waves.write(tmp_path / "neighbour_waves.txt", slowed={(1, 3, "blb"): 1e6, (0, 3, "blb"): 1e6})
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["spread_pct"] >= 10000 and figures["reach_ps"] >= 10000


def test_wordline_without_a_pulse_fails(tmp_path):
    neighbour_waves.write(tmp_path / "neighbour_waves.txt", drop_wl=3)
    code, _, err = post(tmp_path)
    assert code == 1 and "wl3 rises 0 times" in err


def test_waves_cut_short_fail(tmp_path):
    neighbour_waves.write(tmp_path / "neighbour_waves.txt", end=26e-9)
    code, _, err = post(tmp_path)
    assert code == 1 and "cannot measure" in err


@pytest.mark.parametrize("text", ["", "time v(bl0)\n0 x\n", "time\n"])
def test_garbled_or_missing_file_fails(tmp_path, text):
    (tmp_path / "neighbour_waves.txt").write_text(text)
    code, _, err = post(tmp_path)
    assert code == 1 and "cannot measure" in err


def test_no_file_fails(tmp_path):
    code, _, err = post(tmp_path)
    assert code == 1 and "cannot measure" in err
