"""Data files of the bias bench (as its deck writes them) with known figures, for the post script's tests."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

VDD = 3.3
EN_RISE = 0.01e-6     # EN rises from 0.2 us in this time
EN_CROSS = 0.205e-6   # ... crossing VDD/2 half way
RAMP_CROSS = 10e-6 * 3.0 / 3.3


def rise(time, start, duration, final, bumps=()):
    """A current that is 0 until start, rises linearly to final in duration, then holds;
    each bump (time, factor) sets one point to factor times final."""
    current = np.clip((time - start) / duration, 0.0, 1.0) * final
    for when, factor in bumps:
        current[int(np.argmin(np.abs(time - when)))] = factor * final
    return current


def lead(spec):
    return spec[3] if len(spec) > 3 else 0.0


def write(folder, iout=(1e-6, 1e-6), idd=2.8e-6, standby=3e-11, line=None, sweep=(3.0, 3.6),
          start=((1e-6, 1.0, ()), (1e-6, 1.0, ())), ramp=((1e-6, 1.0, ()), (1e-6, 1.0, ())), skip=(),
          en_rise=EN_RISE, ends=(6.2e-6, 16e-6), stops="start 6.2E-06\nramp 1.6E-05\n"):
    """Write the six files into folder. line: per output, the change over the sweep as a
    fraction of the output (linear in the supply); start and ramp: per output, (rise time
    from the crossing, final value as a fraction of the operating point, bumps, and
    optionally how long before the crossing the rise begins). EN rises from 0.2 us in
    en_rise; the start-up and ramp waves end at ends, and stops is the text of the
    deck's stop-time file. Files named in skip are not written."""
    en_cross = 0.2e-6 + en_rise / 2
    folder = Path(folder)
    files = {}
    files["bias_op.txt"] = [{"iout0": np.array([iout[0]]), "iout1": np.array([iout[1]]), "idd": np.array([idd])}]
    supply = np.arange(sweep[0], sweep[1] + 1e-9, 0.05)
    changes = line or (0.01, 0.01)
    files["bias_line.txt"] = [{"v-sweep": supply, **{
        f"iout{k}": iout[k] * (1 + changes[k] * (supply - 3.3) / 0.6) for k in range(2)}}]
    files["bias_standby.txt"] = [{"idd": np.array([standby])}]
    time = np.arange(0, ends[0] + 1e-12, 5e-9)
    en = VDD * np.clip((time - 0.2e-6) / en_rise, 0.0, 1.0)
    files["bias_start.txt"] = [{"time": time, "v(en)": en, **{
        f"iout{k}": rise(time, en_cross - lead(start[k]), start[k][0], start[k][1] * iout[k], start[k][2]) for k in range(2)}}]
    time = np.arange(0, ends[1] + 1e-12, 5e-9)
    supply = VDD * np.clip(time / 10e-6, 0.0, 1.0)
    files["bias_ramp.txt"] = [{"time": time, "v(vdd)": supply, **{
        f"iout{k}": rise(time, RAMP_CROSS - lead(ramp[k]), ramp[k][0], ramp[k][1] * iout[k], ramp[k][2]) for k in range(2)}}]
    for name, blocks in files.items():
        if name not in skip:
            measure.write_blocks(folder / name, blocks)
    if "bias_stop.txt" not in skip:
        (folder / "bias_stop.txt").write_text(stops)
