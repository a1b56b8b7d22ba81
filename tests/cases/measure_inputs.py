"""Butterflies, write ramps and retention grids with answers known by hand."""
import numpy as np

SWEEP = np.linspace(0.0, 1.0, 1001)


def drop(lo, hi, x=SWEEP, shift=0.0):
    """A piecewise-linear inverter: 1 below lo, 0 above hi, a straight line between;
    shift moves the straight line down (the rails stay at 0 and 1)."""
    return np.clip((hi - x) / (hi - lo) - shift, 0.0, 1.0)


def butterfly(a_drop, b_drop, scale=1.0, shift_a=0.0):
    """(q_swept, qb_read, qb_swept, q_read) for measure.snm: curve A drops over a_drop,
    curve B over b_drop, all voltages times scale; curve A's QB moved down by shift_a."""
    x = SWEEP * scale
    return x, drop(*a_drop, shift=shift_a) * scale, x, drop(*b_drop) * scale


def step_butterfly(threshold=0.5):
    """The ideal inverter pair: infinite gain, both switching at threshold. The sweep
    holds the threshold twice, once on each rail, so the step is vertical."""
    x = np.concatenate([SWEEP[SWEEP <= threshold], SWEEP[SWEEP >= threshold]])
    y = np.concatenate([np.ones(np.count_nonzero(SWEEP <= threshold)),
                        np.zeros(np.count_nonzero(SWEEP >= threshold))])
    return x, y, x, y


def line_butterfly(offset, slope):
    """Both inverters straight lines out = offset - slope * in (slope below 1: one crossing)."""
    return SWEEP, offset - slope * SWEEP, SWEEP, offset - slope * SWEEP


def wiggle_butterfly(amplitudes, width=0.25, base=1.0, points=3001):
    """Curves whose difference d along c = Q - QB is a run of half-sine bumps of
    alternating sign, the first positive, one a width, with the given amplitudes: six
    bumps cross zero falling three times. Curve B is the line Q + QB = base, curve A
    lies d above it in Q + QB."""
    c = np.linspace(-width * len(amplitudes) / 2, width * len(amplitudes) / 2, points)
    index = np.minimum(((c - c[0]) / width).astype(int), len(amplitudes) - 1)
    sign = np.where(index % 2 == 0, 1.0, -1.0)
    d = sign * np.asarray(amplitudes, float)[index] * np.abs(np.sin(np.pi * (c - c[0]) / width))
    ta, tb = base + d, np.full_like(c, base)
    return (ta + c) / 2, (ta - c) / 2, (tb - c) / 2, (tb + c) / 2


def write_ramp(trip, rising=False, vdd=3.3, top=4.95, width=0.02, points=496):
    """(wl, q, qb) of a write: WL ramps 0..top, Q falls from vdd to 0 (or rises from 0
    to vdd) as a steep tanh centred on WL = trip, QB the mirror of Q."""
    wl = np.linspace(0.0, top, points)
    edge = np.tanh((wl - trip) / width)
    q = vdd / 2 * (1 + edge) if rising else vdd / 2 * (1 - edge)
    return wl, q, vdd - q


def held_ramp(vdd=3.3, top=4.95, points=496):
    """(wl, q, qb) of a write that never flips: Q stays at vdd, QB at 0."""
    wl = np.linspace(0.0, top, points)
    return wl, np.full_like(wl, vdd), np.zeros_like(wl)


# the cell bench's retention grid: 0.1 and 0.15 V, 10 mV steps from 0.2 V, 50 mV from 0.45 V
RETENTION_SUPPLIES = [0.1, 0.15] + [round(0.2 + 0.01 * k, 2) for k in range(26)] + [round(0.5 + 0.1 * k, 2) for k in range(11)]


def retention_grid(margin):
    """[(supply, hold SNM)] over the bench's grid, margin(supply) giving the SNM."""
    return [(supply, margin(supply)) for supply in RETENTION_SUPPLIES]
