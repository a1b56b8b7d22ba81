"""The replica's precharge time by hand, from its capacitance and its device's current, against the timer bench at tt."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice_run  # noqa: E402

TIMER = "grotile_precharge_timer"
VDD = 3.3
LEVEL = VDD / 2  # the replica's time: PRE_N falling through VDD/2 to REP rising through it
CHARGE = 20e-6  # the constant current that measures the replica's capacitance
TOLERANCE = 0.30  # hand against simulation, either way; a factor of 2 lies far outside
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def deck_cells(text):
    """The cells a deck instantiates (the last word of each X line)."""
    return sorted({line.split()[-1] for line in text.splitlines() if re.match(r"^X\w+ ", line)})


@pytest.fixture(scope="module")
def netlists():
    cells = deck_cells((ROOT / "benches" / "timer.spice").read_text())
    assert TIMER in cells, f"benches/timer.spice instantiates no {TIMER}: {cells}"
    return spice_run.extracted("signoff/grotile_periphery.toml", cells)


def subcircuit(path, cell):
    return spice_run.subcircuit(path, cell)


def replica_device(path, cell=TIMER):
    """{d, g, s, b, model, params} of the one pfet whose gate is PRE_N and whose channel
    joins VDD to the replica line rep."""
    _, body = subcircuit(path, cell)
    found = []
    for line in body:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "pfet" not in words[5]:
            continue
        d, g, s, b = words[1:5]
        if g == "PRE_N" and sorted([d.lower(), s.lower()]) == ["rep", "vdd"]:
            params = dict(word.split("=", 1) for word in words[6:])
            for key in ("w", "l"):
                if key not in params or not re.fullmatch(NUMBER, params[key]):
                    raise ValueError(f"{path}: the replica device has no number for {key}: {line!r}")
            found.append({"d": d, "g": g, "s": s, "b": b, "model": words[5], "params": params})
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} pfets join VDD to rep under PRE_N, not 1")
    return found[0]


def rep_wiring(path, cell=TIMER):
    """Farads of the capacitor elements on rep in the extracted netlist."""
    _, body = subcircuit(path, cell)
    total = 0.0
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("C"):
            continue
        if len(words) != 4 or not re.fullmatch(NUMBER, words[3]) or float(words[3]) <= 0:
            raise ValueError(f"{path}: a capacitor line that is not 'name node node farads': {line!r}")
        if "rep" in (words[1].lower(), words[2].lower()) and words[1] != words[2]:
            total += float(words[3])
    if total <= 0:
        raise ValueError(f"{path}: no capacitor on rep")
    return total


def hand_time(volts, current, capacitance, level=LEVEL):
    """Seconds for the device's current to charge the capacitance from 0 to level: the
    integral of C / I(V) dV, I from the sweep (amperes, any sign), interpolated."""
    volts, current = np.asarray(volts, float), np.abs(np.asarray(current, float))
    if len(volts) < 2 or np.any(np.diff(volts) <= 0) or volts[0] > 1e-9 or volts[-1] < level - 1e-9:
        raise ValueError(f"the sweep runs from {volts[0]} to {volts[-1]} V, not 0 to {level} V rising")
    if np.any(current <= 0):
        raise ValueError("the device carries no current at some point of the sweep")
    grid = np.linspace(0.0, level, 2001)
    return float(np.trapezoid(capacitance / np.interp(grid, volts, current), grid))


def agrees(hand, simulated, tolerance=TOLERANCE):
    return max(hand / simulated, simulated / hand) <= 1 + tolerance


def charge_deck(path):
    """The timer's body at the top level, REQ and PRE_N held high (MNR and MPR off), and
    a constant current into rep from 0 V: the replica's capacitance up to LEVEL."""
    ports, body = subcircuit(path, TIMER)
    if [p.upper() for p in ports] != ["REQ", "PRE_N", "IB", "VDD", "VSS"]:
        raise ValueError(f"{TIMER} has ports {ports}")
    return "\n".join(body + ["Vss VSS 0 0", "Vdd VDD 0 {vdd}", "Vreq REQ 0 {vdd}", "Vpre PRE_N 0 {vdd}", "Ib IB 0 1u",
                             f"Ichg 0 rep {CHARGE}", ".ic v(rep)=0", ".tran 1p 10n",
                             f".meas tran t_level when v(rep)={LEVEL} rise=1"])


def sweep_deck(device):
    """The replica device alone, gate at 0 V and source at VDD, its drain swept to LEVEL."""
    params = " ".join(f"{k}={v}" for k, v in device["params"].items())
    nodes = {"PRE_N": "g", "VDD": "vdd"}
    d, s = (nodes.get(device["d"], "d"), nodes.get(device["s"], "d"))
    return "\n".join([f"Xm {d} g {s} vdd {device['model']} {params}", "Vd d 0 0", "Vg g 0 0", "Vdd vdd 0 {vdd}",
                      ".control", "set wr_singlescale", "set wr_vecnames", f"dc Vd 0 {LEVEL + 0.01} 0.01",
                      "wrdata sweep.txt i(Vd)", ".endc"])


def bench_body():
    """benches/timer.spice with the replica line among its waves."""
    body = spice_run.deck_body(ROOT / "benches" / "timer.spice")
    probe = "wrdata timer_waves.txt v(req) v(pre_n)"
    assert probe in body, "benches/timer.spice writes no timer_waves.txt"
    return body.replace(probe, probe + " v(xt.rep)")


def test_replica_time_against_hand(netlists, tmp_path):
    """From PRE_N crossing VDD/2 on its fall to REP crossing VDD/2 on its rise at tt,
    85 degC: C x the integral of dV / I(V), C from a constant-current charge of the
    extracted replica line and I from a DC sweep of the extracted replica device, its
    gate at 0 V from the instant PRE_N crosses VDD/2."""
    timer = netlists[TIMER]
    device = replica_device(timer)
    charge = spice_run.values(spice_run.run(charge_deck(timer), tmp_path / "charge", "tt", vdd=VDD))
    assert "t_level" in charge, f"the charge deck printed no t_level: {charge}"
    capacitance = CHARGE * charge["t_level"] / LEVEL
    wiring = rep_wiring(timer)
    assert capacitance > wiring, f"rep holds {capacitance} F in all, less than its wiring {wiring} F"

    spice_run.run(sweep_deck(device), tmp_path / "sweep", "tt", vdd=VDD)
    block = measure.read_blocks(tmp_path / "sweep" / "sweep.txt")[0]
    hand = hand_time(block["v-sweep"], block["i(vd)"], capacitance)

    spice_run.run(bench_body(), tmp_path / "bench", "tt", vdd=VDD, includes=list(netlists.values()))
    waves = measure.read_blocks(tmp_path / "bench" / "timer_waves.txt")[0]
    time = waves["time"]
    falls = measure.crossings(time, waves["v(pre_n)"], VDD / 2, rising=False)
    rises = measure.crossings(time, waves["v(xt.rep)"], LEVEL)
    assert falls and rises, "PRE_N never falls or the replica never reaches VDD/2"
    simulated = rises[0] - falls[0]
    print(f"tt: replica line {capacitance * 1e15:.1f} fF to {LEVEL} V (wiring {wiring * 1e15:.1f} fF); replica "
          f"device W {device['params']['w']} um L {device['params']['l']} um, {abs(block['i(vd)'][0]) * 1e6:.0f} uA at "
          f"0 V and {abs(np.interp(LEVEL, block['v-sweep'], block['i(vd)'])) * 1e6:.0f} uA at {LEVEL} V")
    print(f"tt: hand {hand * 1e12:.0f} ps, simulated {simulated * 1e12:.0f} ps, simulated/hand {simulated / hand:.2f}")
    assert agrees(hand, simulated), f"hand {hand} s and simulated {simulated} s differ by more than {TOLERANCE:.0%}"


# the check's own cases

def test_replica_device_is_found():
    device = replica_device(CASES / "timer_replica.spice", "grotile_sample")
    assert device["params"]["w"] == "1.7" and device["g"] == "PRE_N"


@pytest.mark.parametrize("cell", ["grotile_two", "grotile_none", "grotile_missing"])
def test_replica_device_fails_unless_exactly_one(cell):
    with pytest.raises(ValueError):
        replica_device(CASES / "timer_replica.spice", cell)


def test_rep_wiring_sums_its_capacitors():
    assert rep_wiring(CASES / "timer_replica.spice", "grotile_sample") == pytest.approx(3.5e-15)


def test_rep_wiring_fails_on_a_garbled_capacitor():
    with pytest.raises(ValueError):
        rep_wiring(CASES / "timer_replica.spice", "grotile_garbled")


def test_hand_time_of_a_constant_current():
    volts = np.linspace(0, LEVEL, 50)
    assert hand_time(volts, np.full(50, -100e-6), 60e-15) == pytest.approx(60e-15 * LEVEL / 100e-6, rel=1e-9)


def test_hand_time_halves_with_twice_the_current():
    volts = np.linspace(0, LEVEL, 50)
    current = 200e-6 * (1 - volts / VDD)
    assert hand_time(volts, 2 * current, 60e-15) == pytest.approx(hand_time(volts, current, 60e-15) / 2, rel=1e-9)


@pytest.mark.parametrize("volts", [np.linspace(0, LEVEL - 0.1, 20), np.linspace(0.1, LEVEL, 20), np.zeros(1)])
def test_hand_time_fails_on_a_short_sweep(volts):
    with pytest.raises(ValueError):
        hand_time(volts, np.full(len(volts), 1e-4), 60e-15)


def test_hand_time_fails_on_no_current():
    volts = np.linspace(0, LEVEL, 20)
    current = np.full(20, 1e-4)
    current[5] = 0
    with pytest.raises(ValueError):
        hand_time(volts, current, 60e-15)


@pytest.mark.parametrize("hand, simulated, expected", [(1.0, 1.29, True), (1.29, 1.0, True),
                                                       (1.0, 1.31, False), (1.31, 1.0, False),
                                                       (1.0, 2.0, False), (2.0, 1.0, False)])
def test_agreement_limit(hand, simulated, expected):
    assert agrees(hand, simulated) is expected
