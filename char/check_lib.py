"""The tile's Liberty against the tile bench's figures of the same quantities, and the bench's
leakage against the ensemble study's tile figure."""
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import liberty  # noqa: E402
import tile_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TILE = "grotile_array_16x16_b10"
TOLERANCE = 0.05       # a Liberty figure against the bench's
STUDY_TOLERANCE = 0.05  # the bench's leakage against the study's tile
STUDY = ROOT / "study" / "leakage_ensemble" / "data" / "tile.csv"
# the bench's point: PRE_N's fall of t_pre_fall (304 ps rail to rail, 182.4 ps from 80 % to 20 %), no load
POINT = ((tile_post.SLEW_HIGH - tile_post.SLEW_LOW) * tile_post.stimulus("t_pre_fall"), 0.0)


class CheckError(Exception):
    """A figure that is missing or cannot be read."""


def bench_figures(text, bench="tile", corner="tt"):
    """{name: value} of the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise CheckError(f"{len(lines)} lines of bench {bench} at {corner}, not one")
    found = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)", item.strip())
        if not match:
            raise CheckError(f"bench {bench} at {corner}: {item!r} is not name=number")
        found[match[1]] = float(match[2])
    return found


def between(table, slew, load):
    """A table's entry at a grid load, straight between the two grid slews either side of slew."""
    j = np.nonzero(np.isclose(table.loads, load, rtol=1e-6, atol=1e-18))[0]
    if len(j) != 1:
        raise CheckError(f"load {load:.4g} F is no point of the table")
    if not table.slews[0] <= slew <= table.slews[-1] or np.any(np.diff(table.slews) <= 0):
        raise CheckError(f"slew {slew:.4g} s lies outside the table's rising slews {table.slews}")
    return float(np.interp(slew, table.slews, table.values[:, j[0]]))


def liberty_figures(path, vdd):
    """{what: (value, the bench figure it answers to)} of the tile in a Liberty file, in the
    bench's units: capacitances in fF, times in ps, leakage as the current out of VSS in nA."""
    library = liberty.read(path)
    cell = library.one("cell", TILE)
    _, farad, _ = liberty.units(library)
    found = {}
    for when, watts in liberty.leakage(cell, library).items():
        found[f"leakage when {when}"] = (watts / vdd * 1e9, "leak_na")
    found["cell_leakage_power"] = (cell.number("cell_leakage_power") * liberty.units(library)[2] / vdd * 1e9, "leak_na")
    pins = {"WL": "cap_wl{row}_ff", "PRE_N": "cap_pre_n_ff", "BL": "cap_bl{col}_ff", "BLB": "cap_blb{col}_ff"}
    for name, figure in pins.items():
        found[f"{name} capacitance"] = (liberty.pin(cell, name).number("capacitance") * farad * 1e15, figure)
    for name in ("BL", "BLB"):
        for kind, figure in (("cell_rise", "pre_delay_ps"), ("rise_transition", "pre_slew_ps")):
            table = liberty.enable_table(liberty.pin(cell, name), kind, library)
            found[f"{name} {kind} at {POINT[0] * 1e12:g} ps, {POINT[1] * 1e15:g} fF"] = (between(table, *POINT) * 1e12, figure)
    return found


def compare(lib, bench, tolerance=TOLERANCE):
    """[(what, Liberty value, bench value, within)] for every Liberty figure; CheckError when
    the bench lacks the figure one answers to."""
    rows = []
    row = next((int(m[1]) for name in bench if (m := re.fullmatch(r"cap_wl(\d+)_ff", name))), None)
    col = next((int(m[1]) for name in bench if (m := re.fullmatch(r"cap_bl(\d+)_ff", name))), None)
    for what, (value, figure) in lib.items():
        figure = figure.format(row=row, col=col)
        if figure not in bench:
            raise CheckError(f"the bench prints no {figure}, which {what} answers to")
        rows.append((what, value, bench[figure], abs(value - bench[figure]) <= tolerance * abs(bench[figure])))
    return rows


def study_tile_na(corner, path=STUDY):
    """The ensemble study's mean standby current of the tile (uniform data, the kit's spread), nA."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no study figures {path}")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("corner") == corner and row.get("spread") == "kit"]
    if len(rows) != 1:
        raise CheckError(f"{path}: {len(rows)} rows of corner {corner} with the kit's spread, not one")
    try:
        return float(rows[0]["uniform_mean_pa"]) / 1000
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"{path}: the uniform mean at {corner} is no number") from None


def against_study(leak_na, corner, path=STUDY, tolerance=STUDY_TOLERANCE):
    """(the study's figure, whether the bench's leakage lies within tolerance of it)."""
    study = study_tile_na(corner, path)
    return study, abs(leak_na - study) <= tolerance * study
