"""Figures of one bitcell from a CACE run of cell_bench.sch: one row of CACE's data file, in V and A."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import cell_post  # noqa: E402
import measure  # noqa: E402

# the columns of the data file, as the datasheets' variables list them
NAMES = ("read_snm", "hold_snm", "write_margin", "leakage", "retention")


def butterfly(blocks, first):
    """The butterfly of the pair of blocks at index first (Q swept, then QB swept)."""
    if len(blocks) < first + 2:
        raise measure.MeasureError(f"butterfly pair {first} missing: {len(blocks)} blocks")
    a, b = blocks[first], blocks[first + 1]
    return measure.snm(measure.column(a, "v(q)"), measure.column(a, "v(qb)"),
                       measure.column(b, "v(qb)"), measure.column(b, "v(q)"))


def hold_grid(blocks):
    """{supply in V: Butterfly} of the hold sweeps, which must cover the cell bench's grid."""
    if len(blocks) % 2:
        raise measure.MeasureError(f"hold: {len(blocks)} blocks, not pairs")
    grid = {}
    for first in range(0, len(blocks), 2):
        supplies = measure.column(blocks[first], "v(vdd)")
        if abs(supplies.max() - supplies.min()) > 1e-6:
            raise measure.MeasureError("a hold sweep whose supply moves")
        supply = round(float(supplies[0]), 4)
        if supply in grid:
            raise measure.MeasureError(f"hold: the supply {supply} V swept twice")
        grid[supply] = butterfly(blocks, first)
    if sorted(grid) != sorted(cell_post.GRID):
        raise measure.MeasureError(f"the hold sweeps cover {len(grid)} supplies, not the cell bench's grid of {len(cell_post.GRID)}")
    return grid


def figures(folder, vdd):
    """{name: value} in V (margins, retention) and A (leakage) from the run folder's curves."""
    write, read, leak, hold = cell_post.curves(folder)
    if len(write) != 1 or len(read) != 2:
        raise measure.MeasureError(f"blocks: write {len(write)}, read {len(read)}")
    grid = hold_grid(hold)
    return {
        "read_snm": measure.snm_mv(butterfly(read, 0)) / 1e3,
        "hold_snm": measure.snm_mv(grid[cell_post.HOLD_SUPPLY]) / 1e3,
        "write_margin": measure.write_margin_mv(vdd, *cell_post.write_trips(write[0], "")) / 1e3,
        "leakage": cell_post.leakage(leak, "", vdd) * 1e-12,
        "retention": measure.retention_mv([(supply, measure.signed_snm(one)) for supply, one in grid.items()]) / 1e3,
    }


def main(argv):
    if len(argv) != 4:
        print("usage: cell_figures.py FOLDER VDD DATAFILE", file=sys.stderr)
        return 2
    folder, vdd, datafile = argv[1:]
    try:
        vdd = float(vdd)
        if not (math.isfinite(vdd) and vdd > 0):
            raise ValueError(f"a supply of {vdd} V")
        out = figures(folder, vdd)
    except (measure.MeasureError, ValueError) as error:
        print(f"cell_figures: cannot measure: {error}", file=sys.stderr)
        return 1
    # written only whole, so that a failed run leaves CACE no data file
    target = Path(folder) / datafile
    part = target.with_name(target.name + ".part")
    part.write_text(" ".join(f"{out[name]:.10e}" for name in NAMES) + "\n")
    part.replace(target)
    for name in NAMES:
        print(f"{name} = {out[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
