"""Tests of the bias bench's arithmetic, benches/bias_post.py."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import bias_runs  # noqa: E402

POST = ROOT / "benches" / "bias_post.py"
FAIL = 10000


def post(folder):
    done = subprocess.run([sys.executable, str(POST), str(folder), "3.3"], capture_output=True, text=True)
    return done.returncode, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}, done.stderr


def test_every_figure_of_a_clean_run(tmp_path):
    """Outputs of 0.9 and 1.1 uA, 2 % and 1 % over the sweep, both risen linearly in 1 us
    after EN and after the ramp's 3.0 V: every figure as built in."""
    bias_runs.write(tmp_path, iout=(0.9e-6, 1.1e-6), idd=2.8e-6, standby=4e-11, line=(0.02, 0.01))
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert figures["iout_min_ua"] == pytest.approx(0.9) and figures["iout_max_ua"] == pytest.approx(1.1)
    assert figures["line_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["active_ua"] == pytest.approx(2.8) and figures["standby_na"] == pytest.approx(0.04)
    # the linear rise enters the 5 % band at 95 % of its time
    assert figures["startup_us"] == pytest.approx(0.95, abs=0.006)
    assert figures["startup_ramp_us"] == pytest.approx(0.95, abs=0.006)
    # 0.95 us after the 3.0 V crossing (9.09 us) the ramp has ended at 3.3 V
    assert figures["ramp_settled_v"] == pytest.approx(3.3, abs=0.003)


@pytest.mark.parametrize("iout", [(0.8e-6, 1.2e-6), (1.2e-6, 0.8e-6)])
def test_least_and_greatest_output_either_order(tmp_path, iout):
    bias_runs.write(tmp_path, iout=iout)
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["iout_min_ua"] == pytest.approx(0.8) and figures["iout_max_ua"] == pytest.approx(1.2)


@pytest.mark.parametrize("line", [(0.03, 0.01), (0.01, 0.03), (-0.03, 0.01)])
def test_line_takes_the_output_that_moves_most(tmp_path, line):
    """3 % on either output, rising or falling with the supply, against 1 % on the other."""
    bias_runs.write(tmp_path, line=line)
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["line_pct"] == pytest.approx(3.0, rel=1e-6)


def test_line_needs_the_whole_supply_range(tmp_path):
    """A sweep that stops at 3.55 V does not cover the range and fails."""
    bias_runs.write(tmp_path, sweep=(3.0, 3.55))
    code, _, err = post(tmp_path)
    assert code == 1 and "not 3.0 to 3.6 V" in err


@pytest.mark.parametrize("which", [0, 1])
def test_startup_waits_for_the_later_output(tmp_path, which):
    """One output rises in 1 us, the other in 1.5 us, either one: 0.95 x 1.5 us."""
    slow = [(1e-6, 1.0, ()), (1e-6, 1.0, ())]
    slow[which] = (1.5e-6, 1.0, ())
    bias_runs.write(tmp_path, start=tuple(slow), ramp=tuple(slow))
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["startup_us"] == pytest.approx(1.425, abs=0.006)
    assert figures["startup_ramp_us"] == pytest.approx(1.425, abs=0.006)


@pytest.mark.parametrize("factor, settled_us", [(1.051, 3.0), (1.049, 0.95), (0.949, 3.0), (0.951, 0.95)])
def test_band_of_five_per_cent(tmp_path, factor, settled_us):
    """One point at 3 us after EN just outside the 5 % band (above or below) holds the
    start-up until it has passed; just inside, it does not count."""
    bumps = ((bias_runs.EN_CROSS + 3e-6, factor),)
    bias_runs.write(tmp_path, start=((1e-6, 1.0, bumps), (1e-6, 1.0, ())))
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["startup_us"] == pytest.approx(settled_us, abs=0.006)


def test_settled_before_the_ramp_crossing_counts_zero(tmp_path):
    """Outputs that are in their band before VDD reaches 3.0 V and stay there give 0."""
    early = (1e-6, 1.0, (), 3e-6)
    bias_runs.write(tmp_path, ramp=(early, early))
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["startup_ramp_us"] == 0
    # settled 2.05 us before the crossing (3 us early, 95 % of a 1 us rise)
    assert figures["ramp_settled_v"] == pytest.approx(3.0 - 2.05e-6 / 10e-6 * 3.3, abs=0.003)


def test_reference_that_never_starts_fails(tmp_path):
    """Both outputs stay near 0 after EN rises: however flat they are, the start-up is a
    failing value, not 0, and the post script says why."""
    stuck = (1e-6, 1e-6, ())
    bias_runs.write(tmp_path, start=(stuck, stuck))
    code, figures, err = post(tmp_path)
    assert code == 0 and figures["startup_us"] >= FAIL and "ends at" in err
    assert figures["startup_ramp_us"] == pytest.approx(0.95, abs=0.006)


@pytest.mark.parametrize("fraction, fails", [(0.949, True), (0.951, False), (1.049, False), (1.051, True)])
def test_final_value_against_the_operating_point(tmp_path, fraction, fails):
    """An output that ends more than 5 % away from its settled operating point has not
    started (or is still moving); within 5 % it has."""
    end = (1e-6, fraction, ())
    bias_runs.write(tmp_path, start=(end, (1e-6, 1.0, ())))
    code, figures, _ = post(tmp_path)
    assert code == 0 and (figures["startup_us"] >= FAIL) == fails


@pytest.mark.parametrize("iout, fails", [(0.099e-6, True), (0.101e-6, False)])
def test_floor_of_a_tenth_of_the_nominal(tmp_path, iout, fails):
    """An output whose operating point and final value are both under 0.1 uA has not
    started, even though it ends where its operating point is."""
    bias_runs.write(tmp_path, iout=(iout, 1e-6))
    code, figures, _ = post(tmp_path)
    assert code == 0 and (figures["startup_us"] >= FAIL) == fails


def test_output_still_outside_its_band_at_the_end_fails(tmp_path):
    """A rise that lasts past the end of the window: its last point is outside the band."""
    bias_runs.write(tmp_path, start=((12e-6, 1.0, ()), (1e-6, 1.0, ())))
    code, figures, _ = post(tmp_path)
    assert code == 0 and figures["startup_us"] >= FAIL


@pytest.mark.parametrize("name", ["bias_op.txt", "bias_line.txt", "bias_standby.txt", "bias_start.txt",
                                  "bias_ramp.txt"])
def test_missing_file_fails(tmp_path, name):
    bias_runs.write(tmp_path, skip=(name,))
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and "cannot measure" in err and name in err


def test_garbled_line_fails(tmp_path):
    bias_runs.write(tmp_path)
    path = tmp_path / "bias_start.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30] + " x7 " + lines[40][30:]
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and "cannot measure" in err


def test_missing_vector_fails(tmp_path):
    bias_runs.write(tmp_path)
    path = tmp_path / "bias_op.txt"
    path.write_text(path.read_text().replace("iout1", "iout9"))
    code, _, err = post(tmp_path)
    assert code == 1 and "no vector iout1" in err


def test_en_that_never_rises_fails(tmp_path):
    bias_runs.write(tmp_path)
    path = tmp_path / "bias_start.txt"
    import numpy as np
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] = 0.0
    path.write_text(" time v(en) iout0 iout1\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in data) + "\n")
    code, _, err = post(tmp_path)
    assert code == 1 and "never reaches" in err


def test_bad_arguments():
    done = subprocess.run([sys.executable, str(POST), "only-one"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2 and "usage" in done.stderr


def test_outputs_already_on_when_en_rises_fail(tmp_path):
    """Both outputs at 1 uA from t = 0, EN low until 0.2 us: the reference did not start
    from the zero-current state, so the start-up is a failing value, not 0."""
    early = (1e-6, 1.0, (), 2e-6)
    bias_runs.write(tmp_path, start=(early, early))
    code, figures, err = post(tmp_path)
    assert code == 0 and figures["startup_us"] >= FAIL and "already" in err


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("lead, fails", [(0.099e-6, False), (0.101e-6, True)])
def test_floor_when_en_crosses_half_the_supply(tmp_path, which, lead, fails):
    """One output, either one, starts its 1 us rise to 1 uA a little before EN crosses
    VDD/2: at 0.099 uA then it still starts from the floor, at 0.101 uA it does not."""
    outputs = [(1e-6, 1.0, ()), (1e-6, 1.0, ())]
    outputs[which] = (1e-6, 1.0, (), lead)
    bias_runs.write(tmp_path, start=tuple(outputs))
    code, figures, _ = post(tmp_path)
    assert code == 0 and (figures["startup_us"] >= FAIL) == fails


def test_slow_en_edge_is_timed_from_half_the_supply(tmp_path):
    """EN rises over 2 us from 0.2 us, through VDD/2 at 1.2 us and 0.9 VDD at 2.0 us; the
    outputs rise over 1 us from 1.2 us. Timed from VDD/2 the start-up is 0.95 us (from
    0.9 VDD it would be 0.15 us, and the outputs would be off the floor)."""
    bias_runs.write(tmp_path, en_rise=2e-6)
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert figures["startup_us"] == pytest.approx(0.95, abs=0.006)


@pytest.mark.parametrize("ends, stop_text", [
    ((1.5e-6, 16e-6), None),
    ((6.2e-6, 10.385e-6), None),
    ((6.2e-6, 16e-6), "start 6.20007E-06\nramp 1.6E-05\n"),
    ((6.2e-6, 16e-6), "start 6.2E-06\nramp 1.60002E-05\n"),
])
def test_waves_short_of_the_stop_time_fail(tmp_path, ends, stop_text):
    """A start-up run cut at 1.5 us, a ramp run cut at 10.385 us, or either wave ending
    just over the tolerance of six printed digits short of the deck's stop time."""
    bias_runs.write(tmp_path, ends=ends, **({"stops": stop_text} if stop_text else {}))
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and "short of the deck" in err


def test_waves_within_the_printed_stop_time_pass(tmp_path):
    """Stop times printed to six digits just above the waves' ends still pass."""
    bias_runs.write(tmp_path, stops="start 6.20005E-06\nramp 1.60001E-05\n")
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert figures["startup_us"] == pytest.approx(0.95, abs=0.006)


@pytest.mark.parametrize("text", ["", "start 6.2E-06\n", "start 6.2E-06\nramp\n", "start 6.2E-06\nramp x\n",
                                  "start 6.2E-06\nramp 0\n", "start 6.2E-06\nstart 6.2E-06\nramp 1.6E-05\n"])
def test_missing_or_garbled_stop_times_fail(tmp_path, text):
    bias_runs.write(tmp_path, stops=text)
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and "cannot measure" in err


def test_missing_stop_file_fails(tmp_path):
    bias_runs.write(tmp_path, skip=("bias_stop.txt",))
    code, figures, err = post(tmp_path)
    assert code == 1 and not figures and "bias_stop.txt" in err
