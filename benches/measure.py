"""Curve arithmetic of the cell bench, shared by the post scripts, CACE and the studies."""
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# A sample without a valid result gets a value far enough past every limit that one such
# sample in 40 fails a 3-sigma row on its own. The value goes on past the bound by the
# amount measured, so that it still moves with the mismatch sample.
FAIL_MIN = -10000.0  # a minimum row's value for a sample without a valid result
FAIL_MAX = 10000.0   # a maximum row's value for a sample without a valid result


class MeasureError(Exception):
    """An input that can't be measured: missing, empty, garbled or inconsistent."""


# ngspice data files

def read_blocks(path):
    """The blocks of a wrdata file written with wr_vecnames (and perhaps appendwrite):
    a list of {vector name: array}, one dict per header line. Lines starting with '*'
    before the first header are a title and are skipped. Raises MeasureError on a
    missing or empty file, a line that is not numbers, or a row of the wrong length."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    blocks, names, rows = [], None, []

    def close():
        if names is not None:
            if not rows:
                raise MeasureError(f"{path}: a block with no rows")
            table = np.array(rows, dtype=float)
            blocks.append({name: table[:, i] for i, name in enumerate(names)})

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            if names is not None:
                raise MeasureError(f"{path}:{number}: a title line after the data began")
            continue
        if _is_number(words[0]):
            if names is None:
                raise MeasureError(f"{path}:{number}: numbers before any header")
            if len(words) != len(names) or not all(map(_is_number, words)):
                raise MeasureError(f"{path}:{number}: a row of {len(words)} fields under {len(names)} names, or not numbers")
            rows.append([float(word) for word in words])
        else:
            if any(_is_number(word) for word in words):
                raise MeasureError(f"{path}:{number}: a garbled line: {line[:60]!r}")
            close()
            names, rows = [word.lower() for word in words], []
    close()
    if not blocks:
        raise MeasureError(f"{path} holds no data")
    for block in blocks:
        for name, values in block.items():
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{path}: {name} holds a value that is not finite")
    return blocks


def write_blocks(path, blocks, digits=10, title=None):
    """Write blocks as read_blocks reads them (and ngspice's wrdata writes them): a
    header of names, then rows; TITLE, when given, goes first as a '*' line."""
    lines = [f"* {title}"] if title else []
    for block in blocks:
        names = list(block)
        lines.append(" ".join(names))
        lines += [" ".join(f"{value:.{digits}e}" for value in row) for row in zip(*(block[name] for name in names))]
    Path(path).write_text("\n".join(lines) + "\n")


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def column(block, name):
    try:
        return block[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} among {sorted(block)}") from None


# Static noise margin

@dataclass
class Butterfly:
    """snm: the smaller lobe (signed), in the curves' unit; lobes: (upper-left, lower-right);
    crossings: how many times the two curves cross inside their common range;
    metastable: whether one of those crossings is a metastable point (see snm)."""

    snm: float
    lobes: tuple
    crossings: int
    metastable: bool = True

    @property
    def bistable(self):
        return self.metastable and self.snm > 0


def snm(q_swept, qb_read, qb_swept, q_read, points=4001):
    """The butterfly of a cell from two sweeps: curve A forces Q and reads QB, curve B
    forces QB and reads Q. Both are drawn in the (Q, QB) plane.

    Along each line of slope +1 (x - y = c) the largest nested square's diagonal joins
    the two curves, so a lobe's square side is half the largest difference d(c) of
    x + y between the curves along such lines. In the upper-left lobe (Q low) curve A
    lies above curve B (d > 0), in the lower-right lobe below it (d < 0). Going up in
    c, d falls through zero at the metastable point and rises through zero at the two
    stable points. The lobes are split at the (middle) metastable crossing, or at
    c = 0 when there is none; each lobe is the largest d/2 (upper-left) or -d/2
    (lower-right) on its side, so a lobe whose curves have passed through each other
    gives zero or less, and so does a butterfly with one crossing."""
    a = _oriented(np.asarray(q_swept, float), np.asarray(qb_read, float), "curve A (Q swept)")
    b = _oriented(np.asarray(q_read, float), np.asarray(qb_swept, float), "curve B (QB swept)")
    lo, hi = max(a[0][0], b[0][0]), min(a[0][-1], b[0][-1])
    if not hi > lo:
        raise MeasureError("the two curves share no range of Q - QB")
    c = np.linspace(lo, hi, points)
    d = np.interp(c, *a) - np.interp(c, *b)  # (x + y) of A minus that of B
    sign = np.sign(d)
    nonzero = np.nonzero(sign)[0]
    changes = np.nonzero(np.diff(sign[nonzero]))[0]
    falling = [_zero(c, d, nonzero[i], nonzero[i + 1]) for i in changes if d[nonzero[i]] > 0]
    split = falling[len(falling) // 2] if falling else min(max(0.0, lo), hi)
    left, right = c <= split, c >= split
    upper_left = float(np.max(d[left]) / 2) if left.any() else -math.inf
    lower_right = float(np.max(-d[right]) / 2) if right.any() else -math.inf
    return Butterfly(min(upper_left, lower_right), (upper_left, lower_right), len(changes), bool(falling))


def _oriented(x, y, what):
    """(c, t) = (x - y, x + y) of a decreasing curve, sorted by c with repeats dropped."""
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise MeasureError(f"{what}: needs two equal vectors of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: holds a value that is not finite")
    c, t = x - y, x + y
    order = np.argsort(c, kind="stable")
    c, t = c[order], t[order]
    keep = np.concatenate([[True], np.diff(c) > 0])
    return c[keep], t[keep]


def _zero(c, d, i, j):
    return float(c[i] - d[i] * (c[j] - c[i]) / (d[j] - d[i]))


# Write trip

def trip(wl, q, qb, falling):
    """The wordline voltage where Q crosses QB, going down (falling, Q written to 0) or
    up; None when it never does. Only the first crossing counts."""
    wl, q, qb = (np.asarray(v, float) for v in (wl, q, qb))
    if not (wl.shape == q.shape == qb.shape) or wl.ndim != 1 or len(wl) < 2:
        raise MeasureError("trip: needs three equal vectors of two points or more")
    if not (np.all(np.isfinite(wl)) and np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise MeasureError("trip: a value that is not finite")
    d = (q - qb) if falling else (qb - q)
    if d[0] <= 0:
        raise MeasureError("trip: the cell does not start in the state to be written over")
    below = np.nonzero(d <= 0)[0]
    if not len(below):
        return None
    j = below[0]
    i = j - 1
    share = d[i] / (d[i] - d[j])
    return float(wl[i] + share * (wl[j] - wl[i]))


def gap(q, qb, falling):
    """How close the cell came to flipping in a write ramp: the least Q - QB (falling)
    or QB - Q, in V; zero or less once it has flipped."""
    q, qb = np.asarray(q, float), np.asarray(qb, float)
    if q.shape != qb.shape or q.ndim != 1 or not len(q):
        raise MeasureError("gap: needs two equal vectors")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise MeasureError("gap: a value that is not finite")
    return float(np.min(q - qb if falling else qb - q))


def write_margin_mv(vdd, trips, gaps=None):
    """VDD minus the trip voltage, the worse side, in mV. A side that does not flip by
    VDD makes the sample FAIL_MIN less its shortfall in mV: the trip's excess over VDD,
    or, for a side that never flips, half of VDD (the ramp's excess) plus its gap."""
    if not trips:
        raise MeasureError("write margin: no side given")
    gaps = list(gaps) if gaps is not None else [0.0] * len(trips)
    if len(gaps) != len(trips):
        raise MeasureError("write margin: one gap a side")
    shortfall = 0.0
    for one, left in zip(trips, gaps):
        if one is None or not math.isfinite(one):
            shortfall += 1000.0 * (0.5 * vdd + max(0.0, left if math.isfinite(left) else 0.0))
        elif one > vdd:
            shortfall += 1000.0 * (one - vdd)
    if shortfall > 0 or any(one is None or not math.isfinite(one) for one in trips):
        return FAIL_MIN - shortfall
    return 1000.0 * min(vdd - one for one in trips)


# Retention, leakage, spread

def retention_mv(grid):
    """[(supply in V, signed hold SNM)] on a fixed grid: the lowest supply from which
    every point up to the top holds (SNM above zero), in mV. FAIL_MAX plus the top
    point's closed SNM in mV when the top point does not hold; FAIL_MAX plus the lowest
    point's SNM in mV when even the lowest point holds (the floor reached, the
    retention not measured)."""
    if not grid:
        raise MeasureError("retention: an empty grid")
    points = sorted(grid, reverse=True)
    if len({supply for supply, _ in points}) != len(points):
        raise MeasureError("retention: a supply appears twice in the grid")
    if not points[0][1] > 0:
        return FAIL_MAX - 1000.0 * min(points[0][1], 0.0)
    lowest = points[0][0]
    for supply, margin in points[1:]:
        if not margin > 0:
            return 1000.0 * lowest
        lowest = supply
    return FAIL_MAX + 1000.0 * points[-1][1]


def leak_pa(source_currents, held):
    """The standby current of one cell in pA: the current that flows out of its supply
    and bitline sources (ngspice gives a source's current into its + node as positive,
    so the sum is negated). FAIL_MAX plus the current in pA when the cell did not hold
    the stored state."""
    source_currents = list(source_currents)
    if not source_currents:
        raise MeasureError("leakage: no source current given")
    total = -sum(source_currents)
    if not math.isfinite(total):
        raise MeasureError("leakage: a current that is not a number")
    if not held:
        return FAIL_MAX + abs(total) * 1e12
    return total * 1e12


def spread_pct(snm_low, snm_high):
    """How far the first read SNM lies below the second, as a share of the second, in %.
    Both are signed SNMs in one unit; when either is zero or less (no valid SNM), the
    figure is FAIL_MAX plus the closed one in thousandths of that unit."""
    if not (snm_low > 0 and snm_high > 0):
        return FAIL_MAX - 1000.0 * min(snm_low, snm_high, 0.0)
    return 100.0 * (snm_high - snm_low) / snm_high


def snm_mv(butterfly):
    """A butterfly's SNM in mV as the bench prints it; unless bistable, FAIL_MIN less
    the closed lobe in mV."""
    if butterfly.bistable:
        return 1000.0 * butterfly.snm
    return FAIL_MIN + 1000.0 * min(butterfly.snm, 0.0)


def signed_snm(butterfly):
    """The SNM with a butterfly that is not bistable counted as zero or less."""
    return butterfly.snm if butterfly.bistable else min(butterfly.snm, 0.0)


# Waves

def crossings(time, wave, level, rising=True):
    """The times at which a wave passes a level upward (rising) or downward, interpolated
    between the samples either side; a sample on the level ends a crossing, not starts one."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.ndim != 1:
        raise MeasureError(f"a wave of {wave.shape} samples against a time axis of {time.shape}")
    over = (wave - level) if rising else (level - wave)
    at = np.nonzero((over[:-1] < 0) & (over[1:] >= 0))[0]
    return [float(time[i] + (time[i + 1] - time[i]) * over[i] / (over[i] - over[i + 1])) for i in at]


# Stop times

STOP_SHARE = 1e-5  # ngspice prints a deck's stop time to six digits


def stop_times(path):
    """{analysis: stop time in s} from the file a deck writes beside its waves, one
    'name value' line an analysis. Raises MeasureError on a missing or empty file, a
    garbled line, a name given twice or a stop time that is not above zero."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no stop-time file {path}")
    stops = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not _is_number(words[1]) or float(words[1]) <= 0 or not math.isfinite(float(words[1])):
            raise MeasureError(f"{path}:{number}: not 'name stop-time': {line[:60]!r}")
        if words[0] in stops:
            raise MeasureError(f"{path}:{number}: {words[0]} given twice")
        stops[words[0]] = float(words[1])
    if not stops:
        raise MeasureError(f"{path} holds no stop time")
    return stops


def reaches_stop(time, stops, name, what):
    """Raise MeasureError unless the time axis runs to the deck's stop time of analysis
    name (within STOP_SHARE of it): a run cut short is not measured."""
    if name not in stops:
        raise MeasureError(f"no stop time for {name} among {sorted(stops)}")
    time = np.asarray(time, float)
    if not len(time) or time[-1] < stops[name] * (1 - STOP_SHARE):
        end = time[-1] if len(time) else float("nan")
        raise MeasureError(f"{what} stops at {end:g} s, short of the deck's {stops[name]:g} s")


# Post scripts

def post_main(name, argv, figures, words=""):
    """The main of a bench's post script: the run folder and VDD from the command line
    (after the words the script takes first) or from signoff's SIGNOFF_DIR and
    SIGNOFF_VDD, then 'name = value' for every figure that figures(folder, vdd, *words)
    returns. Exit 2 on bad arguments, 1 when the run cannot be measured."""
    given = len(words.split())
    if len(argv) == 1 + given + 2:
        folder, vdd = argv[-2], argv[-1]
    elif len(argv) == 1 + given and "SIGNOFF_DIR" in os.environ and "SIGNOFF_VDD" in os.environ:
        folder, vdd = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"]
    else:
        print(f"usage: {name}.py {words + ' ' if words else ''}[FOLDER VDD] (or SIGNOFF_DIR and SIGNOFF_VDD set)",
              file=sys.stderr)
        return 2
    try:
        found = figures(folder, float(vdd), *argv[1:1 + given])
    except (MeasureError, ValueError) as error:
        print(f"{name}: cannot measure: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0
