"""Tests of the sense amplifier's read probe: its deck, its checks of DOUT and its refusals."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "probes"))
sys.path.insert(0, str(ROOT / "benches"))
import sense_read  # noqa: E402
import spice_run  # noqa: E402


def test_deck_measures_a_one_after_a_zero_and_a_zero_after_a_one():
    """DOUT starts at 0, so its second rise ends the fourth read (a 1 after a 0) and its
    second fall the fifth (a 0 after a 1); each is timed from that read's SAE edge."""
    deck = sense_read.read_body(Path("/x/grotile_sense.spice"))
    assert sense_read.READS[2:5] == [0, 1, 0]
    assert re.search(r"t_one trig v\(sae\) val=\{vdd / 2\} rise=4 targ v\(dout\) val=\{vdd / 2\} rise=2", deck)
    assert re.search(r"t_zero trig v\(sae\) val=\{vdd / 2\} rise=5 targ v\(dout\) val=\{vdd / 2\} fall=2", deck)
    assert ".ic v(xsense.xb)={vdd} v(xsense.xa)=0 v(dout)=0" in deck


@pytest.mark.parametrize("levels, wrong", [
    ([1.64, 1.66, 1.64, 1.66, 1.64], []),
    ([1.66, 1.66, 1.64, 1.66, 1.64], [0]),
    ([1.64, 1.64, 1.64, 1.66, 1.66], [1, 4]),
])
def test_wrong_dout_is_found_just_past_half_vdd(levels, wrong):
    assert sense_read.wrong_reads(levels) == wrong


@pytest.mark.parametrize("output", ["", "t_one = \n", "t_onex = 1e-9\n", "t_one failed!\n"])
def test_a_missing_or_garbled_figure_fails(output):
    with pytest.raises(spice_run.RunError):
        sense_read.value(output, "t_one")


def test_a_figure_is_read():
    assert sense_read.value("  x\nt_one               =  8.21e-10 targ=  1.5e-08\n", "t_one") == pytest.approx(8.21e-10)


def test_a_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "probes" / "sense_read.py"),
                           "--netlist", str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no extracted netlist" in done.stderr
