"""Hand checks of the standby leakage at tt, 85 degC, 3.3 V, without mismatch.

1. The off current of one nfet_g5v0d10v5 and one pfet_g5v0d10v5 (W 0.84, L 0.8, |Vds|
   3.3 V) from the subthreshold formula Ioff = I0 * exp(-Vt / (n kT/q)), with n from two
   points of a DC sweep of Vgs, Vt from the model and I0 the current at Vgs = Vt, against
   the simulated drain current at Vgs = 0.
2. The cell bench's leak_b10_pa, leak_b15_pa and leak_b20_pa against the sum of the off
   devices of a cell holding Q = 1 (PD_L, PU_R and AX_R), each simulated alone.

Where the model's Vt lies above the exponential region (the local n at Vt more than 5 %
from the two-point n), I0 is the exponential fit's current at Vt, and the formula is then
the fit carried down to Vgs = 0; the message says which I0 was used.

Decks: tests/cases/leak_nfet_sweep.spice, leak_pfet_sweep.spice, leak_off_devices.spice.
"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import spice_run  # noqa: E402

CORNER, TEMP, VDD = "tt", 85, 3.3
KT_Q = 1.380649e-23 * (273.15 + TEMP) / 1.602176634e-19  # 30.86 mV at 358.15 K
V1, V2 = 0.15, 0.30  # |Vgs| of the two points that give n
STEP = 0.025  # |Vgs| step of the local slope around a point
EXPONENTIAL = 0.05  # local n within 5 % of the two-point n: the current is exponential there
HAND_BOUND = 1.5  # formula against simulation, either way
SUM_BOUND = 1.3  # bench against the sum of the off devices, either way
ACCESS_W = {"10": 0.84, "15": 0.56, "20": 0.42}


def sweep(deck, folder):
    """Run a single-device deck: (|Vgs|, drain current, model Vth magnitude, channel Id at Vgs = 0)."""
    found = spice_run.values(spice_run.run((CASES / deck).read_text(), folder, corner=CORNER, temp=TEMP, vdd=VDD))
    data = np.loadtxt(Path(folder) / "sweep.txt", skiprows=1)
    assert data.ndim == 2 and len(data) > 100, f"{deck}: sweep.txt holds {data.shape} values"
    return data[:, 0], data[:, 1], abs(found["vth"]), found["id_channel"]


def current(v, i, at):
    """The simulated current at |Vgs| = at, interpolated in log(I)."""
    return float(np.exp(np.interp(at, v, np.log(i))))


def local_n(v, i, at):
    """The slope factor from the points STEP either side of at (at >= STEP)."""
    return 2 * STEP / (KT_Q * math.log(current(v, i, at + STEP) / current(v, i, at - STEP)))


def hand(v, i, vt):
    """The hand figures of one device: n from V1 and V2, I0 at Vt, the formula at Vgs = 0."""
    i1, i2 = current(v, i, V1), current(v, i, V2)
    n = (V2 - V1) / (KT_Q * math.log(i2 / i1))
    exponential = {at: local_n(v, i, at) for at in (V1, V2, vt)}
    i0_sim = current(v, i, vt)
    i0_fit = i1 * math.exp((vt - V1) / (n * KT_Q))
    vt_inside = abs(exponential[vt] / n - 1) <= EXPONENTIAL
    i0 = i0_sim if vt_inside else i0_fit
    formula = i0 * math.exp(-vt / (n * KT_Q))
    simulated = float(i[0])
    return dict(n=n, local=exponential, vt=vt, i0=i0, i0_sim=i0_sim, i0_fit=i0_fit,
                i0_from="simulated current at Vgs = Vt" if vt_inside
                else "exponential fit through V1 at Vt (Vt lies above the exponential region)",
                formula=formula, simulated=simulated, ratio=max(formula / simulated, simulated / formula))


def report(name, h, id_channel):
    local = ", ".join(f"n({at:.3f} V) = {value:.3f}" for at, value in h["local"].items())
    text = (f"{name} at {CORNER}, {TEMP} degC, |Vds| {VDD} V: n = {h['n']:.3f} from |Vgs| {V1} and {V2} V "
            f"(local {local}); Vt = {h['vt']:.4f} V; I0 = {h['i0']:.4g} A, the {h['i0_from']} "
            f"(simulated {h['i0_sim']:.4g} A, fit {h['i0_fit']:.4g} A); "
            f"Ioff by hand = {h['formula']:.4g} A, simulated drain current at Vgs = 0: {h['simulated']:.4g} A "
            f"(channel Id {id_channel:.4g} A); ratio {h['ratio']:.3f} (bound {HAND_BOUND})")
    print("\n" + text)
    return text


def check_hand(name, deck, folder):
    v, i, vt, id_channel = sweep(deck, folder)
    h = hand(v, i, vt)
    text = report(name, h, id_channel)
    for at in (V1, V2):
        assert abs(h["local"][at] / h["n"] - 1) <= EXPONENTIAL, f"not exponential at {at} V: {text}"
    assert h["ratio"] <= HAND_BOUND, text


def test_nfet_off_current_by_hand(tmp_path):
    """nfet_g5v0d10v5 W 0.84 L 0.8, Vds 3.3 V: Ioff = I0 exp(-Vt / (n kT/q)) within 1.5 of the simulation."""
    check_hand("nfet_g5v0d10v5 W 0.84 L 0.8", "leak_nfet_sweep.spice", tmp_path / "nfet")


def test_pfet_off_current_by_hand(tmp_path):
    """pfet_g5v0d10v5 W 0.84 L 0.8, |Vds| 3.3 V, gate down from 3.3 V: the same formula within 1.5."""
    check_hand("pfet_g5v0d10v5 W 0.84 L 0.8", "leak_pfet_sweep.spice", tmp_path / "pfet")


@pytest.fixture(scope="module")
def off_devices(tmp_path_factory):
    """The off currents in A of PD_L, PU_R and AX_R (per access width) of a cell holding Q = 1."""
    return spice_run.values(spice_run.run((CASES / "leak_off_devices.spice").read_text(),
                                          tmp_path_factory.mktemp("off") / "run", corner=CORNER, temp=TEMP, vdd=VDD))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The cell bench's figures at tt on the schematic netlists, without mismatch."""
    out = tmp_path_factory.mktemp("cell") / "signoff"
    done = subprocess.run(["signoff", "sim", "signoff/grotile.toml", "cell", "--corner", CORNER, "--schematic",
                           "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    line = next((row for row in done.stdout.splitlines() if row.startswith(f"cell {CORNER}:")), None)
    assert done.returncode == 0 and line, f"signoff sim failed (exit {done.returncode}):\n{done.stdout}\n{done.stderr}"
    return {name.strip(): float(value) for name, value in
            (item.split("=") for item in line.split(":", 1)[1].split(","))}


@pytest.mark.parametrize("cell", ["10", "15", "20"])
def test_cell_leakage_is_sum_of_off_devices(cell, off_devices, request):
    """leak_b{cell}_pa within 1.3 of PD_L + PU_R + AX_R simulated alone (state Q = 1; both
    states are equal in the schematic without mismatch). Fails when signoff is missing."""
    assert shutil.which("signoff"), "signoff is not on PATH: the cell bench cannot run"
    bench = request.getfixturevalue("bench")
    netlist = (ROOT / "build" / "netlist" / f"grotile_bitcell_b{cell}.spice").read_text()
    widths = {name: float(w) for name, w in re.findall(r"^(XM\w+) .* W=([\d.]+)", netlist, re.M)}
    expected = {"XMPDL": 0.84, "XMPUR": 0.84, "XMAXR": ACCESS_W[cell]}
    assert all(widths.get(name) == w for name, w in expected.items()), \
        f"grotile_bitcell_b{cell}: widths {widths}, the off-device deck assumes {expected}"
    parts = {"PD_L": off_devices["i_pd"], "PU_R": off_devices["i_pu"], "AX_R": off_devices[f"i_ax{cell}"]}
    total = sum(parts.values()) * 1e12
    figure = bench[f"leak_b{cell}_pa"]
    ratio = max(figure / total, total / figure)
    text = (f"b{cell}: " + ", ".join(f"{name} {value * 1e12:.4g} pA" for name, value in parts.items())
            + f"; sum {total:.4g} pA; bench leak_b{cell}_pa {figure:.4g} pA; ratio {ratio:.3f} (bound {SUM_BOUND})")
    print("\n" + text)
    assert figure > 0 and ratio <= SUM_BOUND, text
