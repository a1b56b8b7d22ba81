"""Synthetic neighbour_waves.txt files for the tests of benches/neighbour_post.py."""
import numpy as np

SIZE = 16
CYCLE = 5e-9
WL_RISE = 2.25e-9  # into the cycle: where the wordline crosses VDD/2
VDD = 3.3


def write(target, slope=2e9, slowed=None, reads=6, end=None, drop_wl=None):
    """The six reads of the bench: in each, the line that the column's stored bit
    discharges falls at slope V/s from the wordline's rise, the other stays at VDD.
    slowed = {(read, column, line): factor} slows one line's fall; drop_wl has no pulse."""
    stop = end if end is not None else reads * CYCLE
    starts = [read * CYCLE + WL_RISE for read in range(reads)]
    time = np.union1d(np.arange(0.0, stop, 1e-12), [t + d for t in starts for d in (-5e-11, 0.0, 5e-11)] + [stop])
    time = time[time <= stop]
    waves = {}
    for r in range(SIZE):
        wave = np.zeros_like(time)
        if r < reads and r != drop_wl:
            wave = np.interp(time, [starts[r] - 5e-11, starts[r] + 5e-11, r * CYCLE + 4.5e-9, r * CYCLE + 4.6e-9],
                             [0.0, VDD, VDD, 0.0], left=0.0, right=0.0)
        waves[f"v(wl{r})"] = wave
    bits = {0: lambda c: c % 2, 1: lambda c: 1, 2: lambda c: 1 - c % 2,
            3: lambda c: 1 - c % 2, 4: lambda c: 0, 5: lambda c: c % 2}
    for c in range(SIZE):
        lines = {"bl": np.full_like(time, VDD), "blb": np.full_like(time, VDD)}
        for read in range(reads):
            falling = "blb" if bits[read](c) else "bl"
            rate = slope / (slowed or {}).get((read, c, falling), 1.0)
            start = read * CYCLE + WL_RISE
            on = (time > start) & (time <= read * CYCLE + 4.5e-9)
            lines[falling][on] = np.maximum(VDD - rate * (time[on] - start), 0.0)
        waves[f"v(bl{c})"], waves[f"v(blb{c})"] = lines["bl"], lines["blb"]
    names = ["time"] + sorted(waves)
    table = np.column_stack([time] + [waves[n] for n in names[1:]])
    with open(target, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
