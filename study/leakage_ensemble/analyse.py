"""Ensembles, closed form, direct check and plots of the ensemble leakage study."""
import csv
import datetime
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import leakage  # noqa: E402
import run_study  # noqa: E402

DATA = HERE / "data"
SPREADS = ("kit", "paper", "pair")
POOLS = tuple((corner, spread) for corner in ("ff", "tt") for spread in SPREADS)
LARGEST = 1024
CHECK_SIZE = 16           # the closed form's one point
TABLE_SIZES = (1, 4, 16, 64, 256, 1024)
SETTLED = (0.05, 0.01)    # median within this share of the mean from here on
ARRAY_CELLS = 256
PAPER_SIGMA_MV = 160 / 3
SWINGS = (85.0, 100.0)  # the reference's factor of ten per 85 to 100 mV
SPREAD_NAMES = {"kit": "kit", "paper": "160 mV (3 sigma) per device", "pair": "160 mV (3 sigma) for a pair"}
ANALYSIS = "build/venv/bin/python study/leakage_ensemble/analyse.py"


def ensemble_rows(corner, spread, pool):
    rows = []
    for name in leakage.FIGURES:
        values = leakage.figure(pool, name)
        mu, sigma = leakage.lognormal_fit(values)
        for size in leakage.sizes(len(values), LARGEST):
            found = leakage.summary(leakage.ensembles(values, size))
            mean, median = leakage.closed_form(mu, sigma, size)
            rows.append({"corner": corner, "spread": spread, "figure": name, "n": size, **found,
                         "closed_mean": mean, "closed_median": median, "mu": mu, "sigma_ln": sigma})
    return rows


def settled(rows, share):
    """The least n from which the per-cell median stays within SHARE of the pool's mean."""
    mean = rows[0]["mean"]
    found = None
    for row in rows:
        if abs(row["median"] / mean - 1) <= share:
            found = row["n"] if found is None else found
        else:
            found = None
    return found


def closed_form_rows(all_rows):
    rows = []
    for row in all_rows:
        if row["n"] != CHECK_SIZE or row["figure"] != "worse":
            continue
        good = leakage.agree(row["mean"], row["closed_mean"]) and leakage.agree(row["median"], row["closed_median"])
        rows.append({"corner": row["corner"], "spread": row["spread"], "figure": row["figure"], "n": row["n"],
                     "mu": row["mu"], "sigma_ln": row["sigma_ln"], "mean": row["mean"], "closed_mean": row["closed_mean"],
                     "median": row["median"], "closed_median": row["closed_median"],
                     "bound": leakage.CLOSED_FORM_FACTOR, "result": "pass" if good else "fail"})
    return rows


def read_array(path):
    if not path.is_file():
        raise leakage.StudyError(f"no array file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise leakage.StudyError(f"{path}: no runs")
    try:
        return [{key: float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError):
        raise leakage.StudyError(f"{path}: a garbled row") from None


def direct_rows(corner, spread, pool, runs):
    """The direct array runs of one pool against its 256-cell prediction, one row a state."""
    rows = []
    for state in leakage.STATES:
        values = leakage.figure(pool, f"q{state}")
        totals = [run["cells_pa"] for run in runs if run["state"] == state]
        if not totals:
            raise leakage.StudyError(f"{corner} {spread}: no direct run in state Q={state}")
        good, found = leakage.direct_check(totals, values.mean(), values.std(ddof=1), ARRAY_CELLS)
        per_cell = leakage.ensembles(values, ARRAY_CELLS)
        rows.append({"corner": corner, "spread": spread, "state": state, "runs": len(totals),
                     "array_mean_pa": found["mean"], "array_sigma_pa": float(np.std(totals, ddof=1)) if len(totals) > 1 else 0.0,
                     "array_low_pa": min(totals), "array_high_pa": max(totals),
                     "pool_expected_pa": found["expected"], "pool_sigma_pa": found["sigma"],
                     "pool_p05_pa": ARRAY_CELLS * float(np.percentile(per_cell, 5)),
                     "pool_p95_pa": ARRAY_CELLS * float(np.percentile(per_cell, 95)),
                     "worst_z": found["worst_z"], "mean_z": found["mean_z"],
                     "dummies_pa": float(np.mean([run["dummies_pa"] for run in runs if run["state"] == state])),
                     "precharge_pa": float(np.mean([run["precharge_pa"] for run in runs if run["state"] == state])),
                     "tile_mean_pa": float(np.mean([run["tile_pa"] for run in runs if run["state"] == state])),
                     "tile_high_pa": float(np.max([run["tile_pa"] for run in runs if run["state"] == state])),
                     "result": "pass" if good else "fail"})
    return rows


def tile_rows(pools, direct):
    """The tile's standby current per pool: the direct runs' mean and highest run (uniform
    data), and the worst data pattern from the pool (256 worse-state cells, mean and
    mean + 3 sigma, with the direct runs' dummies and precharge)."""
    tile = []
    for corner, spread in pools:
        rows = [row for row in direct if (row["corner"], row["spread"]) == (corner, spread)]
        if not rows:
            raise leakage.StudyError(f"{corner} {spread}: no direct rows for the tile")
        worse = leakage.figure(pools[(corner, spread)], "worse")
        others = float(np.mean([row["dummies_pa"] + row["precharge_pa"] for row in rows]))
        mean = ARRAY_CELLS * float(worse.mean()) + others
        high = mean + 3 * math.sqrt(ARRAY_CELLS) * float(worse.std(ddof=1))
        tile.append({"corner": corner, "spread": spread, "uniform_mean_pa": float(np.mean([row["tile_mean_pa"] for row in rows])),
                     "uniform_high_pa": max(row["tile_high_pa"] for row in rows), "worst_data_mean_pa": mean,
                     "worst_data_3sigma_pa": high, "dummies_precharge_pa": others})
    return tile


def closed_form_settled(sigma, share, largest=2 ** 20):
    """The least n (a power of two) from which the closed-form median lies within SHARE
    of the mean, for a lognormal of SIGMA in ln I."""
    sizes = [2 ** power for power in range(int(math.log2(largest)) + 1)]
    ratio = {size: leakage.closed_form(0.0, sigma, size)[1] / leakage.closed_form(0.0, sigma, size)[0] for size in sizes}
    within = [size for size in sizes if ratio[size] >= 1 - share]
    if not within:
        raise leakage.StudyError(f"sigma {sigma}: the median is not within {share} of the mean by n = {largest}")
    return min(within)


def summary_rows(all_rows, nominal):
    """One row per pool and figure: the single cell, the 256- and 1024-cell medians, where
    the median settles, and the mean against the nominal cell."""
    found = []
    for corner, spread in POOLS:
        for name in leakage.FIGURES:
            rows = [row for row in all_rows if (row["corner"], row["spread"], row["figure"]) == (corner, spread, name)]
            by_size = {row["n"]: row for row in rows}
            found.append({"corner": corner, "spread": spread, "figure": name, "sigma_ln": by_size[1]["sigma_ln"],
                          "median_1_pa": by_size[1]["median"], "mean_pa": by_size[1]["mean"],
                          "p05_1_pa": by_size[1]["p05"], "p95_1_pa": by_size[1]["p95"],
                          "median_256_pa": by_size[256]["median"], "median_1024_pa": by_size[1024]["median"],
                          "median_256_over_1": by_size[256]["median"] / by_size[1]["median"],
                          "median_1024_over_mean": by_size[1024]["median"] / by_size[1]["mean"],
                          "settled_5pct_n": settled(rows, SETTLED[0]), "settled_1pct_n": settled(rows, SETTLED[1]),
                          "mean_over_nominal": by_size[1]["mean"] / nominal[corner]})
    return found


def read_nominal():
    """{corner: worse-state current of the cell without mismatch, pA}, {corner: the off
    nfet's subthreshold swing, mV per decade}."""
    path = DATA / "nominal.csv"
    if not path.is_file():
        raise leakage.StudyError(f"no nominal file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        found = {row["corner"]: float(row["worse_pa"]) for row in rows}
        swing = {row["corner"]: float(row["nfet_swing_mv_per_decade"]) for row in rows}
    except (KeyError, TypeError, ValueError):
        raise leakage.StudyError(f"{path}: a garbled row") from None
    if sorted(found) != ["ff", "tt"] or not all(value > 0 for value in list(found.values()) + list(swing.values())):
        raise leakage.StudyError(f"{path}: corners {sorted(found)}, or a figure that is not positive")
    return found, swing


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        out = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        out.writeheader()
        for row in rows:
            out.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def runs_named():
    """{(step, corner, spread): (command, commit, date, cpu_s)} from the run record."""
    path = DATA / "run_record.csv"
    if not path.is_file():
        raise leakage.StudyError(f"no run record {path}")
    with open(path, newline="") as handle:
        return {(row["step"], row["corner"], row["spread"]): row for row in csv.DictReader(handle)}


def footer(record, keys):
    names = []
    for key in keys:
        row = record.get(key)
        if row is None:
            raise leakage.StudyError(f"no run record of {key}")
        names.append(f"{row['command']} (commit {row['commit']}, {row['date']})")
    names.append(f"{ANALYSIS} (commit {run_study.commit()}, {datetime.date.today().isoformat()})")
    return "\n".join(names)



def plot(all_rows, record):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FormatStrFormatter

    def axes_style(axis):
        axis.set_xscale("log", base=2)
        axis.set_xticks(TABLE_SIZES, [str(size) for size in TABLE_SIZES])
        axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
        axis.set_xlabel("cells in the ensemble, n")
        axis.grid(True, which="both", alpha=0.3)

    def select(corner, spread, name="worse"):
        return [row for row in all_rows if (row["corner"], row["spread"], row["figure"]) == (corner, spread, name)]

    for corner in ("ff", "tt"):
        figure, axes = plt.subplots(1, 3, figsize=(15, 4.6), sharey=True)
        for axis, spread in zip(axes, SPREADS):
            rows = select(corner, spread)
            sizes = [row["n"] for row in rows]
            axis.fill_between(sizes, [row["p05"] for row in rows], [row["p95"] for row in rows], color="tab:blue",
                              alpha=0.2, label="5 to 95 % of ensembles")
            axis.plot(sizes, [row["median"] for row in rows], "o-", color="tab:blue", label="median")
            axis.plot(sizes, [row["mean"] for row in rows], "s-", color="tab:red", label="mean")
            axis.plot(sizes, [row["closed_median"] for row in rows], "--", color="black", label="lognormal closed form, median")
            axis.set_yscale("log")
            axes_style(axis)
            axis.set_ylabel("leakage per cell, pA (worse state)")
            axis.set_title(f"{corner}, 85 degC, 3.3 V; threshold spread: {SPREAD_NAMES[spread]}", fontsize=9)
            axis.legend(fontsize=8)
        figure.text(0.01, 0.005, "runs: " + footer(record, [("pool", corner, spread) for spread in SPREADS]),
                    fontsize=6, va="bottom")
        figure.tight_layout(rect=(0, 0.09, 1, 1))
        figure.savefig(HERE / f"ensemble_{corner}.png", dpi=110)
        plt.close(figure)

    figure, axis = plt.subplots(figsize=(7.5, 5.6))
    marks = {"kit": "o", "paper": "s", "pair": "^"}
    styles = {(corner, spread): marks[spread] + ("-" if corner == "ff" else "--") for corner, spread in POOLS}
    for corner, spread in POOLS:
        rows = select(corner, spread)
        first = rows[0]["median"]
        axis.plot([row["n"] for row in rows], [row["median"] / first for row in rows], styles[(corner, spread)],
                  label=f"median, {corner}, {spread} spread")
        axis.axhline(rows[0]["mean"] / first, color="gray", lw=0.8, ls=":")
    axes_style(axis)
    axis.set_ylabel("per-cell median / single-cell median")
    axis.set_title("Per-cell median of the ensemble against n (dotted: each pool's mean)")
    axis.legend(fontsize=8)
    figure.text(0.01, 0.005, "runs: " + footer(record, [("pool", corner, spread) for corner, spread in POOLS]),
                fontsize=5, va="bottom")
    figure.tight_layout(rect=(0, 0.17, 1, 1))
    figure.savefig(HERE / "ensemble_normalised.png", dpi=110)
    plt.close(figure)



def main():
    all_rows, direct, pools = [], [], {}
    for corner, spread in POOLS:
        pools[(corner, spread)] = pool = leakage.read_pool(DATA / f"pool_{corner}_{spread}.csv")
        if leakage.duplicates(pool):
            raise leakage.StudyError(f"pool {corner} {spread}: cells repeat another cell's currents")
        all_rows += ensemble_rows(corner, spread, pool)
        direct += direct_rows(corner, spread, pool, read_array(DATA / f"array_{corner}_{spread}.csv"))
    write_rows(DATA / "ensembles.csv", all_rows)
    closed = closed_form_rows(all_rows)
    write_rows(DATA / "closed_form.csv", closed)
    write_rows(DATA / "direct_check.csv", direct)
    record = runs_named()
    plot(all_rows, record)

    # tables for the page
    nominal, swing = read_nominal()
    summary = summary_rows(all_rows, nominal)
    write_rows(DATA / "summary.csv", summary)
    print("| corner | spread | figure | sigma ln I | median n=1, pA | mean, pA | median n=256 / n=1 | median n=1024 / mean | within 1 % from n | mean / nominal |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in summary:
        print(f"| {row['corner']} | {row['spread']} | {row['figure']} | {row['sigma_ln']:.3f} | {row['median_1_pa']:.2f} | "
              f"{row['mean_pa']:.2f} | {row['median_256_over_1']:.3f} | {row['median_1024_over_mean']:.4f} | "
              f"{row['settled_1pct_n']} | {row['mean_over_nominal']:.3f} |")
    print()
    print("| corner | spread | mean, pA | closed form | median, pA | closed form | result |")
    print("|---|---|---|---|---|---|---|")
    for row in closed:
        print(f"| {row['corner']} | {row['spread']} | {row['mean']:.2f} | {row['closed_mean']:.2f} | "
              f"{row['median']:.2f} | {row['closed_median']:.2f} | {row['result']} |")
    print()
    print("| corner | spread | state | runs | array cells, nA | pool 256, nA | array sigma, nA | pool sigma, nA | worst z | mean z | result |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in direct:
        print(f"| {row['corner']} | {row['spread']} | {row['state']} | {row['runs']} | {row['array_mean_pa'] / 1e3:.3f} | "
              f"{row['pool_expected_pa'] / 1e3:.3f} | {row['array_sigma_pa'] / 1e3:.3f} | {row['pool_sigma_pa'] / 1e3:.3f} | "
              f"{row['worst_z']:.2f} | {row['mean_z']:.2f} | {row['result']} |")
    print()
    slopes = []
    for slope in SWINGS + (swing["ff"],):
        sigma = PAPER_SIGMA_MV * math.log(10) / slope
        ratio = {size: leakage.closed_form(0.0, sigma, size)[1] / leakage.closed_form(0.0, sigma, size)[0]
                 for size in (1, 256, 1024)}
        slopes.append({"mv_per_decade": slope, "sigma_ln": sigma, "median_over_mean_1": ratio[1],
                       "median_over_mean_256": ratio[256], "median_over_mean_1024": ratio[1024],
                       "settled_5pct_n": closed_form_settled(sigma, SETTLED[0]),
                       "settled_1pct_n": closed_form_settled(sigma, SETTLED[1])})
    write_rows(DATA / "closed_form_slopes.csv", slopes)
    print("| one device, mV per decade | sigma ln I at 53.3 mV | median / mean, n=1 | within 5 % from n | within 1 % from n |")
    print("|---|---|---|---|---|")
    for row in slopes:
        print(f"| {row['mv_per_decade']:.0f} | {row['sigma_ln']:.3f} | {row['median_over_mean_1']:.3f} | "
              f"{row['settled_5pct_n']} | {row['settled_1pct_n']} |")
    print()
    tile = tile_rows(pools, direct)
    write_rows(DATA / "tile.csv", tile)
    print("| corner | spread | uniform data, mean, nA | highest run, nA | worst data, mean, nA | mean + 3 sigma, nA | dummies and precharge, pA |")
    print("|---|---|---|---|---|---|---|")
    for row in tile:
        print(f"| {row['corner']} | {row['spread']} | {row['uniform_mean_pa'] / 1e3:.3f} | {row['uniform_high_pa'] / 1e3:.3f} | "
              f"{row['worst_data_mean_pa'] / 1e3:.3f} | {row['worst_data_3sigma_pa'] / 1e3:.3f} | {row['dummies_precharge_pa']:.1f} |")
    failed = [f"closed form {row['corner']} {row['spread']}" for row in closed if row["result"] != "pass"]
    failed += [f"direct {row['corner']} {row['spread']} Q={row['state']}" for row in direct if row["result"] != "pass"]
    if failed:
        raise leakage.StudyError("failed: " + ", ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except leakage.StudyError as error:
        sys.exit(f"analyse: {error}")
