"""Study: read and hold SNM of the three extracted bitcells against VDD, read current and Vt."""
import argparse
import csv
import datetime
import math
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice_run  # noqa: E402

HERE = Path(__file__).resolve().parent
BETAS = ("10", "15", "20")
VDDS = tuple(round(1.0 + 0.1 * i, 1) for i in range(24))
SEEDS = tuple(range(1, 41))
CORNERS = ("tt", "ss", "ff")
TEMP = 85
TOP = 3.3
STEP = 0.005
MODES = ("read", "hold")
# constant-current threshold: 100 nA x W/L at |Vds| 0.1 V (and at 3.3 V beside it)
WIDTH, LENGTH = 0.84, 0.8
VT_CURRENT = 100e-9 * WIDTH / LENGTH
VT_DRAINS = (0.1, 3.3)
WITHIN_PCT = 20.0
ACCESS = {"10": 0.84, "15": 0.56, "20": 0.42}

# second figure for Vt: the constant-current Vt at the models' nominal temperature, moved
# to TEMP by the BSIM4 temperature coefficient kt1 of the bins that hold W 0.84 um, L 0.8 um
# (nhv_model.47 and phv_model.40 of the kit's models_fet.spice; kt1l and kt2 do not
# contribute at Vbs = 0). A run at 27 degC instead of 85 degC is 10 % off or more.
MODEL_TNOM = 30.0
COLD = 27.0
KT1 = {"nfet": {"kt1": -0.3792, "lkt1": 5.479881e-9, "wkt1": 0.0, "pkt1": 0.0, "lint": 7.6507e-8, "wint": 2.1346e-8},
       "pfet": {"kt1": -0.569245, "lkt1": -3.613085e-8, "wkt1": -5.841868e-8, "pkt1": 2.738055e-14,
                "lint": 4.5375e-8, "wint": 1.2277e-8}}
VT_AGREE = 0.05
# second figure for the read current: the access and pull-down devices alone, each swept
# over the node between them, solved in series
CURRENT_AGREE = 0.02
SERIES_STEP = 0.001
CASE = ROOT / "tests" / "cases" / "snm_study_curves_1v0.txt"


# decks

def _cells():
    lines = [".option gmin=1e-15 abstol=1e-15", "", "* cells, each with its own supply and bitline sources"]
    for beta in BETAS:
        lines += [f"Xb{beta} bl{beta} blb{beta} wl q{beta} qb{beta} vdd{beta} 0 grotile_bitcell_b{beta}",
                  f"Vdd{beta} vdd{beta} 0 dc {{vdd}}", f"Vbl{beta} bl{beta} 0 dc {{vdd}}",
                  f"Vblb{beta} blb{beta} 0 dc {{vdd}}"]
    lines += ["Vwl wl 0 dc {vdd}", "",
              "* state forcing: v(s) from 0 to 1 pulls Q (or QB) to s times the supply through a",
              "* closed switch of 1e-3 ohm; an open switch is 1e16 ohm",
              "Vs s 0 dc 0", "Bforce force 0 V = v(s)*v(vdd10)"]
    lines += [f"R{node}{beta} force {node}{beta} 1e16" for node in ("q", "qb") for beta in BETAS]
    return lines


def _pair(indent, path):
    """Control lines of one butterfly: Q swept, then QB swept, both written to path."""
    vectors = "v(vdd10) v(wl) " + " ".join(f"v(q{beta}) v(qb{beta})" for beta in BETAS)
    lines = []
    for node in ("q", "qb"):
        lines += [f"alter r{node}{beta} = 1e-3" for beta in BETAS]
        lines += [f"dc vs 0 1 {STEP}", f"wrdata {path} {vectors}"]
        lines += [f"alter r{node}{beta} = 1e16" for beta in BETAS]
    return [indent + line for line in lines]


def _control_start():
    return [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite", "set noaskquit"]


def sweep_deck():
    """Read and hold butterflies of the three cells at every VDD of the grid."""
    lines = _cells() + [""] + _control_start()
    lines += ["foreach sup " + " ".join(f"{vdd:.1f}" for vdd in VDDS)]
    lines += [f"  alter {source}{beta} dc = $sup" for source in ("vdd", "vbl", "vblb") for beta in BETAS]
    lines += ["  alter vwl dc = $sup"] + _pair("  ", "snm_read.txt")
    lines += ["  alter vwl dc = 0"] + _pair("  ", "snm_hold.txt")
    lines += ["end", ".endc"]
    return "\n".join(lines) + "\n"


def corner_deck():
    """Read current with Q held at 0 by .nodeset, then the read butterflies, at 3.3 V."""
    lines = _cells()
    lines += [".nodeset " + " ".join(f"v(q{beta})=0 v(qb{beta})={TOP}" for beta in BETAS), ""]
    lines += _control_start() + ["op"]
    lines += ["wrdata snm_op.txt v(vdd10) v(wl) " + " ".join(f"v(bl{beta}) v(q{beta}) v(qb{beta}) i(vbl{beta})"
                                                             for beta in BETAS)]
    lines += _pair("", "snm_read.txt") + [".endc"]
    return "\n".join(lines) + "\n"


def vt_deck():
    """Gate sweeps of one nfet and one pfet (W 0.84, L 0.8) at both drain voltages."""
    lines = [f"Xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={WIDTH} l={LENGTH}", f"Vdn dn 0 dc {VT_DRAINS[0]}",
             "Vgn gn 0 dc 0",
             f"Xp dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w={WIDTH} l={LENGTH}", f"Vdp dp 0 dc {-VT_DRAINS[0]}",
             "Vgp gp 0 dc 0", ""] + _control_start()
    for drain in VT_DRAINS:
        lines += [f"alter vdn dc = {drain}", f"dc vgn 0 {TOP} 0.002", "wrdata vt_nfet.txt v(gn) v(dn) i(vdn)",
                  f"alter vdp dc = {-drain}", f"dc vgp 0 {-TOP} -0.002", "wrdata vt_pfet.txt v(gp) v(dp) i(vdp)"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def check_deck():
    """Each cell's access device (drain and gate at the top supply) and pull-down (gate at
    the top supply) alone, the node between them swept through a meter on each side."""
    lines = [f"Vtop top 0 dc {TOP}", "Vx x 0 dc 0"]
    for beta in BETAS:
        lines += [f"Xaccess{beta} top top a{beta} 0 sky130_fd_pr__nfet_g5v0d10v5 w={ACCESS[beta]} l={LENGTH}",
                  f"Vma{beta} a{beta} x dc 0", f"Vmp{beta} x p{beta} dc 0",
                  f"Xpull{beta} p{beta} top 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={WIDTH} l={LENGTH}"]
    lines += _control_start() + [f"dc vx 0 {TOP / 2} {SERIES_STEP}",
                                 "wrdata check_iv.txt v(x) " + " ".join(f"i(vma{beta}) i(vmp{beta})" for beta in BETAS),
                                 ".endc"]
    return "\n".join(lines) + "\n"


# runs

def jobs(out):
    """(folder, deck, corner, mismatch, seed, temperature) of every run of the study."""
    work = [(out / "nominal", "sweep", "tt", False, 1, TEMP)]
    work += [(out / f"sample_{seed:02d}", "sweep", "tt", True, seed, TEMP) for seed in SEEDS]
    work += [(out / f"sample_{SEEDS[0]:02d}_repeat", "sweep", "tt", True, SEEDS[0], TEMP)]
    work += [(out / f"corner_{corner}", "corner", corner, False, 1, TEMP) for corner in CORNERS]
    work += [(out / "vt", "vt", "tt", False, 1, TEMP), (out / "vt_tnom", "vt", "tt", False, 1, MODEL_TNOM),
             (out / "vt_cold", "vt", "tt", False, 1, COLD)]
    return work + [(out / "check_tt", "check", "tt", False, 1, TEMP)]


def _run_one(job):
    folder, deck, corner, mismatch, seed, temp, netlists = job
    body = {"sweep": sweep_deck, "corner": corner_deck, "vt": vt_deck, "check": check_deck}[deck]()
    spice_run.run(body, folder, corner=corner, temp=temp, vdd=TOP, mismatch=mismatch, seed=seed,
                  includes=netlists if deck in ("sweep", "corner") else ())
    return str(folder)


def simulate(out, workers):
    """Copy the extracted netlists into out and run every deck, workers at a time (each
    worker is a process, so that the CPU time spice_run reads is its own run's)."""
    out.mkdir(parents=True, exist_ok=True)
    netlists = []
    for beta in BETAS:
        source = ROOT / "build" / "extracted" / f"grotile_bitcell_b{beta}.spice"
        if not source.is_file():
            raise measure.MeasureError(f"no extracted netlist {source}: run signoff extract first")
        target = out / "netlists" / source.name
        target.parent.mkdir(exist_ok=True)
        shutil.copy(source, target)
        netlists.append(str(target))
    work = [job + (tuple(netlists),) for job in jobs(out)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for done in pool.map(_run_one, work):
            print(f"ran {done}", flush=True)


# reading the runs

def butterflies(blocks, vdds, wordline):
    """{(beta, vdd): Butterfly} from pairs of blocks (Q swept, QB swept), one pair a
    supply of vdds in order; each block's supply and wordline are checked."""
    if len(blocks) != 2 * len(vdds):
        raise measure.MeasureError(f"{len(blocks)} blocks, not {2 * len(vdds)} (two a supply)")
    found = {}
    for index, vdd in enumerate(vdds):
        pair = blocks[2 * index:2 * index + 2]
        for block, swept in zip(pair, ("q", "qb")):
            supply, wl = measure.column(block, "v(vdd10)"), measure.column(block, "v(wl)")
            want = vdd if wordline == "vdd" else 0.0
            if np.max(np.abs(supply - vdd)) > 1e-6 or np.max(np.abs(wl - want)) > 1e-6:
                raise measure.MeasureError(f"block {2 * index}: supply {supply[0]:.4g} V, wordline {wl[0]:.4g} V; "
                                           f"expected {vdd} V and {want} V")
            forced = measure.column(block, f"v({swept}10)")
            if abs(forced[0]) > 1e-3 or abs(forced[-1] - vdd) > 1e-3:
                raise measure.MeasureError(f"block {2 * index}: {swept} is not swept from 0 to the supply")
        a, b = pair
        for beta in BETAS:
            found[(beta, vdd)] = measure.snm(measure.column(a, f"v(q{beta})"), measure.column(a, f"v(qb{beta})"),
                                             measure.column(b, f"v(qb{beta})"), measure.column(b, f"v(q{beta})"))
    return found


def sweep_margins(folder):
    """{(beta, vdd, mode): signed SNM side in V} of one sweep run."""
    folder = Path(folder)
    margins = {}
    for mode, wordline in (("read", "vdd"), ("hold", "0")):
        found = butterflies(measure.read_blocks(folder / f"snm_{mode}.txt"), VDDS, wordline)
        margins.update({(beta, vdd, mode): measure.signed_snm(one) for (beta, vdd), one in found.items()})
    return margins


def read_currents(folder, vdd=TOP):
    """{beta: read current in A} from the .op of a corner run: the current out of the
    BL source with Q low. Fails when a cell does not hold Q = 0."""
    blocks = measure.read_blocks(Path(folder) / "snm_op.txt")
    if len(blocks) != 1:
        raise measure.MeasureError(f"the operating point file holds {len(blocks)} blocks, not 1")
    block = blocks[0]
    currents = {}
    for beta in BETAS:
        q, qb = measure.column(block, f"v(q{beta})")[-1], measure.column(block, f"v(qb{beta})")[-1]
        bl = measure.column(block, f"v(bl{beta})")[-1]
        if not (q < 0.2 * vdd and qb > 0.8 * vdd and abs(bl - vdd) < 1e-6):
            raise measure.MeasureError(f"cell b{beta} does not hold Q = 0 with BL at {vdd} V: "
                                       f"Q {q:.3g} V, QB {qb:.3g} V, BL {bl:.3g} V")
        current = -measure.column(block, f"i(vbl{beta})")[-1]
        if not current > 0:
            raise measure.MeasureError(f"cell b{beta}: no current out of the BL source ({current:.3g} A)")
        currents[beta] = float(current)
    return currents


def read_nodes(folder):
    """{beta: (V(Q), V(QB))} of a corner run's read .op."""
    block = measure.read_blocks(Path(folder) / "snm_op.txt")[0]
    return {beta: (float(measure.column(block, f"v(q{beta})")[-1]), float(measure.column(block, f"v(qb{beta})")[-1]))
            for beta in BETAS}


def series_current(node, access, pull_down):
    """(current, node voltage) where the access current, falling as the node rises, meets
    the pull-down current, rising with it; linear between the two sweep points around
    the meeting. Fails unless the access current starts above and ends below, crossing
    once."""
    node, access, pull_down = (np.asarray(values, float) for values in (node, access, pull_down))
    if not (node.shape == access.shape == pull_down.shape) or node.ndim != 1 or len(node) < 2:
        raise measure.MeasureError("series: needs three equal vectors of two points or more")
    if not all(np.all(np.isfinite(values)) for values in (node, access, pull_down)) or np.any(np.diff(node) <= 0):
        raise measure.MeasureError("series: the sweep is not finite and rising")
    difference = access - pull_down
    changes = np.nonzero(np.diff(np.sign(difference)) != 0)[0]
    if not (difference[0] > 0 and difference[-1] < 0) or len(changes) != 1:
        raise measure.MeasureError(f"series: the access current must start above the pull-down's and end below it, "
                                   f"crossing once ({len(changes)} crossings)")
    j = changes[0]
    share = difference[j] / (difference[j] - difference[j + 1])
    voltage = node[j] + share * (node[j + 1] - node[j])
    return float(access[j] + share * (access[j + 1] - access[j])), float(voltage)


def series_currents(folder):
    """{beta: (read current in A, node voltage)} of the check run."""
    blocks = measure.read_blocks(Path(folder) / "check_iv.txt")
    if len(blocks) != 1:
        raise measure.MeasureError(f"check_iv.txt holds {len(blocks)} blocks, not 1")
    block = blocks[0]
    return {beta: series_current(measure.column(block, "v(x)"), measure.column(block, f"i(vma{beta})"),
                                 measure.column(block, f"i(vmp{beta})")) for beta in BETAS}


def kt1_shift(device, temp, tnom=MODEL_TNOM):
    """The change in |Vt| in V from tnom to temp (degC): the bin's kt1 with its length and
    width terms, times (T / Tnom - 1) in kelvin."""
    card = KT1[device]
    length, width = LENGTH * 1e-6 - 2 * card["lint"], WIDTH * 1e-6 - 2 * card["wint"]
    kt1 = card["kt1"] + card["lkt1"] / length + card["wkt1"] / width + card["pkt1"] / (length * width)
    return kt1 * ((temp + 273.15) / (tnom + 273.15) - 1)


def vt_second(found, nominal, temp=TEMP):
    """{device: (second figure, relative difference)}: each device's Vt at |Vds| 0.1 V
    against its Vt at the models' nominal temperature moved to temp by kt1. Fails past
    VT_AGREE."""
    checked = {}
    for device in ("nfet", "pfet"):
        key = (device, VT_DRAINS[0])
        if key not in found or key not in nominal:
            raise measure.MeasureError(f"Vt check: no {device} Vt at |Vds| {VT_DRAINS[0]} V")
        expected = nominal[key] + kt1_shift(device, temp)
        checked[device] = (expected, agree(f"Vt of the {device}", found[key], expected, VT_AGREE))
    return checked


def agree(what, value, reference, within):
    """The relative difference of value from reference; fails past within (a share)."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise measure.MeasureError(f"{what}: {value} against {reference} cannot be compared")
    difference = (value - reference) / abs(reference)
    if abs(difference) > within:
        raise measure.MeasureError(f"{what}: {value:.4g} against {reference:.4g}, {100 * difference:+.1f} %, "
                                   f"past {100 * within:.0f} %")
    return difference


def ratio_peak(vdds, margins):
    """The grid supply at which SNM / VDD is greatest (the lowest such supply on a tie):
    where the SNM stops growing in proportion to VDD."""
    points = sorted(zip(vdds, margins))
    if not points or any(not (vdd > 0 and math.isfinite(margin)) for vdd, margin in points):
        raise measure.MeasureError("ratio peak: needs supplies above zero and finite SNMs")
    best = max(margin / vdd for vdd, margin in points)
    return next(vdd for vdd, margin in points if margin / vdd == best)


def corner_read_margins(folder, vdd=TOP):
    found = butterflies(measure.read_blocks(Path(folder) / "snm_read.txt"), (vdd,), "vdd")
    return {beta: measure.signed_snm(found[(beta, vdd)]) for beta in BETAS}


def vt_constant_current(gate, current, target=VT_CURRENT):
    """The gate voltage (magnitude) where the drain current's magnitude first reaches
    target going up in |Vgs|, interpolated in log current between the two points
    around it. Fails when the sweep starts at or above target or never reaches it."""
    gate, current = np.abs(np.asarray(gate, float)), np.abs(np.asarray(current, float))
    if gate.shape != current.shape or gate.ndim != 1 or len(gate) < 2:
        raise measure.MeasureError("Vt: needs two equal vectors of two points or more")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))) or np.any(np.diff(gate) <= 0):
        raise measure.MeasureError("Vt: the gate sweep is not finite and rising in magnitude")
    above = np.nonzero(current >= target)[0]
    if not len(above):
        raise measure.MeasureError(f"Vt: the current never reaches {target:.3g} A (largest {current.max():.3g} A)")
    j = above[0]
    if j == 0:
        raise measure.MeasureError(f"Vt: the current is {current[0]:.3g} A at the sweep's start, past {target:.3g} A")
    low, high = math.log(max(current[j - 1], 1e-30)), math.log(current[j])
    share = (math.log(target) - low) / (high - low)
    return float(gate[j - 1] + share * (gate[j] - gate[j - 1]))


def thresholds(folder):
    """{(device, |Vds|): Vt in V} from the vt run."""
    found = {}
    for device, prefix in (("nfet", "n"), ("pfet", "p")):
        blocks = measure.read_blocks(Path(folder) / f"vt_{device}.txt")
        if len(blocks) != len(VT_DRAINS):
            raise measure.MeasureError(f"vt_{device}.txt holds {len(blocks)} blocks, not {len(VT_DRAINS)}")
        for block, drain in zip(blocks, VT_DRAINS):
            drains = np.abs(measure.column(block, f"v(d{prefix})"))
            if np.max(np.abs(drains - drain)) > 1e-6:
                raise measure.MeasureError(f"vt_{device}.txt: drain at {drains[0]:.4g} V, not {drain} V")
            found[(device, drain)] = vt_constant_current(measure.column(block, f"v(g{prefix})"),
                                                         measure.column(block, f"i(vd{prefix})"))
    return found


# statistics and crossings

def mean_minus_3sigma(values):
    """(mean, sample sigma, mean - 3 sigma) of at least two finite values."""
    values = np.asarray(list(values), float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"mean - 3 sigma: needs two finite values or more, got {values.tolist()}")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean - 3.0 * sigma


def within_crossing(vdds, low_beta, high_beta, within=WITHIN_PCT):
    """Where, going up in VDD, the shortfall of low_beta's SNM below high_beta's first
    passes within % of high_beta's: (VDD interpolated linearly in the shortfall between
    the last grid point within and the first one past, 'crossed'); (None, 'within') when
    no point is past; (None, 'past') when the lowest point is already past. A shortfall
    of exactly within % counts as within. Fails on an SNM of zero or less."""
    points = sorted(zip(vdds, low_beta, high_beta))
    if len(points) < 2 or len({vdd for vdd, _, _ in points}) != len(points):
        raise measure.MeasureError("crossing: needs two supplies or more, each once")
    shortfalls = []
    for vdd, low, high in points:
        if not (low > 0 and high > 0) or not (math.isfinite(low) and math.isfinite(high)):
            raise measure.MeasureError(f"crossing: no valid SNM at {vdd} V ({low}, {high})")
        shortfalls.append((vdd, measure.spread_pct(low, high)))
    past = [index for index, (_, value) in enumerate(shortfalls) if value > within]
    if not past:
        return None, "within"
    if past[0] == 0:
        return None, "past"
    (v0, s0), (v1, s1) = shortfalls[past[0] - 1], shortfalls[past[0]]
    return v0 + (within - s0) / (s1 - s0) * (v1 - v0), "crossed"


# report

def collect(out):
    out = Path(out)
    nominal = sweep_margins(out / "nominal")
    samples = [sweep_margins(out / f"sample_{seed:02d}") for seed in SEEDS]
    repeat = sweep_margins(out / f"sample_{SEEDS[0]:02d}_repeat")
    if repeat != samples[0]:
        worst = max(abs(repeat[key] - samples[0][key]) for key in repeat)
        raise measure.MeasureError(f"seed {SEEDS[0]} run twice differs by up to {worst * 1000:.3g} mV")
    distinct = {round(sample[("10", TOP, "read")], 9) for sample in samples}
    if len(distinct) < len(SEEDS):
        raise measure.MeasureError(f"{len(SEEDS)} seeds give only {len(distinct)} distinct read SNMs of b10 at {TOP} V")
    rows = []
    for beta in BETAS:
        for mode in MODES:
            for vdd in VDDS:
                mean, sigma, low = mean_minus_3sigma(sample[(beta, vdd, mode)] for sample in samples)
                rows.append({"beta": beta, "vdd": vdd, "mode": mode, "nominal": nominal[(beta, vdd, mode)],
                             "mean": mean, "sigma": sigma, "low": low})
    corners = {corner: (read_currents(out / f"corner_{corner}"), corner_read_margins(out / f"corner_{corner}"))
               for corner in CORNERS}
    vts = thresholds(out / "vt")
    nominal_vts = thresholds(out / "vt_tnom")
    checks = {"vt": vt_second(vts, nominal_vts)}
    cold = thresholds(out / "vt_cold")
    try:
        vt_second(cold, nominal_vts)
    except measure.MeasureError as error:
        checks["cold"] = {device: cold[(device, VT_DRAINS[0])] for device in ("nfet", "pfet")}
        checks["cold_error"] = str(error)
    else:
        raise measure.MeasureError(f"the Vt check passes a run at {COLD:.0f} degC: it cannot catch a wrong temperature")
    series = series_currents(out / "check_tt")
    read = corners["tt"][0]
    checks["current"] = {beta: (series[beta], agree(f"read current of b{beta} in series", series[beta][0], read[beta],
                                                    CURRENT_AGREE)) for beta in BETAS}
    checks["nodes"] = read_nodes(out / "corner_tt")
    return rows, corners, vts, samples, checks


def cpu_seconds(out):
    folders = [Path(job[0]) for job in jobs(Path(out))]
    total = 0.0
    for folder in folders:
        path = folder / "cpu_s.txt"
        if not path.is_file():
            raise measure.MeasureError(f"no cpu_s.txt in {folder}")
        total += float(path.read_text().split()[0])
    return total, len(folders)


def write_csvs(rows, corners, vts, vt_n, checks):
    with open(HERE / "snm_vs_vdd.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["beta", "vdd_v", "vdd_over_vt_nfet", "condition", "nominal_side_mv", "nominal_diagonal_mv",
                      "mean_minus_3sigma_side_mv", "mean_minus_3sigma_diagonal_mv", "mean_side_mv", "sigma_side_mv"])
        for row in rows:
            out.writerow([f"{int(row['beta']) / 10:.1f}", f"{row['vdd']:.1f}", f"{row['vdd'] / vt_n:.3f}", row["mode"],
                          f"{1000 * row['nominal']:.2f}", f"{1000 * math.sqrt(2) * row['nominal']:.2f}",
                          f"{1000 * row['low']:.2f}", f"{1000 * math.sqrt(2) * row['low']:.2f}",
                          f"{1000 * row['mean']:.2f}", f"{1000 * row['sigma']:.2f}"])
    with open(HERE / "read_current.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["beta", "corner", "vdd_v", "read_current_ua", "read_snm_side_mv", "read_snm_diagonal_mv"])
        for beta in BETAS:
            for corner in CORNERS:
                current, margin = corners[corner][0][beta], corners[corner][1][beta]
                out.writerow([f"{int(beta) / 10:.1f}", corner, f"{TOP:.1f}", f"{1e6 * current:.3f}",
                              f"{1000 * margin:.2f}", f"{1000 * math.sqrt(2) * margin:.2f}"])
    with open(HERE / "vt.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["device", "w_um", "l_um", "vds_abs_v", "current_na", "vt_v"])
        for (device, drain), value in sorted(vts.items()):
            out.writerow([f"sky130_fd_pr__{device}_g5v0d10v5", WIDTH, LENGTH, drain, f"{1e9 * VT_CURRENT:.1f}",
                          f"{value:.4f}"])
    with open(HERE / "second_figures.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["figure", "study", "second_figure", "difference_pct", "bound_pct", "result"])
        for device, (expected, difference) in checks["vt"].items():
            out.writerow([f"vt_{device}_v", f"{vts[(device, VT_DRAINS[0])]:.4f}", f"{expected:.4f}",
                          f"{100 * difference:+.2f}", f"{100 * VT_AGREE:.0f}", "pass"])
        for device, value in checks["cold"].items():
            expected = checks["vt"][device][0]
            out.writerow([f"vt_{device}_v_run_at_{COLD:.0f}_degc", f"{value:.4f}", f"{expected:.4f}",
                          f"{100 * (value / expected - 1):+.2f}", f"{100 * VT_AGREE:.0f}", "fail"])
        for beta, ((current, _), difference) in checks["current"].items():
            out.writerow([f"read_current_b{beta}_ua", f"{1e6 * corners['tt'][0][beta]:.3f}", f"{1e6 * current:.3f}",
                          f"{100 * difference:+.3f}", f"{100 * CURRENT_AGREE:.0f}", "pass"])


def plot(rows, vts, crossing):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vt_n, vt_p = vts[("nfet", VT_DRAINS[0])], vts[("pfet", VT_DRAINS[0])]
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.5), sharey=True)
    colours = {"10": "tab:red", "15": "tab:green", "20": "tab:blue"}
    for axis, mode in zip(axes, MODES):
        for beta in BETAS:
            chosen = [row for row in rows if row["beta"] == beta and row["mode"] == mode]
            vdd = [row["vdd"] for row in chosen]
            axis.plot(vdd, [1000 * row["nominal"] for row in chosen], "o-", ms=3, color=colours[beta],
                      label=f"beta {int(beta) / 10:.1f} nominal")
            axis.plot(vdd, [1000 * row["low"] for row in chosen], "--", color=colours[beta],
                      label=f"beta {int(beta) / 10:.1f} mean - 3 sigma")
        place, align = (0.97, "top") if mode == "read" else (0.03, "bottom")
        for value, name, colour in ((vt_n, "nfet", "k"), (vt_p, "pfet", "grey")):
            axis.axvline(2 * value, color=colour, lw=0.8, ls=":")
            axis.text(2 * value + 0.03, place, f"VDD = 2 |Vt| {name} ({2 * value:.2f} V)", rotation=90, va=align,
                      fontsize=8, color=colour, transform=axis.get_xaxis_transform())
        if mode == "read" and crossing is not None:
            axis.axvline(crossing, color="tab:purple", lw=0.8, ls="-.")
            axis.text(crossing + 0.03, 0.97, f"20 % crossing ({crossing:.2f} V)", rotation=90,
                      va="top", fontsize=8, color="tab:purple", transform=axis.get_xaxis_transform())
        axis.set_title(f"{mode} SNM, tt, {TEMP} degC, extracted" + (" (the three betas coincide)" if mode == "hold" else ""),
                       fontsize=10)
        axis.set_xlabel("VDD (V)")
        axis.set_ylim(0, 1200)
        axis.grid(alpha=0.3)
        top = axis.secondary_xaxis("top", functions=(lambda v: v / vt_n, lambda r: r * vt_n))
        top.set_xlabel("VDD / Vt (nfet, |Vds| 0.1 V)")
    right = axes[1].secondary_yaxis("right", functions=(lambda side: side * math.sqrt(2), lambda diagonal: diagonal / math.sqrt(2)))
    right.set_ylabel("diagonal = side x sqrt 2 (mV)")
    axes[0].set_ylabel("side of the largest square (mV)")
    axes[0].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(HERE / "snm_vs_vdd.png", dpi=110)


def crossings(rows):
    """{'nominal' or 'low': within_crossing of the read SNM of beta 1.0 against 2.0}."""
    found = {}
    for key in ("nominal", "low"):
        read = {beta: [row[key] for row in rows if row["beta"] == beta and row["mode"] == "read"] for beta in BETAS}
        found[key] = within_crossing(VDDS, read["10"], read["20"])
    return found


def git_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    return commit.strip() + (" with uncommitted changes" if dirty.strip() else "")


def summary(rows, corners, vts, samples, checks, out):
    vt_n = vts[("nfet", VT_DRAINS[0])]
    lines = [f"Vt (100 nA x W/L, |Vds| {VT_DRAINS[0]} V): nfet {vts[('nfet', VT_DRAINS[0])]:.4f} V, "
             f"pfet {vts[('pfet', VT_DRAINS[0])]:.4f} V; at |Vds| {VT_DRAINS[1]} V: nfet "
             f"{vts[('nfet', VT_DRAINS[1])]:.4f} V, pfet {vts[('pfet', VT_DRAINS[1])]:.4f} V"]
    for key, (vdd, status) in crossings(rows).items():
        lines.append(f"read SNM b10 within {WITHIN_PCT:.0f} % of b20 ({key}): {status}"
                     + (f" at {vdd:.3f} V (VDD/Vt {vdd / vt_n:.3f})" if vdd is not None else ""))
    for device, (expected, difference) in checks["vt"].items():
        lines.append(f"second figure, {device}: Vt at {MODEL_TNOM:.0f} degC moved to {TEMP} degC by kt1 is {expected:.4f} V; "
                     f"the run's Vt is {100 * difference:+.1f} % from it, a run at {COLD:.0f} degC "
                     f"({checks['cold'][device]:.4f} V) {100 * (checks['cold'][device] / expected - 1):+.1f} %")
    for mode in MODES:
        for beta in BETAS:
            chosen = [row for row in rows if row["beta"] == beta and row["mode"] == mode]
            peak = ratio_peak([row["vdd"] for row in chosen], [row["nominal"] for row in chosen])
            lines.append(f"{mode} SNM / VDD of b{beta} (nominal) greatest at {peak:.1f} V (VDD/Vt {peak / vt_n:.2f})")
    for vdd in (1.0, 1.5, 2.0, 2.5, 3.0, 3.3):
        cells = [f"{mode} b{beta} {1000 * row['nominal']:.1f}/{1000 * row['low']:.1f}"
                 for mode in MODES for beta in BETAS
                 for row in rows if row["beta"] == beta and row["mode"] == mode and row["vdd"] == vdd]
        lines.append(f"{vdd:.1f} V (nominal/mean-3sigma side mV): " + ", ".join(cells))
    for corner in CORNERS:
        currents, margins = corners[corner]
        lines.append(f"{corner}: " + ", ".join(f"b{beta} {1e6 * currents[beta]:.2f} uA, read SNM "
                                                f"{1000 * margins[beta]:.1f} mV" for beta in BETAS))
    for beta, ((current, node), difference) in checks["current"].items():
        lines.append(f"second figure, b{beta} at tt: access and pull-down in series {1e6 * current:.3f} uA at "
                     f"{node:.4f} V ({100 * difference:+.2f} % from the cell; the cell's Q {checks['nodes'][beta][0]:.4f} V)")
    spread = [1000 * sample[("10", TOP, "read")] for sample in samples]
    lines.append(f"read SNM b10 at {TOP} V over the {len(samples)} seeds: {min(spread):.1f} to {max(spread):.1f} mV; "
                 f"seed {SEEDS[0]} run twice gives the same curves' SNMs")
    total, count = cpu_seconds(out)
    lines.append(f"CPU time of the {count} ngspice runs: {total:.1f} s")
    return "\n".join(lines) + "\n"


def write_case(out):
    """The 1.0 V butterflies of the nominal run (read pair, then hold pair) as a test input."""
    blocks = []
    for mode in MODES:
        blocks += measure.read_blocks(Path(out) / "nominal" / f"snm_{mode}.txt")[:2]
    measure.write_blocks(CASE, blocks, digits=5,
                         title="written by study/snm_vs_vdd/snm_vs_vdd.py --case: 1.0 V read and hold butterflies "
                               "of the nominal run")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "snm_vs_vdd"), help="run folders")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--report-only", action="store_true", help="read the run folders already in --out")
    parser.add_argument("--case", action="store_true", help="also write the 1.0 V test input from the nominal run")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if not args.report_only:
            out.mkdir(parents=True, exist_ok=True)
            started = f"{git_state()}, {datetime.date.today().isoformat()}"
            (out / "run.txt").write_text(f"python study/snm_vs_vdd/snm_vs_vdd.py {' '.join(argv)}\n"
                                         f"commit {started}\n")
            simulate(out, args.workers)
        if not (out / "run.txt").is_file():
            raise measure.MeasureError(f"no run.txt in {out}: the runs were not made by this script")
        rows, corners, vts, samples, checks = collect(out)
        write_csvs(rows, corners, vts, vts[("nfet", VT_DRAINS[0])], checks)
        plot(rows, vts, crossings(rows)["nominal"][0])
        text = (out / "run.txt").read_text() + summary(rows, corners, vts, samples, checks, out)
        if args.case:
            write_case(out)
    except (measure.MeasureError, spice_run.RunError) as error:
        print(f"snm_vs_vdd: {error}", file=sys.stderr)
        return 1
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
