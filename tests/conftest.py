"""Shared fixtures: one run of the cell bench at tt on the schematic netlists."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def cell_bench_tt(tmp_path_factory):
    """(folder holding the run's curve files, {figure: value}) of the cell bench at tt,
    schematic netlists, no mismatch."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    out = tmp_path_factory.mktemp("cell_tt")
    done = subprocess.run(["signoff", "sim", "signoff/grotile.toml", "cell", "--corner", "tt", "--schematic",
                           "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    line = next((row for row in done.stdout.splitlines() if row.startswith("cell tt:")), None)
    found = sorted(out.rglob("cell_write.txt"))
    assert done.returncode == 0 and line and found, \
        f"signoff sim failed (exit {done.returncode}):\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    return found[0].parent, figures
