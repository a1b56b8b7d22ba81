"""Precharge time of a 32-cell beta-1.0 column, with a hand check at tt."""
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice_run  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
BITCELL, PRECHARGE = "grotile_bitcell_b10", "grotile_precharge"
VDD = 3.3
CELLS = 32
SETTLE = 1e-3  # BL within 1 mV of VDD, as the deck's measure
TOLERANCE = 0.25  # hand against simulation, either way


@pytest.fixture(scope="module")
def netlists():
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(["signoff", "extract", "signoff/grotile.toml", BITCELL, PRECHARGE],
                          cwd=ROOT, capture_output=True, text=True)
    paths = [EXTRACTED / f"{BITCELL}.spice", EXTRACTED / f"{PRECHARGE}.spice"]
    assert done.returncode == 0 and all(p.is_file() for p in paths), done.stdout[-1000:] + done.stderr[-1000:]
    return paths


@pytest.fixture(scope="module")
def transient(netlists, tmp_path_factory):
    """corner -> {figure: value} of benches/precharge.spice, one run a corner."""
    found = {}

    def run(corner):
        if corner not in found:
            body = (ROOT / "benches" / "precharge.spice").read_text().split("\n", 1)[1]
            folder = tmp_path_factory.mktemp(f"precharge_{corner}")
            found[corner] = spice_run.values(spice_run.run(body, folder, corner, vdd=VDD, includes=netlists))
        return found[corner]
    return run


def own_limit(figure):
    """The max of the own row of signoff/crossings.toml that holds FIGURE."""
    rows = [row for row in tomllib.loads((ROOT / "signoff" / "crossings.toml").read_text()).get("spec", [])
            if row["figure"] == figure]
    assert len(rows) == 1 and "max" in rows[0], f"signoff/crossings.toml holds no single max row of {figure}"
    return float(rows[0]["max"])


def within(value, bound):
    """A figure at most its bound, as signoff's max."""
    return value <= bound


def stimulus(name):
    """A time parameter of benches/stimulus.spice, in seconds."""
    text = (ROOT / "benches" / "stimulus.spice").read_text()
    value = re.search(rf"^\.param {name}=(\d+(?:\.\d+)?)n\s*$", text, re.M)
    assert value, f"stimulus.spice names no {name} in ns"
    return float(value[1]) * 1e-9


def column_cells(path):
    """How many bitcells of the beta-1.0 column a deck hangs on bl."""
    return len(re.findall(rf"^X\w+ bl blb .* {BITCELL}\s*$", Path(path).read_text(), re.M | re.I))


def bitline_wiring(path, cell):
    """Farads of the capacitor elements on BL in subcircuit CELL of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no netlist {path}")
    block = re.search(rf"^\.subckt {cell}\b.*?^\.ends", path.read_text(), re.M | re.S | re.I)
    if not block:
        raise ValueError(f"{path} holds no subcircuit {cell}")
    total, count = 0.0, 0
    for line in block[0].splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        nodes = [word.upper() for word in words[1:3]]
        if len(words) != 4 or not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", words[3]) or float(words[3]) <= 0:
            raise ValueError(f"{path}: a capacitor line that is not 'name node node farads': {line!r}")
        if "BL" in nodes and nodes[0] != nodes[1]:
            total += float(words[3])
            count += 1
    if not count:
        raise ValueError(f"{path}: {cell} holds no capacitor on BL")
    return total


def current_table(block, vdd):
    """(gate grid, bitline grid, amperes into BL [gate, bitline]) from the currents deck's
    nested sweep: BL inner, PRE_N outer."""
    bitline, gate = block["v-sweep"], block["v(pre_n)"]
    current = block["i_mp1"] + block["i_mp3"]
    gates, bitlines = np.unique(np.round(gate, 6)), np.unique(np.round(bitline, 6))
    shape = (len(gates), len(bitlines))
    if len(current) != shape[0] * shape[1] or min(shape) < 2:
        raise ValueError(f"{len(current)} points are no full grid of {shape[0]} gates and {shape[1]} bitlines")
    if not (np.allclose(gate.reshape(shape), gates[:, None], atol=1e-6)
            and np.allclose(bitline.reshape(shape), bitlines[None, :], atol=1e-6)):
        raise ValueError("the sweep is not BL inner and PRE_N outer")
    for name, grid in (("gate", gates), ("bitline", bitlines)):
        if abs(grid[0]) > 1e-6 or abs(grid[-1] - vdd) > 1e-6:
            raise ValueError(f"the {name} grid runs from {grid[0]} to {grid[-1]} V, not 0 to {vdd} V")
    return gates, bitlines, current.reshape(shape)


def hand_time(gates, bitlines, current, capacitance, vdd, t_edge, settle=SETTLE, step=0.25e-12, steps=400_000):
    """Seconds from the gate crossing VDD/2 on its fall to BL within SETTLE of VDD, from
    C dV/dt = I(gate, V) with BL starting at 0 and the gate falling linearly from VDD to
    0 in t_edge (0: a step). The current is read from the table as a conductance to VDD
    so that the approach to VDD stays exponential between grid points."""
    below = bitlines < vdd - 1e-6
    conductance = current[:, below] / (vdd - bitlines[below])

    def slope(t, volts):
        gate = vdd * min(max(1 - t / t_edge, 0.0), 1.0) if t_edge > 0 else 0.0
        k = min(max(int(np.searchsorted(gates, gate)) - 1, 0), len(gates) - 2)
        weight = (gate - gates[k]) / (gates[k + 1] - gates[k])
        row = (1 - weight) * conductance[k] + weight * conductance[k + 1]
        return float(np.interp(volts, bitlines[below], row)) * (vdd - volts) / capacitance

    # classical Runge-Kutta, fixed step
    t, volts, target = 0.0, 0.0, vdd - settle
    for _ in range(steps):
        k1 = slope(t, volts)
        k2 = slope(t + step / 2, volts + step / 2 * k1)
        k3 = slope(t + step / 2, volts + step / 2 * k2)
        k4 = slope(t + step, volts + step * k3)
        after = volts + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if after >= target:
            return t + step * (target - volts) / (after - volts) - t_edge / 2
        t, volts = t + step, after
    raise ValueError(f"BL stands at {volts:.4f} V after {steps} steps of {step} s")


def agrees(hand, simulated, tolerance=TOLERANCE):
    return max(hand / simulated, simulated / hand) <= 1 + tolerance


# the corners

@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_bitlines_reach_vdd_in_t_pre(corner, transient):
    figures = transient(corner)
    for name in ("bl_short_mv", "blb_short_mv", "bl_settle"):
        assert name in figures, f"{corner}: the deck printed no {name}: {figures}"
    t_pre = stimulus("t_pre")
    print(f"{corner}: BL {figures['bl_short_mv']:.2e} mV and BLB {figures['blb_short_mv']:.2e} mV below VDD after "
          f"{t_pre * 1e9:g} ns; BL within 1 mV {figures['bl_settle'] * 1e9:.2f} ns after PRE_N crosses VDD/2")
    for name in ("bl_short_mv", "blb_short_mv", "bl_settle"):
        assert within(figures[name], own_limit(f"precharge.{name}")), \
            f"{corner}: {name} is {figures[name]}, past its own limit {own_limit(f'precharge.{name}')}"


def test_settle_limit_is_t_pre():
    assert own_limit("precharge.bl_settle") == pytest.approx(stimulus("t_pre"), rel=1e-9)


@pytest.mark.parametrize("name, value, expected", [("bl_short_mv", 1.0, True), ("bl_short_mv", 1.001, False),
                                                   ("blb_short_mv", 1.0, True), ("blb_short_mv", 1.001, False),
                                                   ("bl_settle", 2.0e-9, True), ("bl_settle", 2.001e-9, False)])
def test_own_limits_one_step_either_side(name, value, expected):
    """The own rows' bound holds as signoff's 'at most'."""
    assert within(value, own_limit(f"precharge.{name}")) is expected


# hand check at tt

def test_settle_time_against_hand(transient, netlists, tmp_path):
    """The time from PRE_N crossing VDD/2 on its fall to BL within 1 mV of VDD at tt, 85
    degC, against C dV/dt = I(PRE_N, V) with C from a constant-current charge of the
    column (precharge off) and I from a DC sweep of the extracted precharge cell with
    BLB held at VDD (MP1 and MP3), PRE_N falling over t_edge as in the deck."""
    for deck in (ROOT / "benches" / "precharge.spice", CASES / "precharge_charge.spice"):
        assert column_cells(deck) == CELLS, f"{deck.name} hangs {column_cells(deck)} bitcells on bl, not {CELLS}"

    # capacitance
    charge = spice_run.values(spice_run.run((CASES / "precharge_charge.spice").read_text(), tmp_path / "charge",
                                            "tt", vdd=VDD, includes=netlists))
    assert "c_bl" in charge, f"the charge deck printed no c_bl: {charge}"
    capacitance = charge["c_bl"]
    wiring = CELLS * bitline_wiring(netlists[0], BITCELL) + bitline_wiring(netlists[1], PRECHARGE)
    assert capacitance > wiring, f"BL holds {capacitance} F in all, less than its wiring {wiring} F"

    # currents
    spice_run.run((CASES / "precharge_currents.spice").read_text(), tmp_path / "currents", "tt", vdd=VDD,
                  includes=netlists)
    block = measure.read_blocks(tmp_path / "currents" / "currents.txt")[0]
    gates, bitlines, current = current_table(block, VDD)
    on = np.isclose(block["v(pre_n)"], 0) & np.isclose(block["v-sweep"], 0)
    last = np.isclose(block["v(pre_n)"], 0) & np.isclose(block["v-sweep"], bitlines[-2])
    resistance = (VDD - bitlines[-2]) / current[0, -2]

    hand = hand_time(gates, bitlines, current, capacitance, VDD, stimulus("t_edge"))
    step = hand_time(gates, bitlines, current, capacitance, VDD, 0.0)
    simulated = transient("tt").get("bl_settle")
    assert simulated, "the tt run printed no bl_settle"
    print(f"tt: C_BL {capacitance * 1e15:.2f} fF = wiring {wiring * 1e15:.2f} fF + devices "
          f"{(capacitance - wiring) * 1e15:.2f} fF; at PRE_N = 0 and BL = 0, MP1 {block['i_mp1'][on][0] * 1e6:.0f} uA "
          f"and MP3 {block['i_mp3'][on][0] * 1e6:.0f} uA; at BL = VDD - {(VDD - bitlines[-2]) * 1e3:.0f} mV, MP1 "
          f"{block['i_mp1'][last][0] * 1e6:.2f} uA and MP3 {block['i_mp3'][last][0] * 1e6:.2f} uA, "
          f"{resistance:.0f} ohm in all")
    print(f"tt: hand {hand * 1e9:.3f} ns (gate as a step at VDD/2: {step * 1e9:.3f} ns), simulated "
          f"{simulated * 1e9:.3f} ns, simulated/hand {simulated / hand:.2f}")
    assert agrees(hand, simulated), f"hand {hand} s and simulated {simulated} s differ by more than {TOLERANCE:.0%}"


# the check's own cases

def test_wiring_sums_the_capacitors_on_bl():
    assert bitline_wiring(CASES / "precharge_wiring.spice", "grotile_sample") == pytest.approx(2.3e-15)
    assert bitline_wiring(CASES / "precharge_wiring.spice", "grotile_other") == pytest.approx(3.2e-15)


@pytest.mark.parametrize("case, cell", [("precharge_wiring_garbled.spice", "grotile_sample"),
                                        ("precharge_wiring_none.spice", "grotile_sample"),
                                        ("precharge_wiring.spice", "grotile_missing"),
                                        ("precharge_wiring_missing.spice", "grotile_sample")])
def test_wiring_fails_on_a_bad_netlist(case, cell):
    with pytest.raises(ValueError):
        bitline_wiring(CASES / case, cell)


def linear_table(vdd=VDD, conductance=1e-4):
    """A conductance to VDD that grows linearly with the gate's fall, full at PRE_N = 0."""
    gates, bitlines = np.linspace(0, vdd, 67), np.linspace(0, vdd, 331)
    return gates, bitlines, conductance * (1 - gates[:, None] / vdd) * (vdd - bitlines[None, :])


def test_hand_time_of_a_resistor_step():
    gates, bitlines, current = linear_table()
    rc = 40e-15 / 1e-4
    assert hand_time(gates, bitlines, current, 40e-15, VDD, 0.0) == pytest.approx(rc * math.log(VDD / SETTLE), rel=1e-4)


def test_hand_time_counts_from_the_middle_of_the_edge():
    # a conductance linear in the gate's fall gives the step's time, counted from VDD/2
    gates, bitlines, current = linear_table()
    rc = 40e-15 / 1e-4
    assert hand_time(gates, bitlines, current, 40e-15, VDD, 1e-9) == pytest.approx(rc * math.log(VDD / SETTLE), rel=1e-3)


def test_hand_time_fails_when_bl_never_settles():
    gates, bitlines, current = linear_table()
    with pytest.raises(ValueError):
        hand_time(gates, bitlines, current * 0, 40e-15, VDD, 1e-9, steps=1000)


def test_current_table_fails_on_a_short_sweep():
    gates, bitlines, current = linear_table()
    block = {"v-sweep": np.tile(bitlines, len(gates))[:-1], "v(pre_n)": np.repeat(gates, len(bitlines))[:-1],
             "i_mp1": current.ravel()[:-1], "i_mp3": 0 * current.ravel()[:-1]}
    with pytest.raises(ValueError):
        current_table(block, VDD)


@pytest.mark.parametrize("hand, simulated, expected", [(1.0, 1.24, True), (1.24, 1.0, True),
                                                       (1.0, 1.26, False), (1.26, 1.0, False)])
def test_agreement_limit(hand, simulated, expected):
    assert agrees(hand, simulated) is expected
