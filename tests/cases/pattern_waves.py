"""Synthetic pattern_waves.txt files for the tests of benches/pattern_post.py."""
import numpy as np

SIZE = 16
CYCLE = 5e-9
WL_RISE = 2.2e-9  # into the cycle, over 100 ps
SENSE = 4.25e-9  # into the cycle: 2 ns after the wordline crosses VDD/2
VDD = 3.3


def write(target, bit, swing=0.5, wrong=(), small=None, missing_row=None, end=None):
    """Write a wave file in which every read of row r, column c swings the bitline that
    bit(r, c) discharges by swing V at the sense instant; cells in wrong swing the other
    bitline; small = ((r, c), volts) swings one read by that much instead; missing_row
    has no read pulse; the file stops at end (s) when given."""
    times = [0.0]
    for k in range(2 * SIZE + 1):
        start = k * CYCLE
        times += [start + WL_RISE, start + WL_RISE + 1e-10, start + SENSE, start + 4.5e-9, start + 4.6e-9, start + CYCLE]
    time = np.array(sorted(set(times)))
    waves = {}
    for r in range(SIZE):
        wave = np.zeros_like(time)
        cycles = [0, 1 + r] + ([] if r == missing_row else [1 + SIZE + r])
        for k in cycles:
            on = (time >= k * CYCLE + WL_RISE + 1e-10) & (time <= k * CYCLE + 4.5e-9)
            wave[on] = VDD
        waves[f"v(wl{r})"] = wave
    for c in range(SIZE):
        bl, blb = np.full_like(time, VDD), np.full_like(time, VDD)
        for r in range(SIZE):
            at = np.isclose(time, (1 + SIZE + r) * CYCLE + SENSE, rtol=0, atol=1e-15)
            drop = small[1] if small is not None and small[0] == (r, c) else swing
            ones = bit(r, c) if (r, c) not in wrong else 1 - bit(r, c)
            (blb if ones else bl)[at] = VDD - drop
        waves[f"v(bl{c})"], waves[f"v(blb{c})"] = bl, blb
    keep = time <= end if end is not None else np.ones_like(time, bool)
    names = ["time"] + sorted(waves, key=lambda n: (n.split("(")[0], n))
    table = np.column_stack([time[keep]] + [waves[n][keep] for n in names[1:]])
    with open(target, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return target
