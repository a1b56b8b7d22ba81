"""Post script of the sense bench: the amplifier's offset, kickback, decision time and standby current."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

END_V = 0.128       # the search starts from the bracket -128 mV .. +128 mV
HALVINGS = 8        # ... and halves it eight times, to 1 mV
RESOLUTION = 0.002  # the row asks for 2 mV or finer
RAIL = 0.1          # a settled DOUT lies within a tenth of VDD of a rail
SPLIT_V = 0.1       # the kickback firings start with the lines 100 mV apart ...
SPLIT_TOLERANCE = 0.02  # ... give or take the coupling of SAE's own edge


def level(value, vdd, what):
    """0 or 1 for a DOUT sample within RAIL of a rail; MeasureError otherwise."""
    if value <= RAIL * vdd:
        return 0
    if value >= (1 - RAIL) * vdd:
        return 1
    raise measure.MeasureError(f"{what}: DOUT is {value:g} V, between the rails (a firing that never resolved)")


def offset_mv(block, vdd):
    """The input differential at which DOUT changes, in mV, from the search's rows (trial,
    DOUT after the complement's firing, DOUT after the trial's). The rows must be the
    two ends and then the bisection's trials in order; every firing must resolve."""
    trials = measure.column(block, "trial")
    firsts, seconds = measure.column(block, "first"), measure.column(block, "second")
    if len(trials) != 2 + HALVINGS:
        raise measure.MeasureError(f"the search holds {len(trials)} firings, not {2 + HALVINGS}")
    reads = []
    for trial, first, second in zip(trials, firsts, seconds):
        if level(first, vdd, f"the complement before {trial * 1000:g} mV") != 0:
            raise measure.MeasureError(f"the complement before {trial * 1000:g} mV left DOUT high")
        reads.append(level(second, vdd, f"the firing at {trial * 1000:g} mV"))
    if abs(trials[0] + END_V) > 1e-6 or abs(trials[1] - END_V) > 1e-6:
        raise measure.MeasureError("the search does not start from its two ends")
    if reads[0] == 1:
        return measure.FAIL_MIN
    if reads[1] == 0:
        return measure.FAIL_MAX
    low, high = -END_V, END_V
    for trial, read in zip(trials[2:], reads[2:]):
        middle = (low + high) / 2
        if abs(trial - middle) > 1e-6:
            raise measure.MeasureError(f"a trial at {trial * 1000:g} mV where the bisection asks {middle * 1000:g} mV")
        low, high = (low, trial) if read else (trial, high)
    if high - low > RESOLUTION + 1e-9:
        raise measure.MeasureError(f"the search ends with a bracket of {(high - low) * 1000:g} mV")
    return 1000 * (low + high) / 2


def firing(block, vdd, stop):
    """(kickback in mV, decision time in ps) of the second firing in a kickback wave: the
    largest move of either line from its value when SAE crosses VDD/2 on its rise until
    DOUT settles within RAIL of its new rail, and from that SAE crossing to DOUT crossing
    VDD/2. DOUT must start on the other rail, so that it changes; one that stays there
    (a wrong read) makes both figures FAIL_MAX, one left between the rails is refused."""
    time = measure.column(block, "time")
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the kickback wave's time axis does not rise")
    measure.reaches_stop(time, stop, "tran", "sense_kick.txt")
    bl, blb = measure.column(block, "v(bl)"), measure.column(block, "v(blb)")
    sae, dout = measure.column(block, "v(sae)"), measure.column(block, "v(dout)")
    rises = measure.crossings(time, sae, vdd / 2)
    falls = measure.crossings(time, sae, vdd / 2, rising=False)
    if len(rises) != 2 or len(falls) != 2:
        raise measure.MeasureError(f"SAE rises {len(rises)} and falls {len(falls)} times, not twice each")
    start, end = rises[1], falls[1]
    split = float(np.interp(start, time, bl) - np.interp(start, time, blb))
    if abs(abs(split) - SPLIT_V) > SPLIT_TOLERANCE:
        raise measure.MeasureError(f"the lines are {split * 1000:.1f} mV apart at SAE, not 100 mV")
    want = 1 if split > 0 else 0
    if level(float(np.interp(start, time, dout)), vdd, "DOUT before the firing") == want:
        raise measure.MeasureError("DOUT does not start on the complement's rail")
    if level(float(np.interp(end, time, dout)), vdd, "DOUT as SAE falls") != want:
        return measure.FAIL_MAX, measure.FAIL_MAX
    target = (1 - RAIL) * vdd if want else RAIL * vdd
    settled = [t for t in measure.crossings(time, dout, target, rising=bool(want)) if start < t <= end]
    decided = [t for t in measure.crossings(time, dout, vdd / 2, rising=bool(want)) if start < t <= end]
    window = (time >= start) & (time <= settled[-1])
    moves = [np.max(np.abs(np.append(line[window], np.interp(settled[-1], time, line)) - np.interp(start, time, line)))
             for line in (bl, blb)]
    return 1000 * float(max(moves)), 1e12 * (decided[0] - start)


def standby_na(blocks, vdd):
    """The larger current out of VSS of the two operating points, DOUT held high and then
    low, in nA."""
    if len(blocks) != 2:
        raise measure.MeasureError(f"sense_standby.txt holds {len(blocks)} operating points, not 2")
    currents = []
    for block, want in zip(blocks, (1, 0)):
        rows = {len(values) for values in block.values()}
        if rows != {1}:
            raise measure.MeasureError(f"an operating point of {sorted(rows)} rows, not 1")
        if level(float(measure.column(block, "v(dout)")[0]), vdd, "standby") != want:
            raise measure.MeasureError(f"DOUT does not hold {want} in its standby operating point")
        currents.append(float(measure.column(block, "i(vss)")[0]))
    return 1e9 * max(currents)


def run_figures(folder, vdd):
    folder = Path(folder)
    stop = measure.stop_times(folder / "sense_stop.txt")
    search = measure.read_blocks(folder / "sense_offset.txt")
    if len(search) != 1:
        raise measure.MeasureError(f"sense_offset.txt holds {len(search)} blocks, not 1")
    kicks = measure.read_blocks(folder / "sense_kick.txt")
    if len(kicks) != 2:
        raise measure.MeasureError(f"sense_kick.txt holds {len(kicks)} waves, not 2")
    fired = [firing(block, vdd, stop) for block in kicks]
    return {
        "offset_mv": offset_mv(search[0], vdd),
        "kickback_mv": max(kick for kick, _ in fired),
        "decision_ps": max(time for _, time in fired),
        "standby_na": standby_na(measure.read_blocks(folder / "sense_standby.txt"), vdd),
    }


def main(argv):
    return measure.post_main("sense_post", argv, run_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
