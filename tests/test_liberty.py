"""The tile's committed Liberty against the tile bench, a pin capacitance by hand, and the
bench's leakage against the ensemble study's tile (design review finding D6)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import check_lib  # noqa: E402
import liberty  # noqa: E402
import spice_run  # noqa: E402
from test_leak_hand import model_parameters  # noqa: E402

VDD = 3.3
LIB = ROOT / "views" / "lib" / "{}" / "grotile.lib"
EXTRACTED = ROOT / "build" / "extracted" / "grotile_array_16x16_b10.spice"
HAND_BOUND = 1.4  # the wordline's capacitance by hand, either way: under the root of 2
KINDS = {"leak_na": 3, "cap_wl0_ff": 1, "cap_pre_n_ff": 1, "cap_bl0_ff": 1, "cap_blb0_ff": 1, "pre_delay_ps": 2, "pre_slew_ps": 2}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """{corner: {figure: value}} of the tile bench at tt and ff, as signoff runs it."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    out = tmp_path_factory.mktemp("tile")
    done = subprocess.run(["signoff", "sim", "signoff/grotile_lib.toml", "tile", "--corner", "tt,ff", "-j", "2",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"signoff sim failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return {corner: check_lib.bench_figures(done.stdout, "tile", corner) for corner in ("tt", "ff")}


def replaced(tmp_path, patterns, value):
    """A copy of the tt Liberty with the number that each pattern's group 2 matches first set to value."""
    text = Path(str(LIB).format("tt")).read_text()
    for pattern in patterns:
        match = re.search(pattern, text, re.S)
        assert match, pattern
        text = text[:match.start(2)] + f"{value:.9g}" + text[match.end(2):]
    path = tmp_path / "replaced.lib"
    path.write_text(text)
    return path


# every figure at one table point, within 5 %

def test_every_liberty_figure_against_the_bench(bench):
    rows = check_lib.compare(check_lib.liberty_figures(str(LIB).format("tt"), VDD), bench["tt"])
    missed = [row for row in rows if not row[3]]
    assert not missed, "\n".join(f"{what}: Liberty {lib:.5g}, bench {value:.5g}" for what, lib, value, _ in missed)
    answered = [figure for what, (_, figure) in check_lib.liberty_figures(str(LIB).format("tt"), VDD).items()]
    counted = {key: sum(1 for figure in answered if figure.format(row=0, col=0) == key) for key in KINDS}
    assert counted == KINDS, counted


WL_CAP = r"(bus \(WL\) \{.*?capacitance : )([\d.eE+-]+)"
# the bench's slew lies between the table's first two: both entries at no load
BL_DELAY = [r"(bus \(BL\) \{.*?cell_rise \(grotile_tile_precharge\) \{\s*values \(\")([\d.eE+-]+)",
            r"(bus \(BL\) \{.*?cell_rise \(grotile_tile_precharge\) \{\s*values \(\"[^\"]*\", \\\s*\")([\d.eE+-]+)"]
CASES = {"WL capacitance": ([WL_CAP], "cap_wl0_ff", 1), "BL cell_rise": (BL_DELAY, "pre_delay_ps", 1e-3)}


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("factor, within", [(1.0501, False), (0.9499, False), (1.0499, True), (0.9501, True)])
def test_figure_just_past_five_percent_fails(bench, tmp_path, case, factor, within):
    """The Liberty's figure set just past 5 % of the bench's either way fails, just inside passes."""
    pattern, figure, scale = CASES[case]
    path = replaced(tmp_path, pattern, bench["tt"][figure] * factor * scale)
    rows = check_lib.compare(check_lib.liberty_figures(path, VDD), bench["tt"])
    chosen = [row for row in rows if row[0].startswith(case)]
    assert len(chosen) == 1 and chosen[0][3] is within, chosen
    assert all(row[3] for row in rows if not row[0].startswith(case))


def test_bench_missing_a_figure_fails():
    with pytest.raises(check_lib.CheckError, match="prints no"):
        check_lib.compare({"PRE_N capacitance": (150.0, "cap_pre_n_ff")}, {"leak_na": 5.6})


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no Liberty"):
        check_lib.liberty_figures(tmp_path / "grotile.lib", VDD)


@pytest.mark.parametrize("damage", ["cut", "number", "no tile", "brace"])
def test_garbled_liberty_fails(tmp_path, damage):
    text = Path(str(LIB).format("tt")).read_text()
    if damage == "cut":
        text = text[: len(text) // 2]
    elif damage == "number":
        text = text.replace("capacitance : 6", "capacitance : 6x", 1)
    elif damage == "no tile":
        text = text.replace("cell (grotile_array_16x16_b10)", "cell (grotile_array_8x8_b10)")
    else:
        text = text.replace("pin (PRE_N) {", "pin (PRE_N) ", 1)
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError):
        check_lib.liberty_figures(path, VDD)


def test_garbled_bench_line_fails():
    with pytest.raises(check_lib.CheckError):
        check_lib.bench_figures("tile tt: leak_na=5.6, cap_wl0_ff=6x7\n")
    with pytest.raises(check_lib.CheckError, match="not one"):
        check_lib.bench_figures("tile ss: leak_na=5.6\n", corner="tt")


def test_area_is_the_lef_size():
    for corner in ("tt", "ss", "ff"):
        library = liberty.read(str(LIB).format(corner))
        for cell, size in (("grotile_array_16x16_b10", 119.2 * 83.72), ("grotile_precharge", 5.52 * 5.0)):
            assert library.one("cell", cell).number("area") == pytest.approx(size, rel=1e-5)


# one pin capacitance by hand

def hand_wordline_ff(folder):
    """WL[0] by hand: the gate area of the 16 access devices whose cell node is low, where a
    channel forms as the wordline rises, times the oxide's capacitance per area; the overlap
    of all 32 access devices; and the extracted wiring on WL[0]."""
    body = ".param width=0.84 length=0.8\n" + (ROOT / "tests" / "cases" / "leak_nfet_model.spice").read_text()
    params = model_parameters(spice_run.run(body, folder, corner="tt", temp=85, vdd=VDD))
    per_area = params["epsrox"] * 8.85418e-12 / params["toxe"]  # F/m2
    assert 2.5e-3 < per_area < 3.5e-3, per_area
    text = EXTRACTED.read_text()
    gates = [line.split() for line in text.splitlines() if line.startswith("X") and line.split()[2] == "WL[0]"]
    assert len(gates) == 32, len(gates)
    size = [(float(re.search(r"\bw=([\d.]+)", " ".join(g))[1]), float(re.search(r"\bl=([\d.]+)", " ".join(g))[1])) for g in gates]
    channel = sum(w * l for w, l in size) / 2 * 1e-12 * per_area
    overlap = sum(w for w, _ in size) * 1e-6 * (params["cgso"] + params["cgdo"])
    wiring = sum(float(value) for a, b, value in re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)$", text, re.M) if "WL[0]" in (a, b))
    assert wiring > 0, "no wiring on WL[0]"
    return (channel + overlap + wiring) * 1e15


def test_wordline_capacitance_by_hand(tmp_path):
    if not EXTRACTED.is_file():
        done = subprocess.run(["signoff", "extract", "signoff/grotile_lib.toml", "grotile_array_16x16_b10"],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    hand = hand_wordline_ff(tmp_path / "model")
    stated = liberty.pin(liberty.read(str(LIB).format("tt")).one("cell", "grotile_array_16x16_b10"), "WL").number("capacitance")
    assert 1 / HAND_BOUND <= stated / hand <= HAND_BOUND, f"Liberty {stated:.4g} fF, by hand {hand:.4g} fF"
    # a factor of 2 either way is caught
    assert not 1 / HAND_BOUND <= 2 * stated / hand <= HAND_BOUND
    assert not 1 / HAND_BOUND <= stated / 2 / hand <= HAND_BOUND


# finding D6: the tile's leakage out of VSS, every line held by its own source

@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_bench_leakage_against_the_ensemble_study(bench, corner):
    """The study's figure is the mean of direct runs of the tile with the kit's mismatch,
    every source counted, on the floor plan before the strap after every column."""
    study, within = check_lib.against_study(bench[corner]["leak_na"], corner)
    assert within, f"bench {bench[corner]['leak_na']:.4g} nA, study {study:.4g} nA at {corner}"


@pytest.mark.parametrize("factor, within", [(0.5, False), (1.051, False), (0.949, False), (1.049, True), (0.951, True)])
def test_study_comparison_bounds(factor, within):
    """Half the current (the supply's share alone, as finding D6 saw) and 5.1 % off fail."""
    study = check_lib.study_tile_na("ff")
    assert check_lib.against_study(study * factor, "ff")[1] is within


def test_study_figures_missing_or_garbled_fail(tmp_path):
    with pytest.raises(check_lib.CheckError):
        check_lib.study_tile_na("ff", tmp_path / "tile.csv")
    path = tmp_path / "tile.csv"
    path.write_text("corner,spread,uniform_mean_pa\nff,kit,11x67.8\n")
    with pytest.raises(check_lib.CheckError, match="no number"):
        check_lib.study_tile_na("ff", path)
    path.write_text("corner,spread,uniform_mean_pa\nff,kit,11367.8\nff,kit,11367.8\n")
    with pytest.raises(check_lib.CheckError, match="not one"):
        check_lib.study_tile_na("ff", path)


# the Liberty's value at the bench's slew, between two grid slews

TABLE = liberty.Table(slews=np.array([60e-12, 240e-12, 600e-12]), loads=np.array([0.0, 25e-15]),
                      values=np.array([[100e-12, 200e-12], [190e-12, 300e-12], [400e-12, 500e-12]]))


@pytest.mark.parametrize("slew, value", [(60e-12, 100e-12), (240e-12, 190e-12), (150e-12, 145e-12), (420e-12, 295e-12)])
def test_between_grid_slews_is_straight(slew, value):
    assert check_lib.between(TABLE, slew, 0.0) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("slew", [59e-12, 601e-12])
def test_slew_outside_the_table_fails(slew):
    with pytest.raises(check_lib.CheckError, match="outside"):
        check_lib.between(TABLE, slew, 0.0)


def test_load_off_the_grid_fails():
    with pytest.raises(check_lib.CheckError, match="no point"):
        check_lib.between(TABLE, 100e-12, 10e-15)


def test_slews_out_of_order_fail():
    table = liberty.Table(slews=TABLE.slews[::-1], loads=TABLE.loads, values=TABLE.values[::-1])
    with pytest.raises(check_lib.CheckError, match="outside"):
        check_lib.between(table, 100e-12, 0.0)


def test_bench_point_is_the_tile_decks_pre_n_fall():
    """The bench's PRE_N falls over t_pre_fall rail to rail, so its 20-80 % slew is 0.6 of it."""
    deck = (ROOT / "benches" / "tile_16x16.spice").read_text()
    assert "{t_a + t_pre_fall} 0" in deck
    text = (ROOT / "benches" / "stimulus.spice").read_text()
    ramp = float(re.search(r"^\.param t_pre_fall=([\d.]+)p$", text, re.M)[1]) * 1e-12
    assert check_lib.POINT == (pytest.approx(0.6 * ramp, rel=1e-12), 0.0)
