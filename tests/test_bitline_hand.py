"""The bitline bench's early discharge against C_BL x 0.2 V / I_read, at tt."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice_run  # noqa: E402

BETAS = ("10", "15", "20")
DROP = 0.2  # V of BL drop timed
SINK = 10e-6  # A drawn from BL to measure its capacitance
BOUND = 1.4  # hand against simulation, either way
EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def netlists():
    """The extracted columns and bitcells."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    cells = [f"grotile_column_32_b{beta}" for beta in BETAS] + [f"grotile_bitcell_b{beta}" for beta in BETAS]
    done = subprocess.run(["signoff", "extract", "signoff/grotile.toml", *cells], cwd=ROOT, capture_output=True,
                          text=True)
    paths = {cell: EXTRACTED / f"{cell}.spice" for cell in cells}
    assert done.returncode == 0 and all(p.is_file() for p in paths.values()), done.stdout[-1500:] + done.stderr[-1500:]
    return paths


def bench_body(wordline=True, sink=False):
    """The bitline deck without its title and .end, writing the wordline and bitline
    waves to waves.txt; its wordline held low when not wordline, and a current sink
    on each BL from the wordline's instant when sink."""
    text = (ROOT / "benches" / "bitline.spice").read_text()
    body = text.split("\n", 1)[1].replace("$ROOT", str(ROOT))
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    waves = " ".join(f"v(bl{beta})" for beta in BETAS)
    body, count = re.subn(r"^run$", f"run\nset wr_singlescale\nset wr_vecnames\nwrdata waves.txt v(wl) {waves}", body,
                          flags=re.M)
    assert count == 1, "bitline.spice: no single run in its control section"
    if not wordline:
        body, count = re.subn(r"^Vwl wl 0 pwl\(.*\)$", "Vwl wl 0 0", body, flags=re.M)
        assert count == 1, "bitline.spice: no single wordline source"
    else:
        # The hand figure takes the full read current from the wordline's crossing on, so the
        # wordline rises in t_fast here and not over the driver's ramp of the bench.
        body, count = re.subn(r"^(Vwl wl 0 pwl\(.*)\bt_wl_rise\b", r"\1t_fast", body, flags=re.M)
        assert count == 1, "bitline.spice: no single wordline ramp of t_wl_rise"
    if sink:
        body += "\n" + "\n".join(f"Isink{beta} bl{beta} 0 pwl(0 0 {{t_wl}} 0 {{t_wl + 1p}} {SINK})" for beta in BETAS)
    return body


def crossing(time, wave, level, falling):
    """The first time a wave crosses a level, interpolated; ValueError when it never does."""
    side = wave <= level if falling else wave >= level
    index = np.nonzero(side)[0]
    if not len(index) or index[0] == 0:
        raise ValueError(f"the wave never crosses {level} V")
    i = index[0]
    share = (level - wave[i - 1]) / (wave[i] - wave[i - 1])
    return float(time[i - 1] + share * (time[i] - time[i - 1]))


def wiring_ff(netlist):
    """The extracted capacitance on BL[0], in fF (C elements only)."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and "BL[0]" in words[1:3]:
            total += float(words[3]) * 1e15
    return total


@pytest.fixture(scope="module")
def figures(netlists, tmp_path_factory):
    """{beta: (t200 simulated, C_BL, I_read, wiring fF)} at tt."""
    folder = tmp_path_factory.mktemp("bitline")
    columns = [netlists[f"grotile_column_32_b{beta}"] for beta in BETAS]
    spice_run.run(bench_body(), folder / "read", "tt", includes=columns)
    read = measure.read_blocks(folder / "read" / "waves.txt")[0]
    spice_run.run(bench_body(wordline=False, sink=True), folder / "charge", "tt", includes=columns)
    charge = measure.read_blocks(folder / "charge" / "waves.txt")[0]
    vdd = 3.3
    found = {}
    for beta in BETAS:
        time, wordline, bitline = read["time"], read["v(wl)"], read[f"v(bl{beta})"]
        start = crossing(time, wordline, vdd / 2, falling=False)
        level = float(np.interp(start, time, bitline)) - DROP
        simulated = crossing(time, bitline, level, falling=True) - start
        time, bitline = charge["time"], charge[f"v(bl{beta})"]
        window = crossing(time, bitline, vdd - 0.05 - DROP, True) - crossing(time, bitline, vdd - 0.05, True)
        cell = (f"X1 bl blb wl q qb vdd 0 grotile_bitcell_b{beta}\nVdd vdd 0 {{vdd}}\nVbl bl 0 {{vdd - {DROP / 2}}}\n"
                f"Vblb blb 0 {{vdd}}\nVwl wl 0 {{vdd}}\n.nodeset v(q)=0 v(qb)={{vdd}}\n"
                ".control\nop\nlet i_read = -i(vbl)\nlet q_held = v(q)\nprint i_read\nprint q_held\n.endc")
        current = spice_run.values(spice_run.run(cell, folder / f"cell{beta}", "tt",
                                                 includes=[netlists[f"grotile_bitcell_b{beta}"]]))
        assert current["q_held"] < 1.0, f"b{beta}: the selected cell did not hold Q = 0 ({current})"
        found[beta] = (simulated, SINK * window / DROP, current["i_read"], wiring_ff(netlists[f"grotile_column_32_b{beta}"]))
    return found


@pytest.mark.parametrize("beta", BETAS)
def test_first_200_mv_against_hand(beta, figures):
    """From the wordline crossing VDD/2 to BL 200 mV below its level then, against
    C_BL x 0.2 V / I_read: C_BL from a 10 uA sink on the column's BL (precharge off, no
    wordline) over 200 mV from VDD - 50 mV, below the kick of PRE_N's rising edge, and
    I_read the selected cell's current into BL at VDD - 0.1 V (DC, WL at VDD, Q = 0)."""
    simulated, capacitance, current, wiring = figures[beta]
    hand = capacitance * DROP / current
    ratio = max(hand / simulated, simulated / hand)
    print(f"\nb{beta} at tt: C_BL {capacitance * 1e15:.2f} fF (wiring {wiring:.2f} fF), I_read {current * 1e6:.2f} uA, "
          f"hand {hand * 1e12:.1f} ps, simulated {simulated * 1e12:.1f} ps, ratio {ratio:.3f} (bound {BOUND})")
    assert current > 0 and capacitance > 0
    assert ratio <= BOUND, f"b{beta}: hand {hand:.4g} s against simulated {simulated:.4g} s"


def test_read_current_falls_with_beta(figures):
    """A narrower access device reads with less current: b10 > b15 > b20."""
    currents = [figures[beta][2] for beta in BETAS]
    assert currents[0] > currents[1] > currents[2], currents


def test_wiring_of_garbled_netlist_fails(tmp_path):
    """A capacitor line whose value is not a number stops the sum."""
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt x BL[0]\nC1 BL[0] VSS 1.2x3f\n.ends\n")
    with pytest.raises(ValueError):
        wiring_ff(bad)


@pytest.mark.parametrize("falling", [True, False])
def test_crossing_in_both_senses(falling):
    """A ramp from 0 to 1 V over 1 s crosses 0.25 V at 0.25 s; the same ramp reversed
    crosses it at 0.75 s; a level never reached is an error."""
    time = np.linspace(0.0, 1.0, 11)
    wave = 1.0 - time if falling else time
    assert crossing(time, wave, 0.25, falling) == pytest.approx(0.75 if falling else 0.25)
    assert crossing(time, wave, 0.95 if falling else 0.05, falling) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        crossing(time, wave, 1.5 if not falling else -0.5, falling)
