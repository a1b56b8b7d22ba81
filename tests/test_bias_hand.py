"""The reference current and its temperature coefficient by hand, against the simulated outputs."""
import math
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice_run  # noqa: E402
from test_leak_hand import model_parameters  # noqa: E402

GDS = ROOT / "build" / "gds" / "grotile_bias.gds"
NETLIST = ROOT / "build" / "netlist" / "grotile_bias.spice"
DATASHEET = ROOT / "doc" / "datasheets" / "grotile_bias.md"
RES_PARAMETERS = Path(spice_run.pdk_root(), "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice")
CURRENT_BOUND = 1.25  # hand against simulation, either way
SWING_BOUND = 1.6     # the change from -40 to 85 degC, hand against simulation, either way
COLD, HOT = -40.0, 85.0
EPS0 = 8.85418e-12


def sheet_resistance():
    """The kit's nominal sheet resistance of res_xhigh_po, Ohm a square."""
    text = RES_PARAMETERS.read_text()
    match = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([-+0-9.eE]+)\+corner_factor", text)
    if not match:
        raise ValueError(f"no res_xhigh_po sheet resistance in {RES_PARAMETERS}")
    return float(match[1])


def drawn_squares(gds=GDS):
    """Squares of the resistor's bodies as drawn: length over width of each piece of the
    poly resistor marker (66/13), which spans the model length of a bar."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("grotile_bias")
    bodies = db.Region(top.begin_shapes_rec(layout.layer(66, 13))).merged()
    squares = 0.0
    for body in bodies.each():
        box = body.bbox()
        if not body.is_box():
            raise ValueError(f"a resistor body that is not a rectangle at {box}")
        squares += max(box.width(), box.height()) / min(box.width(), box.height())
    return squares, bodies.count()


def device_size(name, netlist=NETLIST):
    """(W, L) in um of a device of the schematic netlist."""
    for line in netlist.read_text().splitlines():
        if line.upper().startswith(f"X{name.upper()} "):
            size = dict(re.findall(r"\b([WL])=([0-9.eE+-]+)", line))
            return float(size["W"]), float(size["L"])
    raise ValueError(f"no device {name} in {netlist}")


def bin_parameters(width, length, folder):
    """{name: value} of the model bin of an nfet_g5v0d10v5 of the size, as ngspice resolves it."""
    deck = (f"Xm1 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={length} W={width} nf=1 m=1\nId 0 d 1u\n"
            ".control\nop\necho showmod-begin\nshowmod m.xm1.msky130_fd_pr__nfet_g5v0d10v5\n.endc\n")
    return model_parameters(spice_run.run(deck, folder))


def hand_current(p, width, length, resistance, temp):
    """I = VGS / R for M1 with the mirror's current: VGS = Vth + Vov, Vth from vth0 and
    kt1 at the temperature, Vov from the square law with the model's oxide and its
    mobility at temperature, lowered by the vertical field (ua, ub)."""
    for name, supported in (("tempmod", 0), ("binunit", 2)):
        if p[name] != supported:
            raise ValueError(f"{name} {p[name]:g}: the hand formula covers {name} {supported:g} only")
    rise = (273.15 + temp) / p["tnom"] - 1
    leff = length * 1e-6 - 2 * p["lint"]
    weff = width * 1e-6 - 2 * p["wint"]

    def binned(name):
        return p[name] + p["l" + name] / leff + p["w" + name] / weff + p["p" + name] / (leff * weff)

    vth = binned("vth0") + (binned("kt1") + p["kt1l"] / leff) * rise
    cox = p["epsrox"] * EPS0 / p["toxe"]
    u0 = binned("u0") * (1 + rise) ** binned("ute")
    ua, ub = binned("ua") + binned("ua1") * rise, binned("ub") + binned("ub1") * rise
    current = vth / resistance
    for _ in range(60):
        vov = math.sqrt(2 * current * leff / (u0 * cox * weff))
        field = (vov + 2 * vth) / p["toxe"]
        ueff = u0 / (1 + field * (ua + ub * field))
        vov = math.sqrt(2 * current * leff / (ueff * cox * weff))
        current = (vth + vov) / resistance
    return current


def simulated(folder):
    """IOUT[0] into 1.65 V with EN high at the hot and the cold end, tt, on the schematic netlist."""
    deck = ("Xdut vdd iout0 iout1 vdd 0 grotile_bias\nVdd vdd 0 3.3\nVo0 iout0 0 1.65\nVo1 iout1 0 1.65\n"
            ".control\nop\nlet hot = 0 - i(vo0)\nprint hot\nset temp = -40\nop\nlet cold = 0 - i(vo0)\n"
            "print cold\n.endc\n")
    found = spice_run.values(spice_run.run(deck, folder, "tt", temp=HOT, includes=[NETLIST]))
    return found["hot"], found["cold"]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_hand")
    width, length = device_size("M1")
    squares, bars = drawn_squares()
    resistance = squares * sheet_resistance()
    p = bin_parameters(width, length, folder / "bin")
    hand = {temp: hand_current(p, width, length, resistance, temp) for temp in (COLD, HOT)}
    hot, cold = simulated(folder / "sim")
    return {"hand": hand, "hot": hot, "cold": cold, "squares": squares, "bars": bars}


def test_drawn_squares_are_the_schematic_resistor():
    """The layout's bars add up to the schematic's R1 (LVS merges them)."""
    squares, bars = drawn_squares()
    netlist = NETLIST.read_text()
    match = re.search(r"^XR1 .* L=([0-9.]+)", netlist, re.M)
    assert match and bars == 11
    assert squares == pytest.approx(float(match[1]) / 0.69, rel=1e-3)


def test_reference_current_by_hand(figures):
    """VGS(M1) over the drawn squares at 2 kOhm a square, at 85 degC, against IOUT[0] at tt."""
    hand, sim = figures["hand"][HOT], figures["hot"]
    assert 1 / CURRENT_BOUND < sim / hand < CURRENT_BOUND, f"simulated {sim * 1e6:.4g} uA, hand {hand * 1e6:.4g} uA"


def test_temperature_swing_by_hand(figures):
    """The change of the current from -40 to 85 degC, hand against simulation: the same
    sign, and within SWING_BOUND of each other (a factor of 2 fails)."""
    hand = figures["hand"][HOT] / figures["hand"][COLD] - 1
    sim = figures["hot"] / figures["cold"] - 1
    assert hand * sim > 0 and 1 / SWING_BOUND < sim / hand < SWING_BOUND, f"simulated {sim:+.2%}, hand {hand:+.2%}"


def test_datasheet_coefficient_against_the_hand_figure(figures):
    """The temperature coefficient that the datasheet prints (ppm/K, -40 to 85 degC)
    against the hand figure, with the same bound."""
    text = DATASHEET.read_text()
    match = re.search(r"temperature coefficient[^|\n]*\|\s*([-+]?[0-9]+)\s*\|", text, re.I)
    assert match, "no temperature coefficient row in the datasheet"
    printed = float(match[1])
    hand = 1e6 * (figures["hand"][HOT] / figures["hand"][COLD] - 1) / (HOT - COLD)
    assert hand * printed > 0 and 1 / SWING_BOUND < printed / hand < SWING_BOUND, f"printed {printed:g}, hand {hand:.0f} ppm/K"
