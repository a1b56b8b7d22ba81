"""Post script of the cell bench: prints its figures from the curves in the run folder."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CELLS = ("10", "15", "20")
# write timeline of the deck (stimulus.spice: t_reset 20n, t_ramp 1u): the two WL ramps
RAMPS = {"a": (40e-9, 1040e-9), "b": (1100e-9, 2100e-9)}
HOLD_SUPPLY = 1.5
# the deck's retention grid: 100 mV steps down to 0.5 V, 10 mV from 0.45 to 0.2 V, then 0.15 and 0.1 V
GRID = [round(1.5 - 0.1 * i, 2) for i in range(11)] + [round(0.45 - 0.01 * i, 2) for i in range(26)] + [0.15, 0.1]


def butterflies(blocks, first):
    """{cell: Butterfly} from the pair of blocks at index first (Q swept, QB swept)."""
    if len(blocks) < first + 2:
        raise measure.MeasureError(f"butterfly pair {first} missing: {len(blocks)} blocks")
    a, b = blocks[first], blocks[first + 1]
    return {cell: measure.snm(measure.column(a, f"v(q{cell})"), measure.column(a, f"v(qb{cell})"),
                              measure.column(b, f"v(qb{cell})"), measure.column(b, f"v(q{cell})"))
            for cell in CELLS}


def write_trips(block, cell):
    """([trip of each side], [gap of each side]) in V."""
    time = measure.column(block, "time")
    trips, gaps = [], []
    for side, (start, stop) in RAMPS.items():
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise measure.MeasureError(f"write ramp {side} holds {inside.sum()} points")
        q, qb = measure.column(block, f"v(q{cell})")[inside], measure.column(block, f"v(qb{cell})")[inside]
        trips.append(measure.trip(measure.column(block, "v(wl)")[inside], q, qb, falling=(side == "a")))
        gaps.append(measure.gap(q, qb, falling=(side == "a")))
    return trips, gaps


def leakage(blocks, cell, vdd):
    """The worse of the two stored states, each from its .op (one row a block). The deck
    ties Q to its rail through 1 kohm while solving, so 'held' checks that the solution
    is the state meant (a tie left off or swapped in the deck fails it)."""
    if len(blocks) != 2:
        raise measure.MeasureError(f"leakage: {len(blocks)} blocks, not 2")
    worst = None
    for state, block in zip((1, 0), blocks):
        q, qb = measure.column(block, f"v(q{cell})")[-1], measure.column(block, f"v(qb{cell})")[-1]
        held = (q > 0.9 * vdd and qb < 0.1 * vdd) if state else (q < 0.1 * vdd and qb > 0.9 * vdd)
        currents = [measure.column(block, f"i({name}{cell})")[-1] for name in ("vdd", "vbl", "vblb")]
        value = measure.leak_pa(currents, held)
        worst = value if worst is None else max(worst, value)
    return worst


def curves(folder):
    """The blocks of the run folder's four curve files: write, read, leakage, hold."""
    return tuple(measure.read_blocks(Path(folder) / f"cell_{name}.txt") for name in ("write", "read", "leak", "hold"))


def figures(folder, vdd):
    write, read, leak, hold = curves(folder)
    if len(write) != 1 or len(read) != 2 or len(hold) % 2:
        raise measure.MeasureError(f"blocks: write {len(write)}, read {len(read)}, hold {len(hold)}")
    out = {}
    reads = butterflies(read, 0)
    grid = {}
    for first in range(0, len(hold), 2):
        supplies = measure.column(hold[first], "v(vdd10)")
        supply = round(float(supplies[0]), 4)
        if abs(supplies.max() - supplies.min()) > 1e-6:
            raise measure.MeasureError("a hold sweep whose supply moves")
        grid[supply] = butterflies(hold, first)
    if sorted(grid) != sorted(GRID):
        raise measure.MeasureError(f"the hold sweeps cover {len(grid)} supplies, not the deck's grid of {len(GRID)}")
    for cell in CELLS:
        out[f"read_snm_b{cell}_mv"] = measure.snm_mv(reads[cell])
        out[f"hold_snm_b{cell}_mv"] = measure.snm_mv(grid[HOLD_SUPPLY][cell])
        out[f"write_b{cell}_mv"] = measure.write_margin_mv(vdd, *write_trips(write[0], cell))
        out[f"leak_b{cell}_pa"] = leakage(leak, cell, vdd)
        out[f"drv_b{cell}_mv"] = measure.retention_mv([(supply, measure.signed_snm(cells[cell])) for supply, cells in grid.items()])
    out["read_snm_spread_pct"] = measure.spread_pct(measure.signed_snm(reads["10"]), measure.signed_snm(reads["20"]))
    return out


def main(argv):
    return measure.post_main("cell_post", argv, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
