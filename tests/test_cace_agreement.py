"""CACE datasheets of the bitcells: agreement with signoff's cell bench, their limits, their two scripts."""
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
CACE = ROOT / "build" / "venv" / "bin" / "cace"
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

sys.path.insert(0, str(ROOT / "benches"))
import cell_post  # noqa: E402
import measure  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cace" / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cell_figures = load("cell_figures")
cell_statistics = load("cell_statistics")


def beta(cell):
    return cell[-2:]


def sheet(cell):
    path = ROOT / "cace" / f"{cell}.yaml"
    assert path.is_file(), f"no datasheet {path}"
    return yaml.safe_load(path.read_text())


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


def run_cace(path, parameter, folder, jobs=1):
    """(exit code, run folder, output) of one parameter. A run that leaves no summary fails."""
    for tool in ("ngspice", "xschem"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert CACE.is_file(), f"CACE is not installed at {CACE} (requirements.txt)"
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run([str(CACE), str(path), "-p", parameter, "-s", "schematic", "-j", str(jobs),
                           "--parallel-parameters", "1", "--run-path", str(folder / "runs"), "--no-progress-bar"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    runs = sorted((folder / "runs").glob("RUN_*"))
    output = done.stdout[-3000:] + done.stderr[-3000:]
    assert len(runs) == 1 and (runs[0] / "summary.md").is_file(), f"CACE left no run summary (exit {done.returncode}):\n{output}"
    return done.returncode, runs[0], output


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


# CACE against signoff at tt, 85 degC, 3.3 V, nominal devices

@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    """(cell, exit code, run folder, summary rows, output) of the first datasheet's typical
    parameter; the three datasheets differ only in the cell (test_datasheets_differ_only_in_the_cell)."""
    cell = CELLS[0]
    folder = tmp_path_factory.mktemp("cace_typical")
    code, run, output = run_cace(datasheet_copy(cell, folder), "typical", folder)
    return cell, code, run, summary_rows(run / "summary.md"), output


def test_typical_agrees_with_signoff(typical_run, cell_bench_tt):
    cell, code, _, rows, output = typical_run
    assert code == 0, f"CACE exit {code}:\n{output}"
    assert set(rows) == set(FIGURES), f"rows {sorted(rows)}"
    for name, (figure, unit, _) in FIGURES.items():
        assert rows[name]["status"].startswith("Pass"), f"{name}: {rows[name]}"
        close(reading(rows[name]["typ"], unit), cell_bench_tt[1][figure.format(beta(cell))], f"{cell} {name}")


def test_typical_simulates_what_signoff_simulates(typical_run, cell_bench_tt):
    """Same netlist (the LVS netlist of make), models, temperature and supply."""
    cell, _, run, _, _ = typical_run
    deck = (run / "parameters" / "typical" / "run_0" / "cell_bench.spice").read_text()
    assert f".include {ROOT}/build/netlist/{cell}.spice" in deck
    assert re.search(r"(?m)^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$", deck)
    assert re.search(r"(?m)^\.temp 85$", deck) and re.search(r"(?m)^\.param vdd=3\.3$", deck)
    assert re.search(r"(?m)^\.option seed=1$", deck)
    signoff_deck = (cell_bench_tt[0] / "run.sp").read_text()
    assert re.search(r"(?m)^\.temp 85$", signoff_deck) and re.search(r"(?m)^\.param vdd=3\.3$", signoff_deck)
    assert "parameters_fet_tt.spice" in signoff_deck

    def devices(text):
        body = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends", text)
        assert body, f"no .subckt {cell}"
        return [line.lower().split() for line in body[0].splitlines() if line[:1].upper() == "X"]

    ours = devices((ROOT / "build" / "netlist" / f"{cell}.spice").read_text())
    assert len(ours) == 6 and ours == devices((cell_bench_tt[0] / "cells.spice").read_text())


# one mismatch draw both ways: CACE's seeds are signoff's samples for the first cell of the deck

@pytest.fixture(scope="module")
def mismatch_both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cace_mismatch")
    cell = CELLS[0]
    path = datasheet_copy(cell, folder, {"mismatch": {"corner": ["tt_mm"], "seed": [1, 2]}})
    code, run, output = run_cace(path, "mismatch", folder, jobs=2)
    assert code == 0, f"CACE exit {code}:\n{output}"
    samples = [run / "parameters" / "mismatch" / "run_0" / f"run_{index}" / "cell_bench_0.data" for index in (0, 1)]
    for sample in samples:
        assert sample.is_file(), f"no data file {sample}"
    ours = [dict(zip(cell_figures.NAMES, map(float, sample.read_text().split()))) for sample in samples]

    out = folder / "signoff"
    done = subprocess.run(["signoff", "sim", "signoff/grotile.toml", "cell", "--corner", "tt", "--schematic",
                           "--samples", "2", "-j", "2", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"signoff sim failed (exit {done.returncode}):\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    rows = {name: float(value) for name, value in re.findall(
        r"(?m)^row (\w+), (?:met|missed) on the schematic: ([-+0-9.eE]+) \S+ \(at (?:least|most) [^)]*\) at tt, 3sigma of 2 samples", done.stdout)}
    theirs = []
    for sample in (1, 2):
        log = out / "spec" / "cell" / f"tt_sample_{sample}" / "post.log"
        assert log.is_file(), f"no post log {log}"
        theirs.append({name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())})
    return cell, ours, theirs, summary_rows(run / "summary.md"), rows


def test_mismatch_samples_agree_with_signoff(mismatch_both):
    cell, ours, theirs, _, _ = mismatch_both
    for index, (mine, signoff) in enumerate(zip(ours, theirs), 1):
        for name, (figure, unit, _) in FIGURES.items():
            close(mine[name] / SCALE[unit], signoff[figure.format(beta(cell))], f"sample {index} {name}")


def test_mismatch_statistic_agrees_with_signoff(mismatch_both):
    cell, _, _, summary, rows = mismatch_both
    for name, (_, unit, side) in FIGURES.items():
        row = ROWS[name].format(beta(cell))
        assert row in rows, f"signoff printed no 3sigma row {row}"
        ours = summary[f"{name}_3sigma"]
        assert ours["status"].startswith("Pass"), f"{name}_3sigma: {ours}"
        close(reading(ours[side], unit), rows[row], f"{name}_3sigma")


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
