"""Arithmetic of the ensemble leakage study: raw files, the pool, ensembles and their checks."""
import csv
import math
import re
from pathlib import Path

import numpy as np

HELD_SHARE = 0.9          # a held node lies within 10 % of the supply from its rail
STATES = (1, 0)           # the stored value of Q in the first and second .op
POOL_COLUMNS = ("seed", "instance", "q1_pa", "q0_pa")
FIGURES = ("q1", "q0", "worse", "state_mean")
REPEAT_TOLERANCE = 1e-9   # relative, a repeated seed against its first run
SIGMA_BOUND = 3.0         # standard errors allowed between two estimates of one quantity
CLOSED_FORM_FACTOR = 1.4  # ensemble figure against the lognormal closed form, either way
DIRECT_Z = 4.0            # one 256-cell run against the pool's 256-cell ensembles, in sigma


class StudyError(Exception):
    """An input the study can't use: missing, empty, garbled or inconsistent."""


# ngspice raw files

def read_raw(path):
    """{vector name: value} of an ASCII raw file that holds one operating point."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise StudyError(f"{path}: no 'Variables:' line")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise StudyError(f"{path}: no readable variable or point count") from None
    if points != 1 or header.get("Flags") != "real":
        raise StudyError(f"{path}: {points} points, flags {header.get('Flags')!r}; one real point expected")
    if len(lines) < start + 2 * count + 1 or lines[start + count].strip() != "Values:":
        raise StudyError(f"{path}: the variable list or the values are cut short")
    names = []
    for index, line in enumerate(lines[start:start + count]):
        words = line.split()
        if len(words) != 3 or words[0] != str(index):
            raise StudyError(f"{path}: a garbled variable line {line[:60]!r}")
        names.append(words[1].lower())
    numbers = []
    for index, line in enumerate(lines[start + count + 1:start + 2 * count + 1]):
        words = line.split()
        if index == 0:
            if len(words) != 2 or words[0] != "0":
                raise StudyError(f"{path}: a garbled first value line {line[:60]!r}")
            words = words[1:]
        if len(words) != 1:
            raise StudyError(f"{path}: a garbled value line {line[:60]!r}")
        try:
            value = float(words[0])
        except ValueError:
            raise StudyError(f"{path}: a value that is not a number {line[:60]!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}: {names[index]} is not finite")
        numbers.append(value)
    if len(set(names)) != len(names):
        raise StudyError(f"{path}: a vector name appears twice")
    return dict(zip(names, numbers))


def vector(values, name):
    try:
        return values[name.lower()]
    except KeyError:
        raise StudyError(f"no vector {name} in the raw file") from None


# one cell's state and current

def held(q, qb, state, vdd):
    """Whether Q and QB lie at the rails of the stored state."""
    high, low = HELD_SHARE * vdd, (1 - HELD_SHARE) * vdd
    return (q > high and qb < low) if state else (q < low and qb > high)


def standby_pa(currents):
    """The current out of a cell's sources in pA (ngspice counts a source's current into
    its + node as positive)."""
    currents = list(currents)
    if not currents:
        raise StudyError("no source current given")
    return -1e12 * sum(currents)


def pool_cells(values, cells, state, vdd):
    """Currents in pA of cells 0 .. cells-1 of a pool run in one state. Raises when a
    cell does not hold the state or draws no current."""
    found = np.empty(cells)
    for cell in range(cells):
        q, qb = vector(values, f"v(q{cell})"), vector(values, f"v(qb{cell})")
        if not held(q, qb, state, vdd):
            raise StudyError(f"cell {cell} does not hold Q={state}: q {q:.4g} V, qb {qb:.4g} V")
        found[cell] = standby_pa(vector(values, f"i({name}{cell})") for name in ("vdd", "vbl", "vblb"))
        if not found[cell] > 0:
            raise StudyError(f"cell {cell} in Q={state}: {found[cell]:.4g} pA, not a leakage")
    return found


# the pool file

def write_pool(path, rows):
    """rows: (seed, instance, Q=1 current, Q=0 current), currents in pA."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle, lineterminator="\n")
        out.writerow(POOL_COLUMNS)
        for seed, instance, high, low in rows:
            out.writerow([int(seed), int(instance), f"{high:.10g}", f"{low:.10g}"])


def read_pool(path):
    """{column: array} of a pool file. Raises on a missing or empty file, a wrong header,
    a short or garbled row, a current that is not positive, or a cell that appears twice."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no pool file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != POOL_COLUMNS:
        raise StudyError(f"{path}: the header is not {','.join(POOL_COLUMNS)}")
    if len(rows) < 2:
        raise StudyError(f"{path}: no cells")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(POOL_COLUMNS):
            raise StudyError(f"{path}:{number}: {len(row)} fields")
        try:
            seed, instance, high, low = int(row[0]), int(row[1]), float(row[2]), float(row[3])
        except ValueError:
            raise StudyError(f"{path}:{number}: a garbled row {','.join(row)[:60]!r}") from None
        if not (high > 0 and low > 0 and math.isfinite(high) and math.isfinite(low)):
            raise StudyError(f"{path}:{number}: a current that is not a positive number")
        table.append((seed, instance, high, low))
    if len({(seed, instance) for seed, instance, _, _ in table}) != len(table):
        raise StudyError(f"{path}: a (seed, instance) appears twice")
    columns = list(zip(*table))
    return {"seed": np.array(columns[0]), "instance": np.array(columns[1]),
            "q1": np.array(columns[2]), "q0": np.array(columns[3])}


def figure(pool, name):
    """A per-cell figure of the pool: one state, the worse state, or the mean of both
    (a cell's expected current when its data is random)."""
    if name == "q1":
        return pool["q1"]
    if name == "q0":
        return pool["q0"]
    if name == "worse":
        return np.maximum(pool["q1"], pool["q0"])
    if name == "state_mean":
        return 0.5 * (pool["q1"] + pool["q0"])
    raise StudyError(f"no figure {name}; known: {', '.join(FIGURES)}")


def duplicates(pool):
    """How many cells repeat another cell's pair of currents."""
    pairs = list(zip(pool["q1"].tolist(), pool["q0"].tolist()))
    return len(pairs) - len(set(pairs))


# ensembles

def ensembles(values, size):
    """Per-cell current of each disjoint ensemble of SIZE consecutive pool cells (the
    pool's order is that of seeds and instances, so no cell enters two ensembles)."""
    values = np.asarray(values, dtype=float)
    count = len(values) // size if size > 0 else 0
    if count < 1:
        raise StudyError(f"a pool of {len(values)} cells holds no ensemble of {size}")
    return values[:count * size].reshape(count, size).mean(axis=1)


def sizes(pool_cells, largest):
    """n = 1, 2, 4 ... up to LARGEST, each with at least one ensemble in the pool."""
    found, size = [], 1
    while size <= largest:
        if pool_cells // size < 1:
            raise StudyError(f"a pool of {pool_cells} cells holds no ensemble of {size}")
        found.append(size)
        size *= 2
    return found


def summary(per_cell):
    """Median, mean and spread (5 and 95 percentiles, sigma) of per-cell ensemble currents."""
    per_cell = np.asarray(per_cell, dtype=float)
    if per_cell.size == 0:
        raise StudyError("no ensemble to summarise")
    return {"ensembles": int(per_cell.size), "median": float(np.median(per_cell)), "mean": float(per_cell.mean()),
            "p05": float(np.percentile(per_cell, 5)), "p95": float(np.percentile(per_cell, 95)),
            "sigma": float(per_cell.std(ddof=1)) if per_cell.size > 1 else 0.0,
            "low": float(per_cell.min()), "high": float(per_cell.max())}


# lognormal closed form

def lognormal_fit(values):
    """(mu, sigma) of ln I."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(values > 0) or not np.all(np.isfinite(values)):
        raise StudyError("a lognormal fit needs two or more positive currents")
    logs = np.log(values)
    return float(logs.mean()), float(logs.std(ddof=1))


def closed_form(mu, sigma, size):
    """(mean, median) of the per-cell current of an ensemble of SIZE lognormal cells: the
    mean is exp(mu + sigma^2/2) at every size; the median is that of the lognormal whose
    first two moments match the ensemble's (Fenton and Wilkinson), exp(mu) at size 1."""
    mean = math.exp(mu + sigma ** 2 / 2)
    spread = math.log1p(math.expm1(sigma ** 2) / size)
    return mean, mean * math.exp(-spread / 2)


def agree(measured, expected, factor=CLOSED_FORM_FACTOR):
    """Whether two positive figures lie within FACTOR of each other, either way."""
    if not (measured > 0 and expected > 0):
        raise StudyError(f"a figure that is not positive: {measured}, {expected}")
    return max(measured / expected, expected / measured) <= factor


# checks of the pool

def spreads_match(first, second, bound=SIGMA_BOUND):
    """Whether two samples of ln I have one mean and one sigma within BOUND standard
    errors. Returns (matches, {figure: value})."""
    first, second = np.log(np.asarray(first, dtype=float)), np.log(np.asarray(second, dtype=float))
    if first.size < 3 or second.size < 3:
        raise StudyError("a spread comparison needs three or more values on each side")
    mean_a, mean_b = first.mean(), second.mean()
    sigma_a, sigma_b = first.std(ddof=1), second.std(ddof=1)
    if not (sigma_a > 0 and sigma_b > 0):
        return False, {"sigma_a": sigma_a, "sigma_b": sigma_b}
    mean_error = math.sqrt(sigma_a ** 2 / first.size + sigma_b ** 2 / second.size)
    sigma_error = math.sqrt(1 / (2 * (first.size - 1)) + 1 / (2 * (second.size - 1)))
    mean_z = abs(mean_a - mean_b) / mean_error
    sigma_z = abs(math.log(sigma_a / sigma_b)) / sigma_error
    return bool(mean_z <= bound and sigma_z <= bound), {
        "mean_a": mean_a, "mean_b": mean_b, "sigma_a": sigma_a, "sigma_b": sigma_b,
        "mean_z": mean_z, "sigma_z": sigma_z}


def sigma_matches(values, expected, bound=SIGMA_BOUND):
    """Whether the sample sigma of VALUES lies within BOUND standard errors of EXPECTED.
    Returns (matches, sigma, distance in standard errors)."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not expected > 0:
        raise StudyError("a sigma comparison needs three or more values and a positive sigma")
    sigma = float(values.std(ddof=1))
    distance = abs(sigma - expected) / (expected / math.sqrt(2 * (values.size - 1)))
    return bool(distance <= bound), sigma, distance


def repeats(first, second, tolerance=REPEAT_TOLERANCE):
    """Whether a repeated run gives the first run's currents, cell by cell."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise StudyError(f"runs of {first.size} and {second.size} cells can't be compared")
    return bool(np.all(np.abs(first - second) <= tolerance * np.maximum(np.abs(first), np.abs(second))))


def all_differ(values):
    """Whether no two instances of a run share a current."""
    values = np.asarray(values, dtype=float)
    return len(set(values.tolist())) == values.size


def direct_check(totals, cell_mean, cell_sigma, size, bound=DIRECT_Z):
    """Whether each direct run's total of SIZE cells lies within BOUND sigma of the pool's
    prediction (SIZE times the pool's mean, sigma times the root of SIZE), and the runs'
    mean within SIGMA_BOUND standard errors. Returns (passes, {figure: value})."""
    totals = np.asarray(totals, dtype=float)
    if totals.size == 0 or not cell_sigma > 0:
        raise StudyError("a direct check needs one or more totals and a pool with a spread")
    expected, sigma = size * cell_mean, math.sqrt(size) * cell_sigma
    worst_z = float(np.max(np.abs(totals - expected)) / sigma)
    mean_z = float(abs(totals.mean() - expected) / (sigma / math.sqrt(totals.size)))
    return bool(worst_z <= bound and mean_z <= SIGMA_BOUND), {
        "expected": expected, "sigma": sigma, "mean": float(totals.mean()), "worst_z": worst_z, "mean_z": mean_z}


# the extracted array, its supplies split

CELL_NODE = re.compile(r"q(b?)_r(\d+)_c(\d+)$")
BUS = re.compile(r"(WL|BL|BLB)\[(\d+)\]$")
SUPPLIES = {"cells": "vdd_cells", "dummies": "vdd_dummies", "precharge": "vdd_precharge"}


def _node(name, group):
    if name == "VDD":
        return SUPPLIES[group]
    if name == "VSS":
        return "0"
    if name == "PRE_N":
        return "pre_n"
    bus = BUS.match(name)
    return f"{bus[1].lower()}_{bus[2]}" if bus else name


def split_array(text, rows, columns):
    """A flat copy of an extracted array's devices for an .op: each device's VDD becomes
    the supply of its group (cells: a device on a q_r*_c* or qb_r*_c* node; precharge:
    gate on PRE_N; dummies: the rest), VSS becomes ground, buses become wl_R, bl_C and
    blb_C. Capacitors are left out (no current at an operating point). Returns (lines,
    {group: device count}). Raises on an element it does not know, a dummy on a bus, or
    a cell without its six devices."""
    lines, counts, per_cell = [], {group: 0 for group in SUPPLIES}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            continue
        if kind == "R" and len(words) == 4:
            lines.append(" ".join([words[0]] + [_node(name, "cells") for name in words[1:3]] + [words[3]]))
            continue
        if kind != "X" or len(words) < 6:
            raise StudyError(f"line {number}: an element the split does not know: {line[:60]!r}")
        nodes = words[1:5]
        cells = {(int(found[2]), int(found[3])) for found in map(CELL_NODE.match, nodes[:3]) if found}
        if len(cells) > 1:
            raise StudyError(f"line {number}: a device between two cells")
        if cells:
            group = "cells"
            cell = cells.pop()
            per_cell[cell] = per_cell.get(cell, 0) + 1
        elif nodes[1] == "PRE_N":
            group = "precharge"
        else:
            group = "dummies"
            if any(BUS.match(name) for name in nodes):
                raise StudyError(f"line {number}: a dummy device on a wordline or bitline")
        counts[group] += 1
        lines.append(" ".join([words[0]] + [_node(name, group) for name in nodes] + words[5:]))
    expected = {(row, column) for row in range(rows) for column in range(columns)}
    if set(per_cell) != expected or any(count != 6 for count in per_cell.values()):
        missing = sorted(expected - set(per_cell))[:4]
        odd = sorted(cell for cell, count in per_cell.items() if count != 6)[:4]
        raise StudyError(f"cells without six devices: missing {missing}, odd counts {odd}, extra {sorted(set(per_cell) - expected)[:4]}")
    return lines, counts
