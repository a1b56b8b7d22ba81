"""The characteriser: its decks against their generators, and char/write_lib.py on runs of known figures."""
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
import liberty  # noqa: E402
import measure  # noqa: E402
import write_lib  # noqa: E402

VDD = 3.3
DECKS = {"benches/tile_deck.tcl": ["benches/tile_16x16.spice", "benches/tile_8x8.spice"],
         "char/char_deck.tcl": ["char/tile_char.spice", "char/precharge_char.spice"],
         "benches/probes/tile_pins_deck.tcl": ["benches/probes/tile_pins.spice"]}


@pytest.mark.parametrize("generator", list(DECKS))
def test_committed_decks_are_their_generators(tmp_path, generator):
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    done = subprocess.run(["tclsh", generator], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "GROTILE_DECK_OUT": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    for deck in DECKS[generator]:
        assert (tmp_path / Path(deck).name).read_text() == (ROOT / deck).read_text(), f"{deck} is not what {generator} writes"


# runs of known figures

def delay(slew, load):
    """The made-up arc: s from PRE_N's mid-point to the line's."""
    return 100e-12 + 0.5 * slew + 4e-12 * load * 1e15


def rise_time(load):
    """The line's ramp, rail to rail; its 20 to 80 % is 0.6 of it."""
    return 200e-12 + 5e-12 * load * 1e15


def arc_block(slew, lines, late=()):
    """PRE_N falling at 200 ps over slew / 0.6; each line {name: load} from 0 V (else at VDD)
    rising over rise_time(load), its mid-point delay(slew, load) after PRE_N's; lines in late
    10 ps later still."""
    ramp = slew / 0.6
    time = np.arange(0, 200e-12 + ramp + 2.5e-9, 1e-12)
    found = {"time": time, "v(pre_n)": np.interp(time, [0, 200e-12, 200e-12 + ramp], [VDD, VDD, 0])}
    middle = 200e-12 + ramp / 2
    for name, load in lines.items():
        if load is None:
            found[name] = np.full_like(time, VDD)
            continue
        mid = middle + delay(slew, load) + 10e-12 * (name in late)
        found[name] = np.interp(time, [mid - rise_time(load) / 2, mid + rise_time(load) / 2], [0, VDD])
    found["i(vpre)"] = np.where((time > 200e-12) & (time < 200e-12 + 1e-9), 150e-15 * VDD / 1e-9, 0.0)
    return found


def tile_run(folder, slews=None, leak=(5e-9, 5e-9), pins_cap=67e-15):
    """A run folder of char/tile_char.spice with made-up waves: every line's load from the deck,
    BL of even and BLB of odd columns from 0 V; one BL of each load 10 ps late."""
    folder.mkdir(parents=True, exist_ok=True)
    loads = write_lib.line_loads(write_lib.TILE_DECK)
    slews = slews or write_lib.deck_list(write_lib.TILE_DECK, "slew")
    def side(name):
        return re.fullmatch(r"v\((bl|blb)(\d+)\)", name)

    at_zero = {name: load if (side(name)[1] == "bl") == (int(side(name)[2]) % 2 == 0) else None for name, load in loads.items()}
    late = {next(name for name, load in at_zero.items() if load == value and side(name)[1] == "bl") for value in set(loads.values())}
    measure.write_blocks(folder / "char_arcs.txt", [arc_block(slew, at_zero, late) for slew in slews])
    measure.write_blocks(folder / "char_leak.txt", [{"i(vss)": np.array([value])} for value in leak])
    time = np.arange(0, 2.1e-9, 1e-12)
    pins = {"time": time}
    for name, at in (("wl0", 300e-12), ("bl0", 900e-12), ("blb0", 1500e-12)):
        rising = name == "wl0"
        pins[f"v({name})"] = np.interp(time, [at, at + 100e-12, at + 300e-12, at + 400e-12],
                                       [0, VDD, VDD, 0] if rising else [VDD, 0, 0, VDD])
        pins[f"i(v{name})"] = np.where((time >= at) & (time < at + 100e-12), (-1 if rising else 1) * pins_cap * VDD / 100e-12, 0.0)
    measure.write_blocks(folder / "char_pins.txt", [pins])
    return folder


def cell_run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    slews, loads = (write_lib.deck_list(write_lib.CELL_DECK, name) for name in ("slew", "load"))
    blocks = [arc_block(slew, {"v(bl)": load, "v(blb)": None}) for slew in slews for load in loads]
    measure.write_blocks(folder / "char_arcs.txt", blocks)
    return folder


def test_liberty_from_runs_of_known_figures(tmp_path):
    text = write_lib.liberty("tt", write_lib.tile_figures(tile_run(tmp_path / "tile"), VDD),
                             write_lib.cell_figures(cell_run(tmp_path / "cell"), VDD))
    assert text.startswith("/* grotile Liberty at tt") and "Written by the characteriser" in text.splitlines()[1]
    path = tmp_path / "grotile.lib"
    path.write_text(text)
    library = liberty.read(path)
    tile = library.one("cell", write_lib.TILE)
    for name in ("BL", "BLB"):
        rise = liberty.enable_table(liberty.pin(tile, name), "cell_rise", library)
        transition = liberty.enable_table(liberty.pin(tile, name), "rise_transition", library)
        for slew in rise.slews:
            for load in rise.loads:
                # one BL line of each load is 10 ps late, and the table holds the slowest line
                assert rise.at(slew, load) == pytest.approx(delay(slew, load) + 10e-12 * (name == "BL"), abs=0.2e-12)
                assert transition.at(slew, load) == pytest.approx(0.6 * rise_time(load), abs=0.2e-12)
    assert liberty.pin(tile, "WL").number("capacitance") == pytest.approx(67, rel=1e-3)
    assert liberty.pin(tile, "BLB").number("capacitance") == pytest.approx(67, rel=1e-3)
    assert liberty.pin(tile, "PRE_N").number("capacitance") == pytest.approx(150, rel=3e-3)
    assert liberty.leakage(tile, library) == pytest.approx({"PRE_N": 5e-9 * VDD, "!PRE_N": 5e-9 * VDD})
    cell = library.one("cell", write_lib.CELL)
    rise = liberty.enable_table(liberty.pin(cell, "BLB"), "cell_rise", library)
    assert rise.at(0.3e-9, 40e-15) == pytest.approx(delay(0.3e-9, 40e-15), abs=0.2e-12)


def test_slew_off_its_index_fails(tmp_path):
    slews = write_lib.deck_list(write_lib.TILE_DECK, "slew")
    run = tile_run(tmp_path / "tile", slews=[slews[0], slews[1] * 1.02, *slews[2:]])
    with pytest.raises(write_lib.CharError, match="not the table's"):
        write_lib.tile_figures(run, VDD)


def test_a_run_short_of_points_fails(tmp_path):
    run = tile_run(tmp_path / "tile", slews=write_lib.deck_list(write_lib.TILE_DECK, "slew")[:3])
    with pytest.raises(write_lib.CharError, match="not 4"):
        write_lib.tile_figures(run, VDD)


def test_leakage_into_vss_fails(tmp_path):
    with pytest.raises(write_lib.CharError, match="out of VSS"):
        write_lib.tile_figures(tile_run(tmp_path / "tile", leak=(5e-9, -5e-9)), VDD)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_missing_or_garbled_run_fails(tmp_path, damage, capsys):
    run = tile_run(tmp_path / "tile")
    if damage == "missing":
        (run / "char_pins.txt").unlink()
    else:
        text = (run / "char_arcs.txt").read_text().splitlines()
        text[5] = text[5].replace("e", "x", 1)
        (run / "char_arcs.txt").write_text("\n".join(text) + "\n")
    code = write_lib.main(["write_lib.py", "tt", str(run), str(cell_run(tmp_path / "cell")), str(tmp_path / "out.lib")])
    assert code == 1 and not (tmp_path / "out.lib").exists()
    assert "write_lib:" in capsys.readouterr().err


def test_unknown_corner_fails():
    with pytest.raises(write_lib.CharError, match="no corner"):
        write_lib.corner_of("nokit")
