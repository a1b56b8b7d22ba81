"""Post script of the neighbour bench: how far a neighbour's data moves a column's read differential."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from pattern_post import stimulus  # noqa: E402

SIZE = 16
LEVEL_MV = 100.0
READS = 6
# the victim's high line, then for odd and for even victims the reads in which the
# neighbours store 0 (their BL falls) and 1 (their BLB falls)
CASES = (("bl", (0, 1), (2, 1)), ("blb", (4, 3), (4, 5)))


def signed(block, side, col):
    """The victim's differential in mV, positive when its high line is the higher."""
    bl, blb = measure.column(block, f"v(bl{col})"), measure.column(block, f"v(blb{col})")
    return 1000.0 * ((bl - blb) if side == "bl" else (blb - bl))


def rises(block, vdd, reads=READS):
    """The time at which each read's wordline crosses VDD/2 rising, once each."""
    time = measure.column(block, "time")
    found = []
    for row in range(reads):
        times = measure.crossings(time, measure.column(block, f"v(wl{row})"), vdd / 2)
        if len(times) != 1:
            raise measure.MeasureError(f"wl{row} rises {len(times)} times, not once")
        found.append(times[0])
    return found


def victims(block, vdd, read_delay, size=SIZE):
    """[(column, side, [(delay to LEVEL_MV before the sense instant or None, the wave after
    the wordline rise as a function of delay)] for the two neighbour states)] of every
    column and both lines."""
    time = measure.column(block, "time")
    start = rises(block, vdd)
    if max(start) + read_delay > time[-1]:
        raise measure.MeasureError(f"the waves end at {time[-1]:.4g} s, before the last sense")
    found = []
    for side, odd, even in CASES:
        for col in range(size):
            wave = signed(block, side, col)
            states = []
            for read in (odd if col % 2 else even):
                within = (time >= start[read]) & (time <= start[read] + read_delay)
                reach = measure.crossings(time[within], wave[within], LEVEL_MV)
                delay = reach[0] - start[read] if reach else None
                states.append((delay, lambda t, r=read, w=wave: float(np.interp(start[r] + t, time, w))))
            found.append((col, side, states))
    return found


def spread(states, read_delay):
    """(per cent that the neighbour's data moves the differential at the instant the
    faster state reaches LEVEL_MV, per cent at read_delay, least differential at that
    instant, delay of the faster state in ps). FAIL_MAX when neither state reaches
    LEVEL_MV."""
    reached = [(delay, index) for index, (delay, _) in enumerate(states) if delay is not None]
    at_read = [wave(read_delay) for _, wave in states]
    if max(at_read) <= 0:
        raise measure.MeasureError(f"no differential at the sense instant ({at_read})")
    late = 100.0 * (max(at_read) - min(at_read)) / max(at_read)
    if not reached:
        return measure.FAIL_MAX, late, measure.FAIL_MIN, measure.FAIL_MAX
    delay, first = min(reached)
    other = states[1 - first][1](delay)
    return 100.0 * (LEVEL_MV - other) / LEVEL_MV, late, min(other, LEVEL_MV), delay * 1e12


def figures(found, read_delay):
    """{name: value} of the worst victim."""
    if not found:
        raise measure.MeasureError("no victim")
    results = [spread(states, read_delay) for _, _, states in found]
    return {"spread_pct": max(r[0] for r in results), "spread_2ns_pct": max(r[1] for r in results),
            "diff_mv": min(r[2] for r in results), "reach_ps": max(r[3] for r in results)}


def run_figures(folder, vdd):
    """The bench's figures from the run folder's neighbour_waves.txt."""
    blocks = measure.read_blocks(Path(folder) / "neighbour_waves.txt")
    if len(blocks) != 1:
        raise measure.MeasureError(f"neighbour_waves.txt holds {len(blocks)} blocks, not 1")
    read_delay = stimulus("t_read")
    return figures(victims(blocks[0], vdd, read_delay), read_delay)


def main(argv):
    return measure.post_main("neighbour_post", argv, run_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
