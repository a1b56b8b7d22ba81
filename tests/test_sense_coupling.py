"""Tests of the sense amplifier's coupling probe: its pairs, its limits and its refusals."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "probes"))
import sense_coupling  # noqa: E402

DEVICES = "X0 s sb t vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n" \
          "X1 sn sbn snn sbnn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n" \
          "X2 xa xb dout vdd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n" \
          "X3 sae bl blb vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"


def judged(lines):
    caps, nets = sense_coupling.couplings(DEVICES + "\n".join(lines))
    return {net: balanced for net, _, _, _, balanced in sense_coupling.rows(caps, nets)}


@pytest.mark.parametrize("into_s, into_sb, balanced", [
    ("0.3e-15", "0.3099e-15", True),
    ("0.3e-15", "0.3101e-15", False),
    ("0.3101e-15", "0.3e-15", False),
    ("0.6e-15", "0.6185e-15", True),
    ("0.6e-15", "0.6190e-15", False),
    ("0.6190e-15", "0.6e-15", False),
])
def test_a_pair_is_balanced_within_10_af_or_3_percent(into_s, into_sb, balanced):
    """0.0099 fF apart passes on the 10 aF rule, 0.0101 fails (3.3 % apart); 2.99 % apart
    passes on the share, 3.07 % fails; either side may be the larger."""
    assert judged([f"C0 SAE s {into_s}", f"C1 SAE sb {into_sb}"])["sae"] is balanced


def test_a_net_pairs_with_its_mirror_image():
    """XA into S pairs with XB into SB, XB into S with XA into SB."""
    found = judged(["C0 xa s 0.11f", "C1 xb sb 0.11f", "C2 xb s 0.07f", "C3 xa sb 0.09f"])
    assert found["xa"] is True and found["xb"] is False


def test_values_in_either_notation_and_repeated_pairs_add():
    caps, _ = sense_coupling.couplings("C0 T S 1.5e-16\nC1 s t 0.1f\nCw2 s sb 700a\n")
    assert caps[frozenset(("t", "s"))] == pytest.approx(0.25)
    assert caps[frozenset(("s", "sb"))] == pytest.approx(0.7)


@pytest.mark.parametrize("text, says", [
    ("C0 s sb abc\n", "unread capacitor"),
    ("C0 s sb\n", "unread capacitor"),
    ("C0 s sb 1e-16 2\n" + DEVICES.replace("sae", "sa"), "no net sae"),
    (DEVICES, "no capacitor on S or SB"),
])
def test_a_garbled_or_short_netlist_fails(text, says):
    with pytest.raises(sense_coupling.NetlistError, match=says):
        caps, nets = sense_coupling.couplings(text)
        sense_coupling.rows(caps, nets)


def test_an_unbalanced_netlist_fails_and_a_balanced_one_passes(tmp_path):
    netlist = tmp_path / "sense.spice"
    run = [sys.executable, str(ROOT / "benches" / "probes" / "sense_coupling.py"), "--netlist", str(netlist)]
    netlist.write_text(DEVICES + "C0 SAE s 0.3f\nC1 SAE sb 0.4f\n")
    done = subprocess.run(run, capture_output=True, text=True)
    assert done.returncode != 0 and "unbalanced: sae" in done.stderr
    netlist.write_text(DEVICES + "C0 SAE s 0.3f\nC1 SAE sb 0.305f\n")
    done = subprocess.run(run, capture_output=True, text=True)
    assert done.returncode == 0 and "SAE-S" in done.stdout


def test_a_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "probes" / "sense_coupling.py"),
                           "--netlist", str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no extracted netlist" in done.stderr
