"""The bias bench's supply steps through signoff at ss, seed 24001, whose sixth sample the dc sweep lost."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

SEED = 24001
SAMPLES = 6
LOST = "ss_sample_240010006"  # ngspice overflowed in R1's body at the dc sweep's fourth point
SUPPLIES = np.round(np.arange(3.0, 3.6001, 0.05), 2)
SETTLED = 1e-6  # the 3.3 V step against the operating point, relative


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on PATH"
    out = tmp_path_factory.mktemp("bias_ss")
    done = subprocess.run(["signoff", "sim", "signoff/grotile_periphery.toml", "bias", "--corner", "ss",
                           "--samples", str(SAMPLES), "--seed", str(SEED), "--out", str(out), "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    return done, sorted((out / "spec" / "bias").glob("ss_sample_*"))


def test_every_sample_keeps_its_run(runs):
    done, folders = runs
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "not measured" not in output and "failed" not in output, output[-3000:]
    assert len(folders) == SAMPLES and LOST in [folder.name for folder in folders]
    for folder in folders:
        log = (folder / "run.log").read_text()
        assert not re.search(r"(?m)^\s*Error|out of range", log), f"{folder.name}: an error in run.log"


def test_each_step_reads_the_settled_supply(runs):
    """13 steps from 3.0 to 3.6 V, and the 3.3 V step equal to the operating point at 3.3 V."""
    _, folders = runs
    assert folders
    for folder in folders:
        line = measure.read_blocks(folder / "bias_line.txt")[0]
        assert measure.column(line, "v-sweep") == pytest.approx(SUPPLIES, abs=1e-9)
        op = measure.read_blocks(folder / "bias_op.txt")[0]
        for name in ("iout0", "iout1"):
            nominal = float(measure.column(op, name)[0])
            step = float(measure.column(line, name)[6])
            assert abs(step - nominal) < SETTLED * nominal, f"{folder.name} {name}: {step:g} against {nominal:g} A"
