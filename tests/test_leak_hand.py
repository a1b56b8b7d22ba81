"""Off currents of the thick-oxide devices by hand, and the cell's standby leakage."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import spice_run  # noqa: E402

DESIGN = {"corner": "tt", "temp": 85, "vdd": 3.3, "width": 0.84, "length": 0.8}
DEVICES = ("nfet", "pfet")
HAND_BOUND = 1.2  # hand against simulation, either way
SLOPE_BOUND = 1.05
SLOPE_VGS = 0.1  # |Vgs| of the second point of the slope
SUM_BOUND = 1.3  # bench against the sum of the off devices, either way
ACCESS_W = {"10": 0.84, "15": 0.56, "20": 0.42}

# constants of the BSIM4 model code
EPSSI, EPS0, CHARGE, KBOQ = 1.03594e-10, 8.85418e-12, 1.60219e-19, 8.617087e-5
MIN_EXP = 1.713908431e-15


def model_parameters(output):
    """{name: value} of the showmod listing after the deck's marker."""
    if "showmod-begin" not in output:
        raise ValueError("no showmod listing in the ngspice output")
    found = {}
    for line in output.split("showmod-begin", 1)[1].splitlines():
        match = re.fullmatch(r"\s*(\w+)\s+([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def design_point(device, folder):
    """(bin parameters, model Vth magnitude) of one device off at the design's size, corner and temperature."""
    body = (f".param width={DESIGN['width']} length={DESIGN['length']}\n"
            + (CASES / f"leak_{device}_model.spice").read_text())
    output = spice_run.run(body, folder, corner=DESIGN["corner"], temp=DESIGN["temp"], vdd=DESIGN["vdd"])
    return model_parameters(output), abs(spice_run.values(output)["vth"])


def simulate(device, folder, corner=DESIGN["corner"], temp=DESIGN["temp"], width=None):
    """The sweep deck's channel and drain-terminal current at Vgs = 0, and its channel current against |Vgs|."""
    deck = (CASES / f"leak_{device}_sweep.spice").read_text()
    if width is not None:
        assert deck.count("W=0.84") == 1, f"leak_{device}_sweep.spice: no single W=0.84 to replace"
        deck = deck.replace("W=0.84", f"W={width}")
    found = spice_run.values(spice_run.run(deck, folder, corner=corner, temp=temp, vdd=DESIGN["vdd"]))
    rows = (Path(folder) / "sweep.txt").read_text().splitlines()[1:]
    data = np.array([[float(value) for value in row.split()] for row in rows])
    assert data.ndim == 2 and len(data) > 50, f"{device}: sweep.txt holds {data.shape} values"
    return {"channel": abs(found["id_channel"]), "drain": found["id_drain"],
            "vgs": data[:, 0], "id": np.abs(data[:, 1])}


def theta(x):
    """BSIM4's short-channel shape 1 / (2 (cosh x - 1))."""
    grow = math.exp(x)
    return grow / ((grow - 1) ** 2 + 2 * grow * MIN_EXP)


def hand_current(p, vth, vgs=0.0):
    """BSIM4's subthreshold drain current at |Vgs| = vgs and |Vds| = vdd from the bin's parameters
    and the model's Vth, at the design's W, L and temperature. Returns the current and its terms."""
    for name, supported in (("version", 4.5), ("mobmod", 0), ("tempmod", 0)):
        if p[name] != supported:
            raise ValueError(f"{name} {p[name]:g}: the hand formula covers {name} {supported:g} only")
    temp, vds = 273.15 + DESIGN["temp"], DESIGN["vdd"]
    tnom = p["tnom"]
    rise = temp / tnom - 1
    vt, vt_nom = KBOQ * temp, KBOQ * tnom

    # effective size and the bin
    length, width = DESIGN["length"] * 1e-6 + p["xl"], DESIGN["width"] * 1e-6 + p["xw"]
    lterm, wterm = length ** p["lln"], width ** p["lwn"]
    leff = length - 2 * (p["lint"] + p["ll"] / lterm + p["lw"] / wterm + p["lwl"] / (lterm * wterm))
    lterm, wterm = length ** p["wln"], width ** p["wwn"]
    weff = width - 2 * (p["wint"] + p["wl"] / lterm + p["ww"] / wterm + p["wwl"] / (lterm * wterm))
    unit = 1e-6 if p["binunit"] == 1 else 1.0

    def binned(name):
        return (p[name] + p["l" + name] * unit / leff + p["w" + name] * unit / weff
                + p["p" + name] * unit ** 2 / (leff * weff))

    # oxide and depletion
    coxe = p["epsrox"] * EPS0 / p["toxe"]
    coxp = p["epsrox"] * EPS0 / p["toxp"]
    gap = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108)
    intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * vt_nom))
    ndep = binned("ndep")
    phi = vt_nom * math.log(ndep / intrinsic) + binned("phin") + 0.4
    xdep = math.sqrt(2 * EPSSI / (CHARGE * ndep * 1e6)) * math.sqrt(phi)
    cdep = EPSSI / xdep
    length_factor = math.sqrt(EPSSI / (p["epsrox"] * EPS0) * p["toxe"])

    # slope factor, offsets
    shape = theta(binned("dvt1") * leff / (length_factor * math.sqrt(xdep)))
    n = 1 + (binned("nfactor") * cdep + (binned("cdsc") + binned("cdscd") * vds) * shape + binned("cit")) / coxe
    mstar = 0.5 + math.atan(binned("minv")) / math.pi
    voff = binned("voff") * (1 + binned("tvoff") * (temp - tnom)) + p["voffl"] / leff

    # effective gate drive
    # The nfet's voffl puts Voff' near -0.86 V, so the m* term and not Voff' sets its off current.
    vgst = vgs - vth
    vgsteff = n * vt * math.log1p(math.exp(mstar * vgst / (n * vt))) / (
        mstar + n * coxe / cdep * math.exp((voff - (1 - mstar) * vgst) / (n * vt)))

    # mobility at temperature
    u0 = binned("u0")
    u0 = u0 / 1e4 if u0 > 1 else u0
    u0_temp = u0 * (1 - binned("up") * math.exp(-leff / binned("lp"))) * (1 + rise) ** binned("ute")
    ua = binned("ua") + binned("ua1") * rise
    ub = binned("ub") + binned("ub1") * rise
    ud = binned("ud") + binned("ud1") * rise
    field = (vgsteff + 2 * vth) / p["toxe"]
    ueff = u0_temp / (1 + field * (ua + ub * field) + ud / field ** 2 * vth ** 2)

    # charge centroid
    k1 = binned("k1")
    centroid = 1.9e-9 / (1 + ((vgsteff + 4 * k1 * math.sqrt(phi)) / (2e8 * p["toxp"])) ** 0.7)
    coxeff = EPSSI * coxp / (EPSSI + coxp * centroid)

    # bulk charge factor
    k1ox, k2ox = k1 * p["toxe"] / p["toxm"], binned("k2") * p["toxe"] / p["toxm"]
    narrow = p["toxe"] * phi / (weff + binned("w0"))
    body = (0.5 * k1ox * math.sqrt(1 + binned("lpeb") / leff) / math.sqrt(phi) + k2ox
            - binned("k3b") * narrow)
    abulk = 1 + body * (binned("a0") * leff / (leff + 2 * math.sqrt(binned("xj") * xdep))
                        + binned("b0") / (weff + binned("b1")))

    # low-drain current: Vdseff (1 - Abulk Vdseff / 4 vt) = vt / Abulk with Vdsat = 2 vt / Abulk
    vdsat = 2 * vt / abulk
    low = weff / leff * ueff * coxeff * vgsteff * vt / abulk
    excess = vds - vdsat

    # drain-induced barrier lowering of the output resistance
    rout = binned("pdiblc1") * theta(binned("drout") * leff / (length_factor * math.sqrt(xdep))) + binned("pdiblc2")
    dibl = 1 + excess * rout / vt if rout > MIN_EXP else 1.0

    # channel-length modulation
    litl = math.sqrt(3 * binned("xj") * p["toxe"])
    pocket = 1 / (1 + binned("fprout") * math.sqrt(leff) / (2 * vt)) if binned("fprout") > 0 else 1.0
    vsat = binned("vsat") - binned("at") * rise
    esat = 2 * vsat / ueff
    width_term = ((width - 2 * p["dwj"]) * 1e6) ** binned("wr")
    rds = 0.0 if p["rdsmod"] else ((binned("rdsw") + binned("prt") * rise) * (1 + math.sqrt(1.01)) / 2
                                   + p["rdswmin"] + binned("prt") * rise) / width_term
    vasat = (esat * leff + vdsat) / (2 / binned("a2") - 1 + weff * vsat * coxe * rds * abulk)
    pclm, clm = binned("pclm"), 1.0
    if pclm > MIN_EXP:
        clm_factor = pocket * (leff + vdsat / esat) / (pclm * litl)
        clm = 1 + math.log(1 + clm_factor * excess / vasat) / clm_factor

    # drain-induced threshold shift and substrate current body effect
    pdits = binned("pdits")
    dits = 1 + excess * pdits / (pocket * (1 + (1 + p["pditsl"] * leff) * math.exp(binned("pditsd") * vds))) \
        if pdits > MIN_EXP else 1.0
    pscbe2 = binned("pscbe2")
    scbe = 1 + excess * pscbe2 / (leff * math.exp(binned("pscbe1") * litl / excess)) if pscbe2 > 0 else 1.0

    return {"current": low * dibl * clm * dits * scbe, "vth": vth, "leff": leff, "weff": weff, "n": n,
            "mstar": mstar, "voff": voff, "vgsteff": vgsteff, "u0_temp": u0_temp, "ueff": ueff,
            "coxeff": coxeff / coxe, "abulk": abulk, "low": low, "dibl": dibl, "clm": clm, "dits": dits,
            "scbe": scbe}


def ratio(hand, simulated):
    """max(hand / simulated, simulated / hand); a zero, negative or NaN value fails."""
    assert hand > 0 and simulated > 0 and math.isfinite(hand) and math.isfinite(simulated), \
        f"hand {hand}, simulated {simulated}: not a positive current"
    return max(hand / simulated, simulated / hand)


def slope_factor(vgs_low, current_low, vgs_high, current_high):
    """The subthreshold slope in units of kT/q between two points."""
    return (vgs_high - vgs_low) / (KBOQ * (273.15 + DESIGN["temp"]) * math.log(current_high / current_low))


def report(device, hand, simulated):
    text = (f"{device}_g5v0d10v5 W {DESIGN['width']} L {DESIGN['length']} at {DESIGN['corner']}, "
            f"{DESIGN['temp']} degC, |Vds| {DESIGN['vdd']} V, hand: Vth {hand['vth']:.4f} V, "
            f"Leff {hand['leff'] * 1e6:.4f} um, Weff {hand['weff'] * 1e6:.4f} um, n {hand['n']:.4f}, "
            f"m* {hand['mstar']:.3f}, Voff' {hand['voff']:.4f} V, Vgsteff {hand['vgsteff']:.4g} V, "
            f"u0(T) {hand['u0_temp']:.4g} m2/Vs, ueff {hand['ueff']:.4g} m2/Vs, Coxeff/Coxe {hand['coxeff']:.4f}, "
            f"Abulk {hand['abulk']:.4f}, low-drain current {hand['low']:.4g} A, factors DIBL {hand['dibl']:.4f}, "
            f"CLM {hand['clm']:.4f}, DITS {hand['dits']:.4f}, SCBE {hand['scbe']:.4f}; "
            f"Ioff by hand {hand['current']:.4g} A; simulated channel Id {simulated['channel']:.4g} A "
            f"(drain terminal {simulated['drain']:.4g} A)")
    print("\n" + text)
    return text


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    """{device: (bin parameters, Vth)} at the design point."""
    folder = tmp_path_factory.mktemp("design")
    return {device: design_point(device, folder / device) for device in DEVICES}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """{device: the sweep deck's results at the design temperature}."""
    folder = tmp_path_factory.mktemp("sweep")
    return {device: simulate(device, folder / device) for device in DEVICES}


@pytest.mark.parametrize("device", DEVICES)
def test_off_current_by_hand(device, design, simulated):
    """BSIM4's subthreshold law from the bin's parameters (showmod) and the model's Vth (op point), at
    the design's W, L, tt and 85 degC: within 1.2 of the simulated channel current at Vgs = 0."""
    hand = hand_current(*design[device])
    found = simulated[device]
    value = ratio(hand["current"], found["channel"])
    text = report(device, hand, found) + f"; ratio {value:.4f} (bound {HAND_BOUND})"
    assert value <= HAND_BOUND, text


@pytest.mark.parametrize("device", DEVICES)
def test_subthreshold_slope_by_hand(device, design, simulated):
    """The slope between |Vgs| 0 and 0.1 V by hand within 5 % of the sweep's."""
    low, high = hand_current(*design[device]), hand_current(*design[device], vgs=SLOPE_VGS)
    by_hand = slope_factor(0.0, low["current"], SLOPE_VGS, high["current"])
    found = simulated[device]
    index = int(np.argmin(np.abs(found["vgs"] - SLOPE_VGS)))
    assert abs(found["vgs"][index] - SLOPE_VGS) < 1e-9 and found["vgs"][0] == 0, "sweep misses 0 or 0.1 V"
    swept = slope_factor(0.0, found["id"][0], SLOPE_VGS, found["id"][index])
    value = ratio(by_hand, swept)
    text = (f"{device}: slope factor by hand {by_hand:.4f} (n {low['n']:.4f}, m* {low['mstar']:.3f}), "
            f"swept {swept:.4f}; ratio {value:.4f} (bound {SLOPE_BOUND})")
    print("\n" + text)
    assert value <= SLOPE_BOUND, text


NARROW_PFET = ("the pfet at W 0.42 leaks 0.97 of the pfet at W 0.84 (its bin's voff, u0 and DIBL "
               "offset the width), so no comparison of the off current can see that wrong width")
WRONG = [pytest.param(device, fault, id=f"{device}-{name}") for device in DEVICES
         for name, fault in (("27degC", {"temp": 27}), ("ff", {"corner": "ff"}))]
WRONG += [pytest.param("nfet", {"width": 0.42}, id="nfet-width0.42"),
          pytest.param("pfet", {"width": 0.42}, id="pfet-width0.42",
                       marks=pytest.mark.xfail(strict=True, reason=NARROW_PFET))]


@pytest.mark.parametrize("device, fault", WRONG)
def test_hand_check_fails_on_wrong_simulation(device, fault, design, tmp_path):
    """The same hand figure at the design point against a simulation at 27 degC, corner ff or
    W 0.42: out of bound."""
    hand = hand_current(*design[device])
    found = simulate(device, tmp_path / "run", **fault)
    value = ratio(hand["current"], found["channel"])
    print(f"\n{device} simulated with {fault}: channel Id {found['channel']:.4g} A, "
          f"hand {hand['current']:.4g} A, ratio {value:.3f} (bound {HAND_BOUND})")
    assert value > HAND_BOUND


@pytest.mark.parametrize("first, second", [(1.0, 1.19), (1.19, 1.0)])
def test_ratio_inside_bound(first, second):
    assert ratio(first, second) <= HAND_BOUND


@pytest.mark.parametrize("first, second", [(1.0, 1.21), (1.21, 1.0), (1.0, 2.0), (2.0, 1.0)])
def test_ratio_past_bound(first, second):
    assert ratio(first, second) > HAND_BOUND


@pytest.mark.parametrize("current", [0.0, -1e-12, float("nan"), float("inf")])
def test_ratio_fails_on_bad_current(current):
    with pytest.raises(AssertionError):
        ratio(1e-12, current)
    with pytest.raises(AssertionError):
        ratio(current, 1e-12)


def test_missing_listing_fails():
    with pytest.raises(ValueError):
        model_parameters("vth = 7.5e-01\n")


def test_garbled_parameter_fails(design):
    parameters = dict(design["nfet"][0])
    del parameters["voffl"]
    with pytest.raises(KeyError):
        hand_current(parameters, design["nfet"][1])
    listing = "showmod-begin\n      voffl   <<NAN,\n        vth0  0.76\n"
    assert "voffl" not in model_parameters(listing)


def test_unsupported_model_fails(design):
    parameters = dict(design["nfet"][0], mobmod=1.0)
    with pytest.raises(ValueError):
        hand_current(parameters, design["nfet"][1])


@pytest.fixture(scope="module")
def off_devices(tmp_path_factory):
    """The off currents in A of PD_L, PU_R and AX_R (per access width) of a cell holding Q = 1."""
    return spice_run.values(spice_run.run((CASES / "leak_off_devices.spice").read_text(),
                                          tmp_path_factory.mktemp("off") / "run", corner=DESIGN["corner"],
                                          temp=DESIGN["temp"], vdd=DESIGN["vdd"]))


@pytest.mark.parametrize("cell", ["10", "15", "20"])
def test_cell_leakage_is_sum_of_off_devices(cell, off_devices, cell_bench_tt):
    """leak_b{cell}_pa of the cell bench within 1.3 of PD_L + PU_R + AX_R simulated alone (state
    Q = 1; both states are equal in the schematic without mismatch)."""
    bench = cell_bench_tt[1]
    netlist = (ROOT / "build" / "netlist" / f"grotile_bitcell_b{cell}.spice").read_text()
    widths = {name: float(w) for name, w in re.findall(r"^(XM\w+) .* W=([\d.]+)", netlist, re.M)}
    expected = {"XMPDL": 0.84, "XMPUR": 0.84, "XMAXR": ACCESS_W[cell]}
    assert all(widths.get(name) == w for name, w in expected.items()), \
        f"grotile_bitcell_b{cell}: widths {widths}, the off-device deck assumes {expected}"
    parts = {"PD_L": off_devices["i_pd"], "PU_R": off_devices["i_pu"], "AX_R": off_devices[f"i_ax{cell}"]}
    total = sum(parts.values()) * 1e12
    figure = bench[f"leak_b{cell}_pa"]
    value = ratio(figure, total)
    text = (f"b{cell}: " + ", ".join(f"{name} {current * 1e12:.4g} pA" for name, current in parts.items())
            + f"; sum {total:.4g} pA; bench leak_b{cell}_pa {figure:.4g} pA; ratio {value:.3f} (bound {SUM_BOUND})")
    print("\n" + text)
    assert value <= SUM_BOUND, text
