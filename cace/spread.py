"""Read SNM spread of the beta-1.0 cell below the beta-2.0 cell, from the two cells' CACE runs."""
import math
import sys
import tomllib
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cace" / "scripts"))
import cell_figures  # noqa: E402
import measure  # noqa: E402

ROW = "snm_beta_spread"
# the parameter that holds every corner at the corners' own temperature and supply
PARAMETER = "temperature"
LIMITS = ROOT / "signoff" / "grotile.limits.toml"


class SpreadError(Exception):
    pass


def read_snms(run, parameter):
    """{(corner, temperature, vdd): read SNM in V} of one parameter of a CACE run folder,
    one entry a simulation (conditions.yaml and its data file)."""
    folder = Path(run) / "parameters" / parameter
    simulations = sorted(folder.glob("run_*"))
    if not simulations:
        raise SpreadError(f"{folder}: no simulations")
    out = {}
    for simulation in simulations:
        try:
            conditions = yaml.safe_load((simulation / "conditions.yaml").read_text())
            key = (str(conditions["corner"]), float(conditions["temperature"]), float(conditions["vdd"]))
        except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
            raise SpreadError(f"{simulation}: no conditions ({error})") from None
        data = sorted(simulation.glob("*.data"))
        if len(data) != 1:
            raise SpreadError(f"{simulation}: {len(data)} data files, not one")
        words = data[0].read_text().split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpreadError(f"{data[0]}: not a row of numbers") from None
        if len(values) != len(cell_figures.NAMES) or not all(map(math.isfinite, values)):
            raise SpreadError(f"{data[0]}: {len(values)} values, not the {len(cell_figures.NAMES)} figures")
        if key in out:
            raise SpreadError(f"{folder}: the conditions {key} simulated twice")
        out[key] = values[cell_figures.NAMES.index("read_snm")]
    return out


def signed(read_snm):
    """The signed SNM in V of a data file's read SNM; a cell that is not bistable was
    written as FAIL_MIN (in mV) plus its closed lobe."""
    return read_snm if read_snm > 0 else read_snm - measure.FAIL_MIN / 1000.0


def spreads(low, high):
    """{conditions: (SNM low, SNM high, spread in %)} over the conditions of both cells."""
    if set(low) != set(high):
        raise SpreadError(f"the two runs differ in conditions: {sorted(set(low) ^ set(high))}")
    return {key: (low[key], high[key], measure.spread_pct(signed(low[key]), signed(high[key]))) for key in sorted(low)}


def judged(table, limits):
    """(worst spread, its corner, the limit, stretch) at the specification's corners."""
    rows = [row for row in limits["spec"] if row["name"] == ROW]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SpreadError(f"no row {ROW} with a maximum in the limits")
    worst = None
    for corner in limits["corner"]:
        key = (corner["process"], float(corner["temp"]), float(corner["vdd"]))
        if key not in table:
            raise SpreadError(f"no simulation at the corner {corner['name']} {key}")
        if worst is None or table[key][2] > worst[0]:
            worst = (table[key][2], corner["name"])
    return worst[0], worst[1], rows[0]["max"], bool(rows[0].get("stretch"))


def main(argv):
    if len(argv) != 3:
        print("usage: spread.py RUN_B10 RUN_B20", file=sys.stderr)
        return 2
    try:
        table = spreads(read_snms(argv[1], PARAMETER), read_snms(argv[2], PARAMETER))
        worst, corner, limit, stretch = judged(table, tomllib.loads(LIMITS.read_text()))
    except (SpreadError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    met = worst <= limit
    print(f"# {ROW} from the CACE runs, parameter {PARAMETER}\n")
    print(f"Runs: {argv[1]} (beta 1.0) and {argv[2]} (beta 2.0).\n")
    print("| corner | temperature (degC) | VDD (V) | read SNM b10 (mV) | read SNM b20 (mV) | spread (%) |")
    print("|---|---|---|---|---|---|")
    for (process, temperature, vdd), (low, high, spread) in table.items():
        print(f"| {process} | {temperature:g} | {vdd:g} | {1e3 * low:.3f} | {1e3 * high:.3f} | {spread:.3f} |")
    verdict = "met" if met else "missed" + (" (stretch)" if stretch else "")
    print(f"\nrow {ROW}, {verdict}: {worst:.4f} % (at most {limit:g}) at {corner}")
    return 0 if met or stretch else 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
