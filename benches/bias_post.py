"""Post script of the bias bench: output currents, supply change, start-up times, standby and active current."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

OUTPUTS = ("iout0", "iout1")
BAND = 0.05            # an output has settled once it stays within 5 % of its final value
STARTED = 0.05         # ... and that final value lies within 5 % of the settled operating point
FLOOR_A = 0.1e-6       # an output under a tenth of the nominal 1 uA has not started
LINE_LOW, LINE_NOM, LINE_HIGH = 3.0, 3.3, 3.6
RAMP_LEVEL = 3.0 / 3.3  # the ramp is timed from VDD crossing 3.0 V of 3.3 V


def single(folder, name):
    """The one block of a data file."""
    blocks = measure.read_blocks(Path(folder) / name)
    if len(blocks) != 1:
        raise measure.MeasureError(f"{name} holds {len(blocks)} blocks, not 1")
    return blocks[0]


def one_row(block, names):
    """{name: value} of an operating point, a block of one row."""
    rows = {len(values) for values in block.values()}
    if rows != {1}:
        raise measure.MeasureError(f"an operating point of {sorted(rows)} rows, not 1")
    return {name: float(measure.column(block, name)[0]) for name in names}


def line_pct(block):
    """The largest change of any output over the supply sweep from 3.0 to 3.6 V, in per
    cent of its value at 3.3 V."""
    supply = measure.column(block, "v-sweep")
    if len(supply) < 3 or np.any(np.diff(supply) <= 0):
        raise measure.MeasureError("the supply sweep is not a rising series of 3 or more points")
    if supply[0] > LINE_LOW + 1e-6 or supply[-1] < LINE_HIGH - 1e-6:
        raise measure.MeasureError(f"the supply sweep runs from {supply[0]:g} to {supply[-1]:g} V, not 3.0 to 3.6 V")
    within = (supply >= LINE_LOW - 1e-6) & (supply <= LINE_HIGH + 1e-6)
    worst = None
    for name in OUTPUTS:
        current = measure.column(block, name)
        nominal = float(np.interp(LINE_NOM, supply, current))
        if nominal <= 0:
            raise measure.MeasureError(f"{name} is {nominal:g} A at 3.3 V")
        change = 100.0 * (current[within].max() - current[within].min()) / nominal
        worst = change if worst is None else max(worst, change)
    return worst


def first_rise(time, wave, level):
    """The first time the wave crosses the level going up (interpolated)."""
    if wave[0] >= level:
        raise measure.MeasureError(f"the wave starts at {wave[0]:g}, already at or above {level:g}")
    rises = measure.crossings(time, wave, level)
    if not rises:
        raise measure.MeasureError(f"the wave never reaches {level:g}")
    return rises[0]


def settle_time(time, current, final):
    """The time from which the current stays within BAND of final (interpolated into
    the band), or None when its last point lies outside."""
    outside = np.abs(current - final) > BAND * abs(final)
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        return None
    edge = final * (1 + BAND) if current[last] > final else final * (1 - BAND)
    t0, t1, c0, c1 = time[last], time[last + 1], current[last], current[last + 1]
    return float(t0 + (edge - c0) * (t1 - t0) / (c1 - c0))


def startup_us(block, level_name, level, settled, from_floor=False):
    """From the control wave (EN or VDD) crossing level to every output staying within
    BAND of its final value, in us, at least 0. An output that ends under FLOOR_A or
    more than STARTED away from its settled operating point has not started, and with
    from_floor an output at FLOOR_A or more when the control crosses level did not
    start from the zero-current state: FAIL_MAX either way. Returns the figure, the
    control wave's value at the instant every output has settled (None for a failing
    figure) and the reasons for a failing one."""
    time = measure.column(block, "time")
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the time axis is not a rising series of 3 or more points")
    control = measure.column(block, level_name)
    start = first_rise(time, control, level)
    reasons, latest = [], float(time[0])
    if from_floor:
        for name in OUTPUTS:
            before = float(np.interp(start, time, measure.column(block, name)))
            if before >= FLOOR_A:
                reasons.append(f"{name} is already {before * 1e6:.4g} uA when {level_name} crosses {level:g} V")
    for name in OUTPUTS:
        current = measure.column(block, name)
        final = float(current[-1])
        if final < FLOOR_A or abs(final - settled[name]) > STARTED * abs(settled[name]):
            reasons.append(f"{name} ends at {final * 1e6:.4g} uA, its settled value is {settled[name] * 1e6:.4g} uA")
            continue
        when = settle_time(time, current, final)
        if when is None:
            reasons.append(f"{name} is still outside {BAND:.0%} of {final * 1e6:.4g} uA at the end")
            continue
        latest = max(latest, when)
    if reasons:
        return measure.FAIL_MAX, None, reasons
    return 1e6 * max(0.0, latest - start), float(np.interp(latest, time, control)), []


def transient(folder, name, stops, analysis):
    """The one block of a transient's data file, whose time axis must reach the deck's
    stop time for that analysis."""
    block = single(folder, name)
    measure.reaches_stop(measure.column(block, "time"), stops, analysis, name)
    return block


def figures(folder, vdd):
    stops = measure.stop_times(Path(folder) / "bias_stop.txt")
    active = one_row(single(folder, "bias_op.txt"), OUTPUTS + ("idd",))
    settled = {name: active[name] for name in OUTPUTS}
    standby = one_row(single(folder, "bias_standby.txt"), ("idd",))["idd"]
    found = {
        "iout_min_ua": 1e6 * min(settled.values()),
        "iout_max_ua": 1e6 * max(settled.values()),
        "line_pct": line_pct(single(folder, "bias_line.txt")),
        "active_ua": 1e6 * active["idd"],
        "standby_na": 1e9 * standby,
    }
    notes = []
    found["startup_us"], _, why = startup_us(transient(folder, "bias_start.txt", stops, "start"), "v(en)", vdd / 2,
                                             settled, from_floor=True)
    notes += [f"start-up: {reason}" for reason in why]
    found["startup_ramp_us"], supply, why = startup_us(transient(folder, "bias_ramp.txt", stops, "ramp"), "v(vdd)",
                                                       RAMP_LEVEL * vdd, settled)
    notes += [f"ramp: {reason}" for reason in why]
    # the supply at which the ramp's outputs had settled, for the datasheet
    found["ramp_settled_v"] = supply if supply is not None else measure.FAIL_MAX
    return found, notes


def run_figures(folder, vdd):
    """The bench's figures; the notes on what the start-up and the ramp found go to stderr."""
    found, notes = figures(folder, vdd)
    for note in notes:
        print(f"bias_post: {note}", file=sys.stderr)
    return found


def main(argv):
    return measure.post_main("bias_post", argv, run_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
