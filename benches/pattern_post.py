"""Post script of the pattern benches: errors, min_diff_mv and the lines' extremes, and the bits read."""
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


def extremes(block, size=SIZE):
    """(greatest, least) voltage that any BL or BLB reaches in the waves."""
    waves = [measure.column(block, f"v({side}{col})") for side in ("bl", "blb") for col in range(size)]
    if any(not len(wave) or not np.all(np.isfinite(wave)) for wave in waves):
        raise measure.MeasureError("a bitline wave is empty or not finite")
    return max(float(np.max(wave)) for wave in waves), min(float(np.min(wave)) for wave in waves)


def disturbance(block, vdd, size=SIZE):
    """{"high": (volts, row, col, time), "low": ...}: the most that an unselected cell's storage
    node moves while its own bitline lies below 0 V. A node on the line (Q on BL, QB on BLB) that
    holds a 1 counts its drop below VDD, one that holds a 0 its distance from 0 V; a cell is
    unselected through a dip when its wordline stays below a tenth of VDD from the dip's first
    sample to its last. Waves without such a dip give zeros at row and column -1."""
    time = measure.column(block, "time")
    worst = {"high": (0.0, -1, -1, 0.0), "low": (0.0, -1, -1, 0.0)}
    for col in range(size):
        for side, node in (("bl", "q"), ("blb", "qb")):
            under = (measure.column(block, f"v({side}{col})") < 0).astype(int)
            edges = np.diff(np.concatenate([[0], under, [0]]))
            for first, stop in zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]):
                for row in range(size):
                    if np.max(measure.column(block, f"v(wl{row})")[first:stop]) >= vdd / 10:
                        continue
                    wave = measure.column(block, f"v(xa.{node}_r{row}_c{col})")[first:stop]
                    kind, moved = ("high", vdd - wave) if wave[0] > vdd / 2 else ("low", np.abs(wave))
                    at = int(np.argmax(moved))
                    if moved[at] > worst[kind][0]:
                        worst[kind] = (float(moved[at]), row, col, float(time[first + at]))
    return worst


def run_figures(folder, vdd, pattern):
    """errors, min_diff_mv and the lines' extremes of the run folder's pattern_waves.txt;
    the bits read go to pattern_reads.txt beside it."""
    blocks = measure.read_blocks(Path(folder) / "pattern_waves.txt")
    if len(blocks) != 1:
        raise measure.MeasureError(f"pattern_waves.txt holds {len(blocks)} blocks, not 1")
    sensed = reads(blocks[0], vdd, stimulus("t_read"))
    errors, least = figures(pattern, sensed)
    write_reads(Path(folder) / "pattern_reads.txt", pattern, read_bits(pattern, sensed))
    high, low = extremes(blocks[0])
    return {"errors": errors, "min_diff_mv": least, "line_high_v": high, "line_low_v": low}


def main(argv):
    return measure.post_main("pattern_post", argv, run_figures, words="PATTERN")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
