"""Post script of the timer benches: the PRE_N pulse and its slack over the last bitline's precharge."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLED_V = 0.010  # a bitline is precharged within 10 mV of VDD
# A line counts only if it is at the level before PRE_N rises through 2 % of VDD. PRE_N's
# edge couples about 4 % of its swing into a line, 16 mV by a tenth of VDD, which would
# carry a line 10 mV short over the level; by 2 % it has lifted a line by under 3 mV.
LOW_SHARE = 0.02
LINE = re.compile(r"v\(blb?\d*\)")


def settled_at(time, wave, start, end, level):
    """When a bitline reaches the level for the last time between start and end: its
    last upward crossing there, start itself if it stays above the level from start to
    end, None if it is below the level at end."""
    inside = (time > start) & (time < end)
    window = np.concatenate([[start], time[inside], [end]])
    values = np.interp(window, time, wave)
    if values[-1] < level:
        return None
    if np.all(values >= level):
        return float(start)
    return measure.crossings(window, values, level)[-1]


def figures(block, vdd):
    """{pulse_ns, slack_ps, settle_ps}: PRE_N below VDD/2 after REQ rises; from the last
    bitline reaching VDD - 10 mV to PRE_N crossing VDD/2 on its rise; from PRE_N
    crossing VDD/2 on its fall to the last bitline reaching VDD - 10 mV. A line counts
    as precharged only if it is at the level when PRE_N leaves its low level (crosses
    LOW_SHARE of VDD on its rise), so that a line carried over the level by PRE_N's own
    edge is a failing sample, as are a pulse that never ends and a PRE_N that never
    reaches its low level."""
    time = measure.column(block, "time")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the time column does not rise")
    lines = sorted(name for name in block if LINE.fullmatch(name))
    if not lines:
        raise measure.MeasureError("no bitline in the waves")
    req, pre_n = measure.column(block, "v(req)"), measure.column(block, "v(pre_n)")
    half = vdd / 2
    asked = measure.crossings(time, req, half)
    if len(asked) != 1:
        raise measure.MeasureError(f"REQ rises {len(asked)} times, not once")
    if pre_n[0] < half or req[0] > half:
        raise measure.MeasureError("the run does not start idle (REQ low, PRE_N high)")
    falls = [t for t in measure.crossings(time, pre_n, half, rising=False) if t > asked[0]]
    if not falls:
        raise measure.MeasureError("PRE_N never falls after REQ rises")
    fall = falls[0]
    rises = [t for t in measure.crossings(time, pre_n, half) if t > fall]
    if not rises:
        return {"pulse_ns": measure.FAIL_MAX, "slack_ps": measure.FAIL_MIN, "settle_ps": measure.FAIL_MAX}
    rise = rises[0]
    pulse = (rise - fall) * 1e9
    leaves = [t for t in measure.crossings(time, pre_n, LOW_SHARE * vdd) if fall < t <= rise]
    if not leaves:
        return {"pulse_ns": pulse, "slack_ps": measure.FAIL_MIN, "settle_ps": measure.FAIL_MAX}
    settles = [settled_at(time, measure.column(block, name), fall, leaves[-1], vdd - SETTLED_V) for name in lines]
    if any(t is None for t in settles):
        return {"pulse_ns": pulse, "slack_ps": measure.FAIL_MIN, "settle_ps": measure.FAIL_MAX}
    last = max(settles)
    return {"pulse_ns": pulse, "slack_ps": (rise - last) * 1e12, "settle_ps": (last - fall) * 1e12}


def run_figures(folder, vdd):
    """The bench's figures from the run folder's timer_waves.txt, whose time axis must
    reach the stop time that the deck wrote into timer_stop.txt."""
    blocks = measure.read_blocks(Path(folder) / "timer_waves.txt")
    if len(blocks) != 1:
        raise measure.MeasureError(f"timer_waves.txt holds {len(blocks)} blocks, not 1")
    stops = measure.stop_times(Path(folder) / "timer_stop.txt")
    measure.reaches_stop(measure.column(blocks[0], "time"), stops, "tran", "timer_waves.txt")
    return figures(blocks[0], vdd)


def main(argv):
    return measure.post_main("timer_post", argv, run_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
