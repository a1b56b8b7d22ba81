"""CACE datasheets of the bitcells: agreement with signoff on the extracted netlists, their limits, their scripts."""
import csv
import hashlib
import importlib.util
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
CACE = ROOT / "build" / "venv" / "bin" / "cace"
CASES = ROOT / "tests" / "cases"
CELLS = ("grotile_bitcell_b10", "grotile_bitcell_b15", "grotile_bitcell_b20")
CURVE_FILES = ("cell_write.txt", "cell_read.txt", "cell_leak.txt", "cell_hold.txt")
# datasheet result -> (signoff figure, its unit as CACE prints it, the specification's limit key)
FIGURES = {
    "read_snm": ("read_snm_b{}_mv", "mV", "min"),
    "hold_snm": ("hold_snm_b{}_mv", "mV", "min"),
    "write_margin": ("write_b{}_mv", "mV", "min"),
    "leakage": ("leak_b{}_pa", "pA", "max"),
    "retention": ("drv_b{}_mv", "mV", "max"),
}
ROWS = {"read_snm": "read_snm_b{}", "hold_snm": "hold_snm_b{}", "write_margin": "write_b{}",
        "leakage": "leak_b{}", "retention": "drv_b{}"}
SCALE = {"mV": 1e-3, "pA": 1e-12}
TOLERANCE = 0.01
SAMPLES = 2

sys.path.insert(0, str(ROOT / "benches"))
import cell_post  # noqa: E402
import measure  # noqa: E402


def load(name, folder=ROOT / "cace" / "scripts"):
    spec = importlib.util.spec_from_file_location(name, folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cell_figures = load("cell_figures")
cell_statistics = load("cell_statistics")
extracted = load("extracted", ROOT / "cace")
spread = load("spread", ROOT / "cace")


def beta(cell):
    return cell[-2:]


def sheet(cell):
    path = ROOT / "cace" / f"{cell}.yaml"
    assert path.is_file(), f"no datasheet {path}"
    return yaml.safe_load(path.read_text())


def spec_rows():
    """{row: its [[spec]] entry} of the configuration and its locked limits."""
    rows = {}
    for name in ("grotile.limits.toml", "grotile.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


# signoff's values file

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def signoff_values(path):
    """{(row, where): (unit, [values])} of a spec/values.csv. Every line must be a whole row
    of a figure on the extracted netlists; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no values file {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header {lines[:1]}, not {VALUES_HEADER}")
    if len(lines) < 2:
        raise ValueError(f"{path}: no row")
    out = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER) or not all(line):
            raise ValueError(f"{path}:{number}: {line} is not a row of {len(VALUES_HEADER)} fields")
        row, where, text, unit, netlist = line
        if netlist != "layout":
            raise ValueError(f"{path}:{number}: {row} on the {netlist} netlist, not the extracted one")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {row} has the value {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {row} has the value {text!r}")
        entry = out.setdefault((row, where), (unit, []))
        if entry[0] != unit:
            raise ValueError(f"{path}:{number}: {row} in {unit} and in {entry[0]}")
        entry[1].append(value)
    return out


def figure(values, row, where, count, unit):
    """The count values of one row at where, which must be in unit."""
    if (row, where) not in values:
        raise ValueError(f"the values file lacks {row} at {where!r}")
    found_unit, found = values[row, where]
    if found_unit != unit or len(found) != count:
        raise ValueError(f"{row} at {where!r}: {len(found)} values in {found_unit}, not {count} in {unit}")
    return found


# running CACE on a copy of a datasheet whose outputs go to a scratch folder

def datasheet_copy(cell, folder, conditions=None):
    """The datasheet with its netlist, runs and documentation paths in folder; conditions
    ({parameter: {condition: values}}) narrow a parameter's conditions."""
    data = sheet(cell)
    data["paths"].update(root=str(ROOT), netlist=str(folder / "netlist"), runs=str(folder / "runs"),
                         documentation=str(folder / "doc"))
    for parameter, narrowed in (conditions or {}).items():
        for name, values in narrowed.items():
            data["parameters"][parameter]["conditions"][name]["enumerate"] = values
    path = folder / f"{cell}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False, allow_unicode=True))
    return path


def run_cace(jobs):
    """[(exit code, run folder, output)] of CACE runs of one parameter each, (datasheet, parameter,
    folder, cores) in jobs, run side by side. A run that leaves no summary fails."""
    for tool in ("ngspice", "xschem"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert CACE.is_file(), f"CACE is not installed at {CACE} (requirements.txt)"
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    started = []
    for path, parameter, folder, cores in jobs:
        command = [str(CACE), str(path), "-p", parameter, "-s", "schematic", "-j", str(cores),
                   "--parallel-parameters", "1", "--run-path", str(folder / "runs"), "--no-progress-bar"]
        started.append((folder, subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                                 stderr=subprocess.STDOUT, text=True)))
    out = []
    for folder, process in started:
        output = process.communicate()[0][-3000:]
        runs = sorted((folder / "runs").glob("RUN_*"))
        assert len(runs) == 1 and (runs[0] / "summary.md").is_file(), \
            f"CACE left no run summary (exit {process.returncode}):\n{output}"
        out.append((process.returncode, runs[0], output))
    return out


def summary_rows(path):
    """{result: {min, typ, max, status}} of the rows of CACE's summary that ran."""
    rows = {}
    for line in path.read_text().splitlines():
        cells = [cell.replace("\u200b", "").strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 10 or cells[0] == "Parameter" or cells[0].startswith(":"):
            continue
        # a row of a parameter that was not run carries CACE's fifth status, and no values
        if cells[9].split()[0] not in ("Pass", "Fail", "Error", "Unknown", "Cancel"):
            continue
        assert cells[2] not in rows, f"{cells[2]} twice in {path}"
        rows[cells[2]] = dict(zip(("min", "typ", "max", "status"), (cells[4], cells[6], cells[8], cells[9])))
    return rows


def reading(text, unit):
    """The number of a summary cell such as '399.446 mV', which must carry the unit."""
    match = re.fullmatch(rf"([-+0-9.eE]+) {unit}", text)
    assert match, f"{text!r} is not a value in {unit}"
    return float(match[1])


def close(ours, theirs, what):
    assert abs(ours - theirs) <= TOLERANCE * abs(theirs), f"{what}: CACE {ours:.6g}, signoff {theirs:.6g}"


# the extracted netlists, and signoff's cell bench on them at tt: nominal, and two mismatch samples

@pytest.fixture(scope="module")
def extracted_netlists():
    """{cell: path} of the netlists that the datasheets include, made by make cace-extracted."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(["make", "-s", "cace-extracted"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"make cace-extracted failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    report = ROOT / "build" / "cace" / "signoff" / "report.json"
    return {cell: extracted.netlist(report, cell) for cell in CELLS}


@pytest.fixture(scope="module")
def signoff_tt(tmp_path_factory):
    """(run folder, its values file read) of signoff's cell bench at tt on the extracted netlists."""
    out = tmp_path_factory.mktemp("signoff_tt")
    done = subprocess.run(["signoff", "sim", "signoff/grotile.toml", "cell", "--corner", "tt", "--samples", str(SAMPLES),
                           "-j", "2", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"signoff sim failed (exit {done.returncode}):\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return out, signoff_values(out / "spec" / "values.csv")


@pytest.fixture(scope="module")
def cace_runs(tmp_path_factory, extracted_netlists):
    """{(cell, parameter): (exit code, run folder, output)}: the typical parameter of beta 1.0 and
    2.0 side by side, then the mismatch parameter of beta 1.0 narrowed to tt_mm and the first seeds."""
    out = {}
    for batch in (((CELLS[0], "typical", None, 1), (CELLS[2], "typical", None, 1)),
                  ((CELLS[0], "mismatch", {"mismatch": {"corner": ["tt_mm"], "seed": list(range(1, SAMPLES + 1))}}, 2),)):
        jobs = []
        for cell, parameter, narrowed, cores in batch:
            folder = tmp_path_factory.mktemp(f"cace_{parameter}")
            jobs.append((datasheet_copy(cell, folder, narrowed), parameter, folder, cores))
        out.update(zip([(cell, parameter) for cell, parameter, _, _ in batch], run_cace(jobs)))
    return out


def nominal_rows():
    """{row: figure} of the rows that the cell bench's nominal run judges."""
    return {name: row["figure"].split(".", 1)[1] for name, row in spec_rows().items()
            if row["figure"].startswith("cell.") and "samples" not in row}


def test_typical_rows_pass(cace_runs):
    for cell in (CELLS[0], CELLS[2]):
        code, run, output = cace_runs[cell, "typical"]
        assert code == 0, f"CACE exit {code}:\n{output}"
        rows = summary_rows(run / "summary.md")
        assert set(rows) == set(FIGURES), f"rows {sorted(rows)}"
        for name in FIGURES:
            assert rows[name]["status"].startswith("Pass"), f"{cell} {name}: {rows[name]}"


def test_typical_agrees_with_signoff(cace_runs, signoff_tt):
    """Every row of the nominal run at tt, from the two cells' typical parameters."""
    values = signoff_tt[1]
    rows = nominal_rows()
    assert {"snm_beta_spread", "read_snm_b10_at_ff", "write_b20_at_ss"} <= set(rows)
    by_figure = {pattern.format(beta(cell)): (cell, name, unit) for cell in (CELLS[0], CELLS[2])
                 for name, (pattern, unit, _) in FIGURES.items()}
    for row, name in rows.items():
        theirs = figure(values, row, "tt", 1, spec_rows()[row]["unit"])[0]
        if name == "read_snm_spread_pct":
            low, high = (spread.read_snms(cace_runs[cell, "typical"][1], "typical") for cell in (CELLS[0], CELLS[2]))
            (_, _, ours), = spread.spreads(low, high).values()
        else:
            assert name in by_figure, f"row {row}: {name} is no figure of the cells run here"
            cell, result, unit = by_figure[name]
            ours = reading(summary_rows(cace_runs[cell, "typical"][1] / "summary.md")[result]["typ"], unit)
        close(ours, theirs, f"{row} ({name})")


def test_typical_simulates_what_signoff_simulates(cace_runs, signoff_tt, extracted_netlists):
    """Same extracted netlist, models, temperature and supply."""
    folder = signoff_tt[0]
    signoff_deck = (folder / "spec" / "cell" / "tt" / "run.sp").read_text()
    assert re.search(r"(?m)^\.temp 85$", signoff_deck) and re.search(r"(?m)^\.param vdd=3\.3$", signoff_deck)
    assert "parameters_fet_tt.spice" in signoff_deck
    signoff_cells = (folder / "spec" / "cell" / "tt" / "cells.spice").read_text()
    for cell in (CELLS[0], CELLS[2]):
        run = cace_runs[cell, "typical"][1]
        deck = (run / "parameters" / "typical" / "run_0" / "cell_bench.spice").read_text()
        assert f".include {extracted_netlists[cell]}" in deck
        assert re.search(r"(?m)^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$", deck)
        assert re.search(r"(?m)^\.temp 85$", deck) and re.search(r"(?m)^\.param vdd=3\.3$", deck)
        assert re.search(r"(?m)^\.option seed=1$", deck)
        ours = extracted_netlists[cell].read_text()
        assert ours == (folder / "netlists" / f"{cell}.spice").read_text()
        body = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends[^\n]*", ours)
        assert body and body[0] in signoff_cells
        assert "extracted by Magic" in ours.splitlines()[0] and re.search(r"(?m)^Cw\d+ ", ours)


def test_mismatch_statistic_agrees_with_signoff(cace_runs, signoff_tt):
    """Both ends of mean and three sigma of the samples, and CACE's own statistic on the limit's side.
    CACE's seeds draw signoff's samples for the first cell of the cell bench's deck."""
    cell = CELLS[0]
    code, run, output = cace_runs[cell, "mismatch"]
    assert code == 0, f"CACE exit {code}:\n{output}"
    data = [run / "parameters" / "mismatch" / "run_0" / f"run_{index}" / "cell_bench_0.data" for index in range(SAMPLES)]
    for sample in data:
        assert sample.is_file(), f"no data file {sample}"
    samples = [dict(zip(cell_figures.NAMES, map(float, sample.read_text().split()))) for sample in data]
    summary = summary_rows(run / "summary.md")
    for name, (_, unit, side) in FIGURES.items():
        row = ROWS[name].format(beta(cell))
        theirs = sorted(figure(signoff_tt[1], row, f"tt, 3sigma of {SAMPLES} samples", 2, unit))
        ours = [sample[name] / SCALE[unit] for sample in samples]
        mean, sigma = statistics.fmean(ours), statistics.stdev(ours)
        close(mean - 3 * sigma, theirs[0], f"{row} mean - 3 sigma")
        close(mean + 3 * sigma, theirs[1], f"{row} mean + 3 sigma")
        assert summary[f"{name}_3sigma"]["status"].startswith("Pass"), f"{name}_3sigma: {summary[f'{name}_3sigma']}"
        close(reading(summary[f"{name}_3sigma"][side], unit), theirs[0 if side == "min" else 1], f"{row} CACE's statistic")


# the values file reader

def values_case(tmp_path, spoil=None):
    text = (CASES / "cace_values.csv").read_text()
    lines = text.splitlines()
    if spoil == "a figure missing":
        lines = [line for line in lines if not line.startswith("leak_b10,")]
    elif spoil == "a sample's value missing":
        lines.remove(next(line for line in lines if line.startswith("drv_b10,")))
    elif spoil == "not a number":
        lines = [line.replace("399.446", "399.446.1") for line in lines]
    elif spoil == "schematic netlist":
        lines = [line.replace(",layout", ",schematic") for line in lines]
    elif spoil == "no header":
        lines = lines[1:]
    elif spoil == "header only":
        lines = lines[:1]
    elif spoil == "a short line":
        lines.append("read_snm_b10,tt,399.4")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    if spoil == "garbled file":
        shutil.copy(CASES / "cace_values_garbled.csv", path)
    elif spoil == "no file":
        path.unlink()
    return path


def all_figures(values):
    """Every figure the agreement tests take from a values file."""
    for row in nominal_rows():
        figure(values, row, "tt", 1, spec_rows()[row]["unit"])
    for name, (_, unit, _) in FIGURES.items():
        figure(values, ROWS[name].format("10"), f"tt, 3sigma of {SAMPLES} samples", 2, unit)


def test_values_reader_takes_the_case(tmp_path):
    values = signoff_values(values_case(tmp_path))
    all_figures(values)
    assert figure(values, "leak_b10", "tt, 3sigma of 2 samples", 2, "pA") == [25.964371916416763, 27.243528083583232]
    assert figure(values, "snm_beta_spread", "tt", 1, "%") == [35.9119]


@pytest.mark.parametrize("spoil", ["no file", "garbled file", "no header", "header only", "a short line",
                                   "not a number", "schematic netlist"])
def test_values_reader_refuses_spoiled_files(spoil, tmp_path):
    with pytest.raises(ValueError):
        signoff_values(values_case(tmp_path, spoil))


@pytest.mark.parametrize("spoil", ["a figure missing", "a sample's value missing"])
def test_values_lacking_a_figure_fail(spoil, tmp_path):
    values = signoff_values(values_case(tmp_path, spoil))
    with pytest.raises(ValueError):
        all_figures(values)


def test_values_in_another_unit_fail(tmp_path):
    values = signoff_values(values_case(tmp_path))
    with pytest.raises(ValueError):
        figure(values, "leak_b10", "tt, 3sigma of 2 samples", 2, "mV")


# the extracted netlist's gate

def report_case(tmp_path, spoil=None):
    """A signoff report of an lvs and pex run of one cell, with its built files, in tmp_path."""
    cell = "grotile_bitcell_b10"
    built = {f"build/gds/{cell}.gds": b"gds of the cell\n", f"build/netlist/{cell}.spice": b".subckt cell\n.ends\n"}
    for name, content in built.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_bytes(content)
    inputs = {name: hashlib.sha256(content).hexdigest() for name, content in built.items()}
    checks = {check: {"status": "pass", "items": [{"name": cell, "status": "pass", "text": ""},
                                                  {"name": "grotile_tap", "status": "fail", "text": "no device"}]}
              for check in ("lvs", "pex")}
    out = tmp_path / "run"
    (out / "netlists").mkdir(parents=True)
    (out / "netlists" / f"{cell}.spice").write_text(f"* {cell}, extracted by Magic\n.subckt {cell} BL BLB WL Q QB VDD VSS\n.ends\n")
    if spoil == "lvs failed":
        checks["lvs"]["items"][0]["status"] = "fail"
    elif spoil == "no pex item":
        checks["pex"]["items"].pop(0)
    elif spoil == "two lvs items":
        checks["lvs"]["items"].append(dict(checks["lvs"]["items"][0]))
    elif spoil == "layout changed since":
        (tmp_path / f"build/gds/{cell}.gds").write_bytes(b"another layout\n")
    elif spoil == "schematic not among the inputs":
        del inputs[f"build/netlist/{cell}.spice"]
    elif spoil == "no netlist":
        (out / "netlists" / f"{cell}.spice").unlink()
    elif spoil == "another cell's netlist":
        (out / "netlists" / f"{cell}.spice").write_text(".subckt grotile_bitcell_b15 BL\n.ends\n")
    report = out / "report.json"
    report.write_text(json.dumps({"checks": checks, "inputs": inputs}))
    if spoil == "garbled report":
        report.write_text('{"checks": {"lvs": ')
    elif spoil == "no report":
        report.unlink()
    return report, cell


def test_extracted_netlist_of_a_passing_run(tmp_path):
    report, cell = report_case(tmp_path)
    assert extracted.netlist(report, cell, root=tmp_path) == report.parent / "netlists" / f"{cell}.spice"


@pytest.mark.parametrize("spoil", ["lvs failed", "no pex item", "two lvs items", "layout changed since",
                                   "schematic not among the inputs", "no netlist", "another cell's netlist",
                                   "garbled report", "no report"])
def test_extracted_netlist_refused(spoil, tmp_path):
    report, cell = report_case(tmp_path, spoil)
    with pytest.raises(extracted.ExtractedError):
        extracted.netlist(report, cell, root=tmp_path)


def test_extracted_refuses_a_cell_that_failed_lvs(tmp_path):
    report, _ = report_case(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "cace" / "extracted.py"), str(report), "grotile_tap"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "lvs grotile_tap: fail" in done.stderr


# the read SNM spread of the two cells' runs

def spread_run(folder, snms, broken=None):
    """A CACE run folder whose temperature parameter holds one simulation for each
    {(corner, temperature, vdd): read SNM in V}."""
    parameter = folder / "parameters" / spread.PARAMETER
    for index, ((corner, temperature, vdd), snm) in enumerate(snms.items()):
        simulation = parameter / f"run_{index}"
        simulation.mkdir(parents=True)
        (simulation / "conditions.yaml").write_text(yaml.safe_dump(
            {"corner": corner, "temperature": str(temperature), "vdd": str(vdd), "seed": "1"}))
        (simulation / "cell_bench_0.data").write_text(f"{snm:.10e} 6.5e-01 1.4e+00 2.2e-11 2.9e-01\n")
    if broken == "no data file":
        (parameter / "run_0" / "cell_bench_0.data").unlink()
    elif broken == "garbled data file":
        (parameter / "run_0" / "cell_bench_0.data").write_text("0.399 nan\n")
    elif broken == "no conditions":
        (parameter / "run_0" / "conditions.yaml").unlink()
    elif broken == "no simulation":
        shutil.rmtree(parameter)
    return folder


def corners(tt, ss, ff, temperature=85):
    return {("tt", temperature, 3.3): tt, ("ss", temperature, 3.3): ss, ("ff", temperature, 3.3): ff}


def spread_script(tmp_path, low, high, broken=None):
    runs = [spread_run(tmp_path / name, snms, broken if name == "b10" else None)
            for name, snms in (("b10", low), ("b20", high))]
    done = subprocess.run([sys.executable, str(ROOT / "cace" / "spread.py"), *map(str, runs)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_spread_takes_the_worst_corner_in_both_orders(tmp_path):
    high = corners(0.5, 0.5, 0.5)
    code, output = spread_script(tmp_path / "one", corners(0.45, 0.35, 0.45), high)
    assert code == 0 and "row snm_beta_spread, missed (stretch): 30.0000 % (at most 20) at ss" in output, output
    code, output = spread_script(tmp_path / "two", corners(0.35, 0.45, 0.45), high)
    assert code == 0 and "row snm_beta_spread, missed (stretch): 30.0000 % (at most 20) at tt" in output, output


def test_spread_one_step_either_side_of_the_limit(tmp_path):
    high = corners(1.0, 1.0, 1.0)
    code, output = spread_script(tmp_path / "under", corners(0.8001, 0.9, 0.9), high)
    assert code == 0 and "row snm_beta_spread, met: 19.9900 % (at most 20) at tt" in output, output
    code, output = spread_script(tmp_path / "past", corners(0.7999, 0.9, 0.9), high)
    assert code == 0 and "row snm_beta_spread, missed (stretch): 20.0100 % (at most 20) at tt" in output, output


def test_spread_table_holds_every_condition(tmp_path):
    low = {**corners(0.40, 0.41, 0.39), **corners(0.42, 0.43, 0.41, temperature=-40)}
    high = {**corners(0.62, 0.63, 0.61), **corners(0.64, 0.65, 0.63, temperature=-40)}
    code, output = spread_script(tmp_path, low, high)
    assert code == 0, output
    assert "| ss | -40 | 3.3 | 430.000 | 650.000 | 33.846 |" in output
    # -40 degC is out of the specification's corners, so the worst is at 85 degC
    assert re.search(r"missed \(stretch\): 36\.0656 % \(at most 20\) at ff", output), output


def test_spread_of_a_cell_that_is_not_bistable_misses(tmp_path):
    closed = (measure.FAIL_MIN + 1000 * -0.05) / 1000
    code, output = spread_script(tmp_path, corners(0.5, closed, 0.5), corners(0.6, 0.6, 0.6))
    assert code == 0 and re.search(r"missed \(stretch\): 10050\.0000 % \(at most 20\) at ss", output), output
    assert measure.spread_pct(-0.05, 0.6) == pytest.approx(10050.0)


def test_spread_missed_fails_a_row_that_binds(tmp_path, monkeypatch, capsys):
    limits = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "grotile.limits.toml").read_text()
    assert "stretch = true\nabout = \"read SNM of the beta-1.0" in text
    limits.write_text(text.replace("stretch = true\nabout = \"read SNM of the beta-1.0", "about = \"read SNM of the beta-1.0"))
    monkeypatch.setattr(spread, "LIMITS", limits)
    runs = [spread_run(tmp_path / name, snms) for name, snms in (("b10", corners(0.3, 0.3, 0.3)), ("b20", corners(0.5, 0.5, 0.5)))]
    assert spread.main(["spread.py", *map(str, runs)]) == 2
    assert "row snm_beta_spread, missed: 40.0000 % (at most 20) at tt" in capsys.readouterr().out


@pytest.mark.parametrize("broken", ["no data file", "garbled data file", "no conditions", "no simulation"])
def test_spread_refuses_broken_runs(broken, tmp_path):
    code, output = spread_script(tmp_path, corners(0.4, 0.4, 0.4), corners(0.6, 0.6, 0.6), broken)
    assert code == 1 and output.startswith("spread: "), output


def test_spread_refuses_runs_of_other_conditions(tmp_path):
    code, output = spread_script(tmp_path / "differ", corners(0.4, 0.4, 0.4), corners(0.6, 0.6, 0.6, temperature=27))
    assert code == 1 and "differ in conditions" in output, output
    low = {key: value for key, value in corners(0.4, 0.4, 0.4).items() if key[0] != "ff"}
    high = {key: value for key, value in corners(0.6, 0.6, 0.6).items() if key[0] != "ff"}
    code, output = spread_script(tmp_path / "short", low, high)
    assert code == 1 and "no simulation at the corner ff" in output, output


# the figures script: the cell bench's curves of one cell give cell_post's figures

def single_cell(source, folder, suffix):
    """The cell bench's curve files cut to one cell, with its vectors named as cell_bench.sch names them."""
    # the deck writes one supply, v(vdd10), for the three cells
    rename = {"v(vdd10)": "v(vdd)", f"v(q{suffix})": "v(q)", f"v(qb{suffix})": "v(qb)",
              f"i(vdd{suffix})": "i(vdd)", f"i(vbl{suffix})": "i(vbl)", f"i(vblb{suffix})": "i(vblb)"}
    for name in CURVE_FILES:
        blocks = []
        for block in measure.read_blocks(source / name):
            names = list(block)
            kept = [names[0]] + [vector for vector in names[1:] if vector in rename or vector == "v(wl)"]
            blocks.append({rename.get(vector, vector): block[vector] for vector in kept})
        measure.write_blocks(folder / name, blocks)
    return folder


def figures_script(folder, *args):
    done = subprocess.run([sys.executable, str(ROOT / "cace" / "scripts" / "cell_figures.py"), str(folder), *args],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_figures_are_cell_posts(cell, cell_bench_tt, tmp_path):
    expected = cell_post.figures(cell_bench_tt[0], 3.3)
    found = cell_figures.figures(single_cell(cell_bench_tt[0], tmp_path, beta(cell)), 3.3)
    for name, (figure, unit, _) in FIGURES.items():
        want = expected[figure.format(beta(cell))] * SCALE[unit]
        assert math.isclose(found[name], want, rel_tol=1e-9), f"{name}: {found[name]} against {want}"


def test_figures_script_writes_one_row(cell_bench_tt, tmp_path):
    folder = single_cell(cell_bench_tt[0], tmp_path, "10")
    code, output = figures_script(folder, "3.3", "cell_bench_0.data")
    assert code == 0, output
    row = (folder / "cell_bench_0.data").read_text().split()
    expected = cell_figures.figures(folder, 3.3)
    assert [float(value) for value in row] == pytest.approx([expected[name] for name in cell_figures.NAMES], rel=1e-9)
    assert not list(folder.glob("*.part"))


@pytest.mark.parametrize("spoil", ["no hold file", "garbled read file", "hold grid short of a supply",
                                   "a supply swept twice", "two read sweeps short"])
def test_figures_script_refuses_spoiled_curves(spoil, cell_bench_tt, tmp_path):
    folder = single_cell(cell_bench_tt[0], tmp_path, "20")
    hold = folder / "cell_hold.txt"
    if spoil == "no hold file":
        hold.unlink()
    elif spoil == "garbled read file":
        shutil.copy(ROOT / "tests" / "cases" / "cace_read_garbled.txt", folder / "cell_read.txt")
    elif spoil == "hold grid short of a supply":
        measure.write_blocks(hold, measure.read_blocks(hold)[:-2])
    elif spoil == "a supply swept twice":
        blocks = measure.read_blocks(hold)
        measure.write_blocks(hold, blocks + blocks[:2])
    else:
        read = folder / "cell_read.txt"
        measure.write_blocks(read, measure.read_blocks(read)[:1])
    code, output = figures_script(folder, "3.3", "cell_bench_0.data")
    assert code == 1, output
    assert "cannot measure" in output
    assert not (folder / "cell_bench_0.data").exists()


@pytest.mark.parametrize("arguments", [("abc", "x.data"), ("-3.3", "x.data"), ("nan", "x.data"), ("3.3",)])
def test_figures_script_refuses_bad_arguments(arguments, cell_bench_tt, tmp_path):
    folder = single_cell(cell_bench_tt[0], tmp_path, "10")
    code, output = figures_script(folder, *arguments)
    assert code != 0, output
    assert not list(folder.glob("*.data"))


# the mismatch script

def samples(values, count=None):
    count = len(values) if count is None else count
    return {name: list(values) for name in cell_statistics.LOWER + cell_statistics.UPPER}, {"seed": list(range(1, count + 1))}


def test_statistics_take_three_sigma_to_the_limit_side():
    results, conditions = samples([0.40, 0.44, 0.42])
    out = cell_statistics.postprocess(results, conditions)
    for name in cell_statistics.LOWER:
        assert out[f"{name}_3sigma"] == [pytest.approx(0.42 - 3 * 0.02)]
    for name in cell_statistics.UPPER:
        assert out[f"{name}_3sigma"] == [pytest.approx(0.42 + 3 * 0.02)]


def test_statistics_do_not_depend_on_sample_order():
    forward = cell_statistics.postprocess(*samples([2e-11, 5e-11, 3e-11]))
    backward = cell_statistics.postprocess(*samples([3e-11, 5e-11, 2e-11]))
    assert set(forward) == set(backward)
    for name, value in forward.items():
        assert value == [pytest.approx(backward[name][0], rel=1e-12)], name
    assert forward["leakage_3sigma"][0] > 5e-11 and forward["read_snm_3sigma"][0] < 2e-11


@pytest.mark.parametrize("spoil", ["a sample short", "a result missing", "not a number", "not collated", "one sample"])
def test_statistics_refuse_spoiled_samples(spoil):
    results, conditions = samples([0.40, 0.44, 0.42])
    if spoil == "a sample short":
        results["hold_snm"] = results["hold_snm"][:2]
    elif spoil == "a result missing":
        del results["retention"]
    elif spoil == "not a number":
        results["leakage"][1] = math.nan
    elif spoil == "not collated":
        conditions = {"seed": "1"}
    else:
        results, conditions = samples([0.40])
    with pytest.raises(ValueError):
        cell_statistics.postprocess(results, conditions)


# the datasheets against the specification

def test_datasheets_differ_only_in_the_cell():
    texts = {cell: (ROOT / "cace" / f"{cell}.yaml").read_text() for cell in CELLS}

    def neutral(cell):
        lines = [line for line in texts[cell].replace(cell, "CELL").splitlines() if not line.startswith("description:")]
        return "\n".join(lines)

    assert neutral(CELLS[1]) == neutral(CELLS[0]) and neutral(CELLS[2]) == neutral(CELLS[0])
    for cell in CELLS:
        assert sheet(cell)["name"] == cell


def test_data_file_columns_are_the_figures_scripts():
    for name, parameter in sheet(CELLS[0])["parameters"].items():
        columns = parameter["tool"]["ngspice"]["variables"]
        assert len(columns) == len(cell_figures.NAMES), name
        assert all(column in (None, wanted) for column, wanted in zip(columns, cell_figures.NAMES)), name
        assert parameter["tool"]["ngspice"]["template"] == "cell_bench.sch"


@pytest.mark.parametrize("cell", CELLS)
def test_limits_are_the_specifications(cell):
    limits = tomllib.loads((ROOT / "signoff" / "grotile.limits.toml").read_text())
    spec = {row["name"]: row for row in limits["spec"]}
    corners = {corner["name"]: corner for corner in limits["corner"]}
    parameters = sheet(cell)["parameters"]
    defaults = sheet(cell)["default_conditions"]
    for name, (_, unit, side) in FIGURES.items():
        row = spec[ROWS[name].format(beta(cell))]
        assert row["unit"] == unit and row["statistic"] == "3sigma"
        for parameter, result in (("typical", name), ("mismatch", f"{name}_3sigma")):
            entry = parameters[parameter]["spec"][result]
            assert entry["unit"] == unit
            assert float(entry[side + "imum"]["value"]) == row[side], f"{parameter} {result}"
        mismatch = parameters["mismatch"]["conditions"]
        assert mismatch["seed"]["enumerate"] == list(range(1, row["samples"] + 1))
        assert mismatch["corner"]["enumerate"] == [corner + "_mm" for corner in row["corners"]]
        assert parameters["temperature"]["conditions"]["corner"]["enumerate"] == row["corners"]
    for corner in corners.values():
        assert float(defaults["temperature"]["typical"]) == corner["temp"]
        assert float(defaults["vdd"]["typical"]) == corner["vdd"]
    assert defaults["corner"]["typical"] == "tt"


def judge(entry, name, value):
    """CACE's own verdict on one result against one spec entry."""
    from cace.parameter.parameter import NamedResult, ResultType
    from cace.parameter.parameter_ngspice import ParameterNgspice
    parameter = object.__new__(ParameterNgspice)
    parameter.pname = "judged"
    parameter.param = {"name": "judged", "spec": {name: entry}}
    parameter.results_dict = {name: NamedResult(name)}
    parameter.results_dict[name].values = [value]
    parameter.result_type = ResultType.SUCCESS
    parameter.evaluate_result()
    return parameter.result_type.name


@pytest.mark.parametrize("parameter", ["typical", "mismatch"])
def test_cace_judges_just_past_each_limit(parameter):
    entries = sheet(CELLS[0])["parameters"][parameter]["spec"]
    judged = 0
    for name, entry in entries.items():
        for side in ("minimum", "maximum"):
            value = entry.get(side, {}).get("value", "any")
            if value == "any":
                continue
            limit = float(value) * SCALE[entry["unit"]]
            low, high = limit * (1 - 1e-3), limit * (1 + 1e-3)
            assert judge(entry, name, low) == ("FAILURE" if side == "minimum" else "SUCCESS"), f"{name} {side}"
            assert judge(entry, name, high) == ("SUCCESS" if side == "minimum" else "FAILURE"), f"{name} {side}"
            judged += 1
    assert judged == len(FIGURES)
