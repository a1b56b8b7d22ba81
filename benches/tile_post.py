"""Post script of the tile bench, and the tile's wave arithmetic that the characteriser shares."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

STIMULUS = Path(__file__).resolve().parent / "stimulus.spice"
SETTLED_V = 0.01     # a line is precharged within 10 mV of VDD
SLEW_LOW, SLEW_HIGH = 0.2, 0.8   # the Liberty's slew thresholds, shares of the swing


def stimulus(name):
    """A time parameter of benches/stimulus.spice in seconds."""
    found = re.search(rf"^\.param {name}=([\d.]+)([pn])\s*$", STIMULUS.read_text(), re.M)
    if not found:
        raise measure.MeasureError(f"stimulus.spice names no {name}")
    return float(found[1]) * {"p": 1e-12, "n": 1e-9}[found[2]]


def edge(time, wave, level, rising, which=0, what="wave"):
    """The which-th crossing (Python index), or MeasureError."""
    found = measure.crossings(time, wave, level, rising)
    try:
        return found[which]
    except IndexError:
        raise measure.MeasureError(f"{what} passes {level:.4g} {'upward' if rising else 'downward'} "
                                   f"{len(found)} times; crossing {which} is wanted") from None


def lines(size):
    return [f"v(bl{c})" for c in range(size)] + [f"v(blb{c})" for c in range(size)]


def size_of(block):
    """The number of columns whose lines the block holds."""
    size = sum(1 for name in block if re.fullmatch(r"v\(bl\d+\)", name))
    if size < 1 or any(name not in block for name in lines(size)):
        raise measure.MeasureError(f"the waves hold no whole set of BL and BLB lines: {sorted(block)[:6]}...")
    return size


def settle_ns(block, vdd):
    """From PRE_N's first fall through VDD/2 until every line stays within SETTLED_V of VDD,
    before PRE_N rises again; measure.FAIL_MAX when a line has not settled by then."""
    time = measure.column(block, "time")
    pre = measure.column(block, "v(pre_n)")
    start = edge(time, pre, vdd / 2, False, what="PRE_N")
    end = next((t for t in measure.crossings(time, pre, vdd / 2, True) if t > start), time[-1])
    level, last = vdd - SETTLED_V, start
    inside = (time >= start) & (time <= end)
    for name in lines(size_of(block)):
        wave = measure.column(block, name)
        low = np.nonzero(inside & (wave < level))[0]
        if not len(low):
            continue
        i = low[-1]
        if i + 1 >= len(time) or time[i + 1] > end:
            return measure.FAIL_MAX
        last = max(last, time[i] + (time[i + 1] - time[i]) * (level - wave[i]) / (wave[i + 1] - wave[i]))
    return (last - start) * 1e9


def precharge_arc(block, vdd, names=None):
    """(delay, slew) in s of the slowest of the named lines (default: every BL and BLB) that
    PRE_N's first fall raises from 0 V: from PRE_N's fall through VDD/2 to the line's rise
    through VDD/2, and the line's rise from SLEW_LOW to SLEW_HIGH of VDD. Only lines below
    VDD/2 when PRE_N starts to fall count; MeasureError when none is."""
    time = measure.column(block, "time")
    pre = measure.column(block, "v(pre_n)")
    start = edge(time, pre, vdd / 2, False, 0, "PRE_N")
    begin = max((t for t in measure.crossings(time, pre, vdd * 0.99, False) if t <= start), default=time[0])
    delays, slews = [], []
    for name in names or lines(size_of(block)):
        wave = measure.column(block, name)
        if np.interp(begin, time, wave) > vdd / 2:
            continue
        after = time >= begin
        t, w = time[after], wave[after]
        rise = [edge(t, w, share * vdd, True, 0, name) for share in (SLEW_LOW, 0.5, SLEW_HIGH)]
        delays.append(rise[1] - start)
        slews.append(rise[2] - rise[0])
    if not delays:
        raise measure.MeasureError("no line is at 0 V when PRE_N falls")
    return max(delays), max(slews)


def charge_ff(block, source, wave, vdd, which, t_fast, falling=False):
    """Charge over swing in fF: what the source delivered from t_fast before the wave's
    which-th edge through VDD/2 (falling or rising) until t_fast before its next edge the
    other way (or the end of the waves)."""
    time = measure.column(block, "time")
    volts = measure.column(block, wave)
    amperes = measure.column(block, f"i({source})")
    start = edge(time, volts, vdd / 2, not falling, which, wave)
    back = [t for t in measure.crossings(time, volts, vdd / 2, falling) if t > start]
    end = (back[0] if back else time[-1] + t_fast) - t_fast
    grid = np.union1d(time[(time > start - t_fast) & (time < end)], [start - t_fast, end])
    current = np.interp(grid, time, amperes)
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid)))
    return abs(charge) / vdd * 1e15


def read_diff_mv(block, vdd, row, t_read):
    """Least signed differential over the columns t_read after WL[row] first rises through
    VDD/2; row stores a checkerboard, (row + c) mod 2 in column c."""
    time = measure.column(block, "time")
    sense = edge(time, measure.column(block, f"v(wl{row})"), vdd / 2, True, 0, f"WL[{row}]") + t_read
    if sense > time[-1]:
        raise measure.MeasureError(f"the waves end before the sense instant {sense:.4g} s")
    diffs = []
    for c in range(size_of(block)):
        bl, blb = (float(np.interp(sense, time, measure.column(block, f"v({side}{c})"))) for side in ("bl", "blb"))
        diffs.append(1000.0 * ((bl - blb) if (row + c) % 2 else (blb - bl)))
    return min(diffs)


def leak_na(path):
    """The current out of VSS in nA, from the operating point's data file."""
    blocks = measure.read_blocks(path)
    if len(blocks) != 1 or len(measure.column(blocks[0], "i(vss)")) != 1:
        raise measure.MeasureError(f"{path} holds no single operating point")
    return float(measure.column(blocks[0], "i(vss)")[0]) * 1e9


def figures(folder, vdd):
    """{name: value} of the bench: the rows' figures, then the Liberty's at the bench's point."""
    folder = Path(folder)
    blocks = measure.read_blocks(folder / "tile_waves.txt")
    if len(blocks) != 1:
        raise measure.MeasureError(f"tile_waves.txt holds {len(blocks)} blocks, not 1")
    block = blocks[0]
    row = int(re.fullmatch(r"i\(vwl(\d+)\)", next(n for n in block if n.startswith("i(vwl")))[1])
    col = int(re.fullmatch(r"i\(vbl(\d+)\)", next(n for n in block if n.startswith("i(vbl")))[1])
    t_fast = stimulus("t_fast")
    delay, slew = precharge_arc(block, vdd)
    return {
        "leak_na": leak_na(folder / "tile_leak.txt"),
        "precharge_ns": settle_ns(block, vdd),
        "read_diff_mv": read_diff_mv(block, vdd, row, stimulus("t_read")),
        "pre_delay_ps": delay * 1e12,
        "pre_slew_ps": slew * 1e12,
        "cap_pre_n_ff": charge_ff(block, "vpre", "v(pre_n)", vdd, 0, stimulus("t_pre_fall"), falling=True),
        f"cap_wl{row}_ff": charge_ff(block, f"vwl{row}", f"v(wl{row})", vdd, 1, t_fast),
        f"cap_bl{col}_ff": charge_ff(block, f"vbl{col}", f"v(bl{col})", vdd, -1, t_fast, falling=True),
        f"cap_blb{col}_ff": charge_ff(block, f"vblb{col}", f"v(blb{col})", vdd, -1, t_fast, falling=True),
    }


def main(argv):
    return measure.post_main("tile_post", argv, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
