"""Post script of the pattern benches: errors and min_diff_mv from pattern_waves.txt, and the bits read."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SIZE = 16
MARGIN_MV = 100.0
STIMULUS = Path(__file__).resolve().parent / "stimulus.spice"

PATTERNS = {
    "checkerboard": lambda row, col: (row + col) % 2,
    "inverse": lambda row, col: 1 - (row + col) % 2,
    "walking": lambda row, col: int(row == col),
}


def stimulus(name):
    """A time parameter of benches/stimulus.spice in seconds."""
    found = re.search(rf"^\.param {name}=([\d.]+)([pn])\s*$", STIMULUS.read_text(), re.M)
    if not found:
        raise measure.MeasureError(f"stimulus.spice names no {name}")
    return float(found[1]) * {"p": 1e-12, "n": 1e-9}[found[2]]


def signed_mv(bit, bl, blb):
    """The read differential in mV, positive when it has the stored bit's sign: a 1
    (Q high) discharges BLB, a 0 discharges BL."""
    return 1000.0 * ((bl - blb) if bit else (blb - bl))


def reads(block, vdd, read_delay, size=SIZE):
    """{(row, col): (BL, BLB) at the sense instant of the row's read}, or None for a row
    whose wordline does not rise three times (to set, to write, to read)."""
    time = measure.column(block, "time")
    found = {}
    for row in range(size):
        rises = measure.crossings(time, measure.column(block, f"v(wl{row})"), vdd / 2)
        if len(rises) != 3:
            for col in range(size):
                found[row, col] = None
            continue
        sense = rises[2] + read_delay
        if sense > time[-1]:
            raise measure.MeasureError(f"the waves end at {time[-1]:.4g} s, before row {row}'s sense at {sense:.4g} s")
        for col in range(size):
            found[row, col] = (float(np.interp(sense, time, measure.column(block, f"v(bl{col})"))),
                               float(np.interp(sense, time, measure.column(block, f"v(blb{col})"))))
    return found


def figures(pattern, sensed):
    """(errors, min_diff_mv): a bit is wrong when its signed differential is under
    MARGIN_MV or its read was never sensed, which counts at measure.FAIL_MIN."""
    if pattern not in PATTERNS:
        raise measure.MeasureError(f"no pattern {pattern}")
    if not sensed:
        raise measure.MeasureError("no read sensed")
    diffs = []
    for (row, col), pair in sorted(sensed.items()):
        diffs.append(measure.FAIL_MIN if pair is None else signed_mv(PATTERNS[pattern](row, col), *pair))
    return sum(diff < MARGIN_MV for diff in diffs), min(diffs)


def read_bits(pattern, sensed, size=SIZE):
    """The bit each read returned, row by row: the stored bit where the signed differential
    is positive, its complement where negative, x where it is zero or was never sensed."""
    if pattern not in PATTERNS:
        raise measure.MeasureError(f"no pattern {pattern}")
    rows = []
    for row in range(size):
        bits = []
        for col in range(size):
            if (row, col) not in sensed:
                raise measure.MeasureError(f"no read of row {row}, column {col}")
            pair = sensed[row, col]
            if pair is None:
                bits.append("x")
                continue
            bit = PATTERNS[pattern](row, col)
            diff = signed_mv(bit, *pair)
            bits.append("x" if diff == 0 else str(bit if diff > 0 else 1 - bit))
        rows.append(bits)
    return rows


def write_reads(path, pattern, rows):
    """pattern_reads.txt: the bits of read_bits, one row a line, column 0 first."""
    lines = [f"// bits read by the pattern bench {pattern}, written by benches/pattern_post.py",
             "// row r on line r + 3, columns 0 to 15 from the left; 1 where BL lies above BLB at the sense instant, "
             "x where the two are equal or nothing was sensed"]
    lines += [" ".join(bits) for bits in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run_figures(folder, vdd, pattern):
    """errors and min_diff_mv of the run folder's pattern_waves.txt; the bits read go
    to pattern_reads.txt beside it."""
    blocks = measure.read_blocks(Path(folder) / "pattern_waves.txt")
    if len(blocks) != 1:
        raise measure.MeasureError(f"pattern_waves.txt holds {len(blocks)} blocks, not 1")
    sensed = reads(blocks[0], vdd, stimulus("t_read"))
    errors, least = figures(pattern, sensed)
    write_reads(Path(folder) / "pattern_reads.txt", pattern, read_bits(pattern, sensed))
    return {"errors": errors, "min_diff_mv": least}


def main(argv):
    return measure.post_main("pattern_post", argv, run_figures, words="PATTERN")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
