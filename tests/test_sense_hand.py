"""The sense amplifier's offset and standby current by hand, against the sense bench's figures."""
import csv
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

SENSE = "grotile_sense"
SCHEMATIC = ROOT / "build" / "netlist" / f"{SENSE}.spice"
VDD = 3.3
OFF_VGS = 0.3    # a device with its gate this close to its source (or beyond) is off
MOVING_VDS = 0.1  # ... and leaks only with more than this across it
STANDBY_TOLERANCE = 0.25
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GMIN = ".option gmin=1e-15"  # as in the sense bench: the default 1e-12 S adds 3.3 pA a junction


def devices(path, cell=SENSE):
    """[{name, d, g, s, b, model, w, l, nf, params}] of a netlist's subcircuit, in um;
    params is the instance's parameter text as written (areas and perimeters included)."""
    _, body = spice_run.subcircuit(path, cell)
    found = []
    for line in body:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "fet_" not in line:
            continue
        params = {k.lower(): v for k, v in (word.split("=", 1) for word in words[6:] if "=" in word)}
        for key in ("w", "l"):
            if not re.fullmatch(NUMBER, params.get(key, "")):
                raise ValueError(f"{path}: a device with no number for {key}: {line!r}")
        found.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4], "model": words[5],
                      "w": float(params["w"]), "l": float(params["l"]), "nf": int(float(params.get("nf", "1"))),
                      "params": " ".join(words[6:])})
    if not found:
        raise ValueError(f"{path}: {cell} holds no device")
    return found


def matching_constants(path=None):
    """{nfet, pfet: the kit's threshold matching constant in V um} from its global models."""
    path = Path(path or Path(spice_run.pdk_root()) / "sky130A/libs.tech/combined/continuous/models_global.spice")
    text = path.read_text()
    found = {}
    for kind in ("nfet", "pfet"):
        hit = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}_g5v0d10v5\s*=\s*({NUMBER})", text)
        if not hit:
            raise ValueError(f"{path} gives no matching constant for the {kind}_g5v0d10v5")
        found[kind] = float(hit[1])
    return found


def pair_sigma(constant, device):
    """Threshold sigma of the difference of two devices of this size, in V."""
    return constant * math.sqrt(2 / (device["w"] * device["l"]))


def pelgrom_offset(constants, nfet, pfet, gm_ratio):
    """Input offset sigma of the latch: the nfet pair's threshold difference, and the pfet
    pair's weighted by their gm against the nfets'."""
    return math.hypot(pair_sigma(constants["nfet"], nfet), gm_ratio * pair_sigma(constants["pfet"], pfet))


def node_voltages(output):
    """{node: volts} from ngspice's 'print all' of an operating point."""
    found = {}
    for line in output.splitlines():
        hit = re.match(rf"^\s*(v\()?([\w.#\[\]]+)\)?\s*=\s*({NUMBER})\s*$", line)
        if hit and "#" not in hit[2] and not hit[2].startswith("@"):
            found[hit[2].lower()] = float(hit[3])
    return found


def biased(found, voltages, prefix="x1."):
    """Every device with its terminal voltages and whether it is off with more than
    MOVING_VDS across it (the amplifier's internal nodes under prefix, its ports as they
    are)."""
    def volts(node):
        key = node.lower()
        for name in (prefix + key, key):
            if name in voltages:
                return voltages[name]
        if key in ("vss", "0"):
            return 0.0
        raise ValueError(f"no voltage for node {node}")
    result = []
    for device in found:
        d, g, s, b = volts(device["d"]), volts(device["g"]), volts(device["s"]), volts(device["b"])
        if "nfet" in device["model"]:
            is_off = g - min(d, s) < OFF_VGS
        else:
            is_off = max(d, s) - g < OFF_VGS
        result.append({**device, "vd": d, "vg": g, "vs": s, "vb": b, "off": is_off and abs(d - s) > MOVING_VDS})
    return result


def off_devices(found, voltages, prefix="x1."):
    """The devices that are off with more than MOVING_VDS across them."""
    return [device for device in biased(found, voltages, prefix) if device["off"]]


def lone_deck(every):
    """Each device alone, its terminals on sources at its standby voltages."""
    lines = []
    for k, device in enumerate(every):
        lines += [f"X{k} d{k} g{k} s{k} b{k} {device['model']} {device['params']}",
                  f"Vd{k} d{k} 0 {device['vd']}", f"Vg{k} g{k} 0 {device['vg']}", f"Vs{k} s{k} 0 {device['vs']}",
                  f"Vb{k} b{k} 0 {device['vb']}"]
    probes = [f"i(vs{k}) i(vb{k})" for k in range(len(every))]
    lines += [GMIN, ".control", "op", *(f"print {probe}" for probe in probes), ".endc"]
    return "\n".join(lines)


def hand_standby(every, output):
    """(off devices' channels, nfets' junctions) in A: the current that leaves each off
    device's source, and the current into each nfet's body, which is VSS."""
    channels = sum(abs(printed(output, f"i(vs{k})")) for k, device in enumerate(every) if device["off"])
    junctions = sum(abs(printed(output, f"i(vb{k})")) for k, device in enumerate(every) if "nfet" in device["model"])
    return channels, junctions


def standby_deck(dout_high):
    """One amplifier with SAE low, the lines at VDD, XB tied to hold DOUT as asked."""
    tie = "Rt x1.xb vss 1k" if dout_high else "Rt x1.xb vdd 1k"
    return "\n".join([f"X1 bl blb sae dout vdd vss {SENSE}", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vbl bl 0 {vdd}",
                      "Vblb blb 0 {vdd}", "Vsae sae 0 0", tie, GMIN, ".control", "op", "print all", "print i(vss)",
                      ".endc"])


def printed(output, name):
    hit = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", output, re.M)
    if not hit:
        raise ValueError(f"ngspice printed no {name}")
    return float(hit[1])


@pytest.fixture(scope="module")
def extracted():
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(["signoff", "extract", "signoff/grotile_periphery.toml", SENSE], cwd=ROOT,
                          capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / f"{SENSE}.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout[-1000:] + done.stderr[-1000:]
    return path


@pytest.mark.parametrize("dout_high", [True, False])
def test_standby_against_the_off_devices(extracted, tmp_path, dout_high):
    """At ff, 85 degC, nominal: the current out of VSS of the extracted amplifier in
    standby (the bench's standby operating point), against the channel currents of its
    off devices and the junction currents of its nfets, each device of the extracted
    netlist alone at the node voltages of that operating point."""
    output = spice_run.run(standby_deck(dout_high), tmp_path / "amplifier", "ff", includes=[extracted])
    every = biased(devices(extracted), node_voltages(output))
    assert any(device["off"] for device in every), "no device is off in standby"
    channels, junctions = hand_standby(every, spice_run.run(lone_deck(every), tmp_path / "lone", "ff"))
    hand = channels + junctions
    bench = printed(output, "i(vss)")
    print(f"ff, DOUT {'high' if dout_high else 'low'}: off devices "
          f"{', '.join(device['name'] for device in every if device['off'])}; their channels {channels * 1e12:.1f} pA, "
          f"the nfets' junctions {junctions * 1e12:.1f} pA, the extracted amplifier {bench * 1e12:.1f} pA")
    assert max(hand / bench, bench / hand) <= 1 + STANDBY_TOLERANCE


def balance_deck():
    """One amplifier with SAE high and both lines at VDD: the latch rests at its balance
    point, where the gm of its pairs are read."""
    return "\n".join([f"X1 bl blb sae dout vdd vss {SENSE}", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vbl bl 0 {vdd}",
                      "Vblb blb 0 {vdd}", "Vsae sae 0 {vdd}", ".control", "op", "print v(x1.s) v(x1.sb)",
                      "print @m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]",
                      ".endc"])


def test_offset_sigma_against_pelgrom(tmp_path):
    """The 40 offsets of the tt run against Pelgrom's law with the kit's matching
    constants. The pfets conduct only once the latch nodes have fallen a threshold below
    VDD, after the nfets have set the split, so the hand figure is the nfet pair's
    threshold difference; the pfet pair weighted by its gm against the nfets' at the
    latch's balance point bounds it from above."""
    found = {device["name"].upper(): device for device in devices(SCHEMATIC)}
    rows = [line for line in (CASES / "sense_offsets_tt.csv").read_text().splitlines() if not line.startswith("#")]
    offsets = [float(row["offset_mv"]) for row in csv.DictReader(rows)]
    assert len(offsets) == 40, f"the case file holds {len(offsets)} offsets, not 40"
    measured = float(np.std(offsets, ddof=1)) / 1000
    output = spice_run.run(balance_deck(), tmp_path / "balance", "tt", includes=[SCHEMATIC])
    assert abs(printed(output, "v(x1.s)") - printed(output, "v(x1.sb)")) < 1e-3, "the latch does not rest balanced"
    gm_ratio = (printed(output, "@m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]")
                / printed(output, "@m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]"))
    constants = matching_constants()
    hand = pelgrom_offset(constants, found["XMN1"], found["XMP1"], 0.0)
    bound = pelgrom_offset(constants, found["XMN1"], found["XMP1"], gm_ratio)
    print(f"tt: offset sigma {measured * 1000:.2f} mV over 40 samples; the nfet pair by Pelgrom {hand * 1000:.2f} mV, "
          f"with the pfet pair at {gm_ratio:.3f} of its weight {bound * 1000:.2f} mV")
    assert max(hand / measured, measured / hand) <= 1.3
    assert measured <= bound


# the checks' own cases

def test_matching_constants_are_read(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ; n\n"
                    "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ; p\n")
    assert matching_constants(path) == {"nfet": 8.2e-3, "pfet": 1.2e-2}


def test_matching_constants_missing_fail(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ; n\n")
    with pytest.raises(ValueError):
        matching_constants(path)


def test_pelgrom_of_a_pair_by_hand():
    """8.2 mV um over the root of 2 um2, times the root of 2, is 8.2 mV."""
    assert pair_sigma(8.2e-3, {"w": 4, "l": 0.5}) == pytest.approx(8.2e-3)
    assert pelgrom_offset({"nfet": 8.2e-3, "pfet": 12e-3}, {"w": 4, "l": 0.5}, {"w": 2, "l": 0.5}, 0.0) == \
        pytest.approx(8.2e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_off_devices_pick_off_and_moving_only(order):
    found = [
        {"name": "XA", "d": "a", "g": "VSS", "s": "VSS", "b": "VSS", "model": "nfet", "w": 1, "l": 1, "nf": 1},
        {"name": "XB", "d": "b", "g": "VSS", "s": "VSS", "b": "VSS", "model": "nfet", "w": 1, "l": 1, "nf": 1},
        {"name": "XC", "d": "a", "g": "VDD", "s": "VSS", "b": "VSS", "model": "nfet", "w": 1, "l": 1, "nf": 1},
        {"name": "XD", "d": "b", "g": "VDD", "s": "VDD", "b": "VDD", "model": "pfet", "w": 1, "l": 1, "nf": 1},
    ]
    voltages = {"x1.a": 3.3, "x1.b": 0.0} if order == 0 else {"x1.a": 0.0, "x1.b": 3.3}
    voltages["vdd"] = 3.3
    names = [device["name"] for device in off_devices(found, voltages)]
    assert names == (["XA", "XD"] if order == 0 else ["XB"])


def test_off_devices_need_every_node():
    found = [{"name": "XA", "d": "a", "g": "VSS", "s": "VSS", "b": "VSS", "model": "nfet", "w": 1, "l": 1, "nf": 1}]
    with pytest.raises(ValueError):
        off_devices(found, {})


def test_devices_refuse_a_garbled_netlist(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(".subckt grotile_sense BL BLB SAE DOUT VDD VSS\nXM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=x L=1\n.ends\n")
    with pytest.raises(ValueError):
        devices(path)
    with pytest.raises(ValueError):
        devices(tmp_path / "missing.spice")


def latch_deck(kick):
    """One amplifier at the latch's balance point (SAE high, both lines at VDD): with kick,
    a push of 1 aC into S at 10 ps and the split that follows; without, the balance
    point's gm and gds, and the capacitance of the differential mode from a small-signal
    run (a current into S and out of SB)."""
    lines = [f"X1 bl blb sae dout vdd vss {SENSE}", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vbl bl 0 {vdd}",
             "Vblb blb 0 {vdd}", "Vsae sae 0 {vdd}", "Cdout dout 0 20f"]
    if kick:
        return "\n".join(lines + ["Ik 0 x1.s pwl(0 0 10p 0 11p 1u 12p 0)", ".control", "tran 0.5p 1n",
                                  "let split = v(x1.s) - v(x1.sb)", "meas tran t_small when split=0.001 rise=1",
                                  "meas tran t_large when split=0.01 rise=1", ".endc"])
    names = {"n": "@m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5", "p": "@m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5"}
    return "\n".join(lines + ["Ia 0 x1.s dc 0 ac 1", "Ib x1.sb 0 dc 0 ac 1", ".control", "op",
                              f"print {names['n']}[gm] {names['p']}[gm] {names['n']}[gds] {names['p']}[gds]",
                              "ac lin 1 10g 10g", "let half = 2 / (v(x1.s) - v(x1.sb))",
                              "let c_half = imag(half) / (2 * pi * frequency)", "print c_half", ".endc"])


def test_latch_time_constant_against_gm_and_capacitance(tmp_path):
    """At tt, nominal, on the schematic: the latch's time constant C / (gm_n + gm_p -
    gds_n - gds_p) from the balance point's devices and the differential node
    capacitance, against the split's growth after a small push (ln 10 per tau from 1 mV
    to 10 mV); then what that tau gives for a decision from 100 mV to VDD/2."""
    output = spice_run.run(latch_deck(False), tmp_path / "balance", "tt", includes=[SCHEMATIC])
    gm = (printed(output, "@m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]")
          + printed(output, "@m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]"))
    gds = (printed(output, "@m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gds]")
           + printed(output, "@m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gds]"))
    capacitance = printed(output, "c_half")
    hand = capacitance / (gm - gds)
    kicked = spice_run.run(latch_deck(True), tmp_path / "kick", "tt", includes=[SCHEMATIC])
    simulated = (printed(kicked, "t_large") - printed(kicked, "t_small")) / math.log(10)
    print(f"tt: C {capacitance * 1e15:.1f} fF, gm {gm * 1e6:.0f} uS, gds {gds * 1e6:.0f} uS; tau by hand "
          f"{hand * 1e12:.1f} ps, from the split's growth {simulated * 1e12:.1f} ps; from 100 mV to VDD/2 "
          f"{hand * math.log(VDD / 2 / 0.1) * 1e12:.0f} ps of regeneration")
    assert max(hand / simulated, simulated / hand) <= 1.2
