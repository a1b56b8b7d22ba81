"""Simulation runs of the ensemble leakage study: checks, pools and direct array runs."""
import argparse
import csv
import datetime
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))
import spice_run  # noqa: E402
import leakage  # noqa: E402

RUNS = HERE / "runs"
DATA = HERE / "data"
OUTPUTS = HERE.relative_to(ROOT).as_posix()
CELL = ROOT / "build" / "extracted" / "grotile_bitcell_b10.spice"
ARRAY = ROOT / "build" / "extracted" / "grotile_array_16x16_b10.spice"
TEMP, VDD = 85, 3.3
CELLS_PER_RUN = 256
POOL_RUNS = 128
POOL_SEED = {"ff": 1001, "tt": 2001}
ARRAY_SEED = {"ff": 3001, "tt": 4001}
ARRAY_RUNS = {"ff": 32, "tt": 8}
CHECK_SEED = 5001
CHECK_RUNS = 128
VT_DEVICES = 256
WORKERS = 2

# threshold spreads: the kit's own, or every g5v0d10v5 device of the cell's size at the
# reference's 160 mV (3 sigma), read as each device's own spread ("paper") or as the
# spread of a pair's difference ("pair", each device 1/sqrt 2 of it). The kit draws
# delvto = sw_mm_vth0 * AGAUSS / sqrt(l w) (l, w in um), so the reference's spread
# replaces sw_mm_vth0 with sigma * sqrt(l w).
PAPER_SIGMA_VT = 0.160 / 3
CELL_AREA = 0.84 * 0.8
# the kit's sw_mm_vth0 of both devices (models_global.spice) at the cell's size
KIT_SIGMA_VT = {"nfet": 8.2e-3 / CELL_AREA ** 0.5, "pfet": 12.0e-3 / CELL_AREA ** 0.5}
DEVICE_SIGMA_VT = {"kit": KIT_SIGMA_VT, "paper": {"nfet": PAPER_SIGMA_VT, "pfet": PAPER_SIGMA_VT},
                   "pair": {"nfet": PAPER_SIGMA_VT / 2 ** 0.5, "pfet": PAPER_SIGMA_VT / 2 ** 0.5}}
SPREADS = {"kit": ""}
SPREADS.update({spread: "".join(f".param sw_mm_vth0_sky130_fd_pr__{device}_g5v0d10v5="
                                f"{DEVICE_SIGMA_VT[spread][device] * CELL_AREA ** 0.5:.6g}\n" for device in ("nfet", "pfet"))
                for spread in ("paper", "pair")})
OPTIONS = ".option gmin=1e-15 abstol=1e-15\n"

# Q is tied to its state's rail through 1 kohm while each .op is solved; v(sel) picks the
# rail, so one alter switches every cell. The high tie draws from the cell's own supply.
TIE = ("B{name}up {supply} {q} I = v(sel)*1e-3*(v({supply})-v({q}))\n"
       "B{name}dn {q} 0 I = (1-v(sel))*1e-3*v({q})\n")
CONTROL = (".control\nset filetype=ascii\nop\nwrite state1.raw\nalter vsel dc = 0\nop\nwrite state0.raw\n.endc\n")


def pool_deck(cells, spread):
    lines = [OPTIONS + SPREADS[spread], "Vwl wl 0 dc 0\nVsel sel 0 dc 1\n"]
    for cell in range(cells):
        lines.append(f"X{cell} bl{cell} blb{cell} wl q{cell} qb{cell} vdd{cell} 0 grotile_bitcell_b10\n"
                     f"Vdd{cell} vdd{cell} 0 dc {{vdd}}\nVbl{cell} bl{cell} 0 dc {{vdd}}\nVblb{cell} blb{cell} 0 dc {{vdd}}\n"
                     + TIE.format(name=cell, supply=f"vdd{cell}", q=f"q{cell}"))
    return "".join(lines) + CONTROL


def pool_run(job, mismatch=True):
    """(seed, Q=1 currents, Q=0 currents) of one run of CELLS cells, in pA."""
    corner, spread, seed, cells, folder = job
    spice_run.run(pool_deck(cells, spread), folder, corner=corner, temp=TEMP, vdd=VDD, mismatch=mismatch,
                  seed=seed, includes=[CELL])
    found = [leakage.pool_cells(leakage.read_raw(Path(folder) / f"state{state}.raw"), cells, state, VDD)
             for state in leakage.STATES]
    return seed, found[0], found[1]


def vt_deck(spread):
    lines = [SPREADS[spread], "Vd d 0 dc 0.1\nVg g 0 dc {vdd}\nVgp gp 0 dc 0\nVdp dp 0 dc {vdd-0.1}\nVdd vdd 0 dc {vdd}\n"]
    for device in range(VT_DEVICES):
        lines.append(f"Xn{device} d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8\n"
                     f"Xp{device} dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8\n")
    lines.append(".control\nop\n")
    for device in range(VT_DEVICES):
        lines.append(f"print @m.xn{device}.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xp{device}.msky130_fd_pr__pfet_g5v0d10v5[vth]\n")
    return "".join(lines) + ".endc\n"


def vt_run(job):
    """{device: array of threshold voltages} of VT_DEVICES nfets and pfets of the cell's size."""
    corner, spread, seed, folder = job
    output = spice_run.run(vt_deck(spread), folder, corner=corner, temp=TEMP, vdd=VDD, mismatch=True, seed=seed)
    values = spice_run.values(output.replace("@m.", "m_").replace("[vth]", "_vth").replace(".msky130", "_msky130"))
    found = {}
    for device, letter in (("nfet", "n"), ("pfet", "p")):
        found[device] = np.array([values[f"m_x{letter}{index}_msky130_fd_pr__{device}_g5v0d10v5_vth"]
                                  for index in range(VT_DEVICES)])
    return spread, found


def array_deck(spread, rows=16, columns=16):
    lines, counts = leakage.split_array(ARRAY.read_text(), rows, columns)
    deck = [OPTIONS + SPREADS[spread]]
    deck += [f"V{name} {supply} 0 dc {{vdd}}\n" for name, supply in leakage.SUPPLIES.items()]
    deck.append("Vpre_n pre_n 0 dc {vdd}\nVsel sel 0 dc 1\n")
    deck += [f"Vwl_{row} wl_{row} 0 dc 0\n" for row in range(rows)]
    deck += [f"Vbl_{column} bl_{column} 0 dc {{vdd}}\nVblb_{column} blb_{column} 0 dc {{vdd}}\n" for column in range(columns)]
    deck += [TIE.format(name=f"_r{row}_c{column}", supply=leakage.SUPPLIES["cells"], q=f"q_r{row}_c{column}")
             for row in range(rows) for column in range(columns)]
    deck.append("\n".join(lines) + "\n")
    return "".join(deck) + CONTROL, counts


def array_currents(values, state, rows=16, columns=16):
    """{part: current in pA} of the array in one state, and how many cells hold it."""
    holding = sum(leakage.held(leakage.vector(values, f"v(q_r{row}_c{column})"),
                               leakage.vector(values, f"v(qb_r{row}_c{column})"), state, VDD)
                  for row in range(rows) for column in range(columns))
    bitlines = [leakage.vector(values, f"i(v{line}_{column})") for line in ("bl", "blb") for column in range(columns)]
    parts = {
        "cells": leakage.standby_pa([leakage.vector(values, "i(vcells)")] + bitlines),
        "dummies": leakage.standby_pa([leakage.vector(values, "i(vdummies)")]),
        "precharge": leakage.standby_pa([leakage.vector(values, "i(vprecharge)"), leakage.vector(values, "i(vpre_n)")]),
        "wordlines": leakage.standby_pa([leakage.vector(values, f"i(vwl_{row})") for row in range(rows)]),
    }
    parts["tile"] = sum(parts.values())
    return parts, holding


def array_run(job):
    corner, spread, seed, folder = job
    body, _ = array_deck(spread)
    spice_run.run(body, folder, corner=corner, temp=TEMP, vdd=VDD, mismatch=True, seed=seed)
    return seed, [array_currents(leakage.read_raw(Path(folder) / f"state{state}.raw"), state)
                  for state in leakage.STATES]


# records

def commit():
    """The commit the scripts ran at; the files this study writes itself do not count as
    changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", f":(exclude){OUTPUTS}/data",
                            f":(exclude){OUTPUTS}/*.png"], cwd=ROOT, capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def command():
    """This run's command line, with the CPU set it was pinned to."""
    python = Path(sys.executable)
    python = python.relative_to(ROOT) if python.is_relative_to(ROOT) else python
    words = [str(python), str(Path(sys.argv[0]).resolve().relative_to(ROOT))] + sys.argv[1:]
    cpus = sorted(os.sched_getaffinity(0))
    if len(cpus) < os.cpu_count():
        contiguous = cpus == list(range(cpus[0], cpus[-1] + 1))
        words = ["taskset", "-c", f"{cpus[0]}-{cpus[-1]}" if contiguous else ",".join(map(str, cpus))] + words
    return " ".join(words)


def cpu_seconds(folders):
    total = 0.0
    for folder in folders:
        path = Path(folder) / "cpu_s.txt"
        if not path.is_file():
            raise leakage.StudyError(f"no CPU time in {folder}")
        total += float(path.read_text())
    return total


def record(step, corner, spread, folders, cells):
    """Append the step's run to data/run_record.csv."""
    path = DATA / "run_record.csv"
    fresh = not path.is_file()
    with open(path, "a", newline="") as handle:
        out = csv.writer(handle, lineterminator="\n")
        if fresh:
            out.writerow(["step", "corner", "spread", "runs", "cells", "cpu_s", "command", "commit", "date"])
        out.writerow([step, corner, spread, len(folders), cells, f"{cpu_seconds(folders):.1f}",
                      command(),
                      commit(), datetime.date.today().isoformat()])


def run_all(function, jobs):
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, jobs))


def need(path):
    if not path.is_file():
        raise leakage.StudyError(f"no {path}; run 'signoff extract signoff/grotile.toml grotile_bitcell_b10 "
                                 "grotile_array_16x16_b10' first")


# steps

def checks(corner):
    """Independent mismatch across instances of one run, a repeated seed, and the threshold
    spread of both regimes."""
    need(CELL)
    base = RUNS / f"checks_{corner}"
    seed = POOL_SEED[corner]
    jobs = [(corner, "kit", seed, CELLS_PER_RUN, base / "instances"), (corner, "kit", seed, CELLS_PER_RUN, base / "repeat")]
    jobs += [(corner, "kit", CHECK_SEED + index, 1, base / f"single_{index:03d}") for index in range(CHECK_RUNS)]
    results = run_all(pool_run, jobs)
    vt = run_all(vt_run, [(corner, spread, CHECK_SEED, base / f"vt_{spread}") for spread in SPREADS])

    instances, repeated, singles = results[0], results[1], results[2:]
    rows = []
    for state, column in zip(leakage.STATES, (1, 2)):
        single = np.array([result[column][0] for result in singles])
        matches, found = leakage.spreads_match(instances[column], single)
        rows.append([f"instances_vs_seeds_q{state}", f"{found['mean_a']:.5f}", f"{found['mean_b']:.5f}",
                     f"{found['sigma_a']:.5f}", f"{found['sigma_b']:.5f}",
                     f"mean {found['mean_z']:.2f}, sigma {found['sigma_z']:.2f} standard errors", leakage.SIGMA_BOUND,
                     "pass" if matches else "fail"])
        differ = leakage.all_differ(instances[column])
        rows.append([f"instances_differ_q{state}", "", "", "", "", f"{len(set(instances[column].tolist()))} distinct of {CELLS_PER_RUN}",
                     "", "pass" if differ else "fail"])
        same = leakage.repeats(instances[column], repeated[column])
        worst = float(np.max(np.abs(instances[column] - repeated[column]) / instances[column]))
        rows.append([f"seed_repeats_q{state}", "", "", "", "", f"largest relative difference {worst:.3g}",
                     leakage.REPEAT_TOLERANCE, "pass" if same else "fail"])
    for spread, found in vt:
        for device, values in found.items():
            expected = DEVICE_SIGMA_VT[spread][device]
            good, sigma, distance = leakage.sigma_matches(values, expected)
            rows.append([f"sigma_vt_{spread}_{device}", f"{1e3 * values.mean():.2f}", "", f"{1e3 * sigma:.2f}",
                         f"{1e3 * expected:.2f}", f"{distance:.2f} standard errors",
                         leakage.SIGMA_BOUND, "pass" if good else "fail"])
    with open(DATA / f"checks_{corner}.csv", "w", newline="") as handle:
        out = csv.writer(handle, lineterminator="\n")
        out.writerow(["check", "mean_a", "mean_b", "sigma_a", "sigma_b", "found", "bound", "result"])
        out.writerows(rows)
    with open(DATA / f"single_cell_seeds_{corner}.csv", "w", newline="") as handle:
        out = csv.writer(handle, lineterminator="\n")
        out.writerow(["seed", "q1_pa", "q0_pa"])
        for seed_used, high, low in singles:
            out.writerow([seed_used, f"{high[0]:.10g}", f"{low[0]:.10g}"])
    record("checks", corner, " and ".join(SPREADS), [job[-1] for job in jobs] + [base / f"vt_{spread}" for spread in SPREADS],
           CELLS_PER_RUN * 2 + CHECK_RUNS)
    failed = [row[0] for row in rows if row[-1] != "pass"]
    print("\n".join(",".join(map(str, row)) for row in rows))
    if failed:
        raise leakage.StudyError(f"checks failed: {', '.join(failed)}")


def pool(corner, spread):
    need(CELL)
    base = RUNS / f"pool_{corner}_{spread}"
    jobs = [(corner, spread, POOL_SEED[corner] + index, CELLS_PER_RUN, base / f"run_{index:03d}")
            for index in range(POOL_RUNS)]
    results = run_all(pool_run, jobs)
    rows = [(seed, instance, high[instance], low[instance])
            for seed, high, low in results for instance in range(CELLS_PER_RUN)]
    path = DATA / f"pool_{corner}_{spread}.csv"
    leakage.write_pool(path, rows)
    found = leakage.read_pool(path)
    record("pool", corner, spread, [job[-1] for job in jobs], len(rows))
    repeated = leakage.duplicates(found)
    print(f"pool {corner} {spread}: {len(rows)} cells, {repeated} repeated pairs, cpu {cpu_seconds([job[-1] for job in jobs]):.0f} s")
    if repeated:
        raise leakage.StudyError(f"{path}: {repeated} cells repeat another cell's currents")


# one off nfet and pfet of the cell's size at |Vds| = VDD, |Vgs| = 0 and then 0.1 V
SWING_DECK = OPTIONS + """Xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8
Xp dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8
Vdd vdd 0 dc {vdd}
Vdn dn 0 dc {vdd}
Vgn gn 0 dc 0
Vdp dp 0 dc 0
Vgp gp 0 dc {vdd}
.control
op
let nfet_off = abs(i(vdn))
let pfet_off = abs(i(vdp))
print nfet_off pfet_off
alter vgn dc = 0.1
alter vgp dc = %g
op
let nfet_on = abs(i(vdn))
let pfet_on = abs(i(vdp))
print nfet_on pfet_on
.endc
""" % (VDD - 0.1)


def nominal():
    """One cell and one off nfet and pfet without mismatch at each corner: the reference's
    nominal cell, and the devices' off currents and subthreshold swing."""
    need(CELL)
    folders, rows = [], []
    for corner in sorted(POOL_SEED):
        folder = RUNS / f"nominal_{corner}"
        _, high, low = pool_run((corner, "kit", POOL_SEED[corner], 1, folder), mismatch=False)
        found = spice_run.values(spice_run.run(SWING_DECK, RUNS / f"swing_{corner}", corner=corner, temp=TEMP, vdd=VDD))
        folders += [folder, RUNS / f"swing_{corner}"]
        swing = {device: 100.0 / np.log10(found[f"{device}_on"] / found[f"{device}_off"]) for device in ("nfet", "pfet")}
        rows.append([corner, f"{high[0]:.10g}", f"{low[0]:.10g}", f"{max(high[0], low[0]):.10g}",
                     f"{1e12 * found['nfet_off']:.6g}", f"{1e12 * found['pfet_off']:.6g}",
                     f"{swing['nfet']:.4g}", f"{swing['pfet']:.4g}"])
    with open(DATA / "nominal.csv", "w", newline="") as handle:
        out = csv.writer(handle, lineterminator="\n")
        out.writerow(["corner", "q1_pa", "q0_pa", "worse_pa", "nfet_off_pa", "pfet_off_pa",
                      "nfet_swing_mv_per_decade", "pfet_swing_mv_per_decade"])
        out.writerows(rows)
    record("nominal", "ff and tt", "none", folders, len(folders))
    print((DATA / "nominal.csv").read_text())


def array(corner, spread):
    need(ARRAY)
    base = RUNS / f"array_{corner}_{spread}"
    jobs = [(corner, spread, ARRAY_SEED[corner] + index, base / f"run_{index:02d}") for index in range(ARRAY_RUNS[corner])]
    results = run_all(array_run, jobs)
    path = DATA / f"array_{corner}_{spread}.csv"
    parts = ("cells", "dummies", "precharge", "wordlines", "tile")
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle, lineterminator="\n")
        out.writerow(["seed", "state", "holding"] + [f"{part}_pa" for part in parts])
        for seed, states in results:
            for state, (currents, holding) in zip(leakage.STATES, states):
                out.writerow([seed, state, holding] + [f"{currents[part]:.6g}" for part in parts])
    record("array", corner, spread, [job[-1] for job in jobs], 256 * len(jobs))
    short = [(seed, state) for seed, states in results for state, (_, holding) in zip(leakage.STATES, states) if holding != 256]
    print(path.read_text())
    if short:
        raise leakage.StudyError(f"array runs where a cell lost its state: {short}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("checks", "pool", "array", "nominal"))
    parser.add_argument("--corner", choices=sorted(POOL_SEED), default="ff")
    parser.add_argument("--spread", choices=sorted(SPREADS), default="kit")
    args = parser.parse_args()
    DATA.mkdir(parents=True, exist_ok=True)
    if args.step == "checks":
        checks(args.corner)
    elif args.step == "pool":
        pool(args.corner, args.spread)
    elif args.step == "nominal":
        nominal()
    else:
        array(args.corner, args.spread)


if __name__ == "__main__":
    try:
        main()
    except (leakage.StudyError, spice_run.RunError) as error:
        sys.exit(f"run_study: {error}")
