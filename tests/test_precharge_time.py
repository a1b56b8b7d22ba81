"""The precharge cell's sizing against the bitline bench's precharge time: a 32-cell
beta-1.0 column of extracted bitcells under the extracted precharge cell, BL written
to 0 and BLB at VDD, reaches VDD within 1 mV on both bitlines in t_pre (10 ns,
benches/stimulus.spice) at ss, tt and ff, 85 degC, 3.3 V (benches/precharge.spice)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice_run  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def netlists():
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(["signoff", "extract", "signoff/grotile.toml", "grotile_bitcell_b10", "grotile_precharge"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    paths = [EXTRACTED / "grotile_bitcell_b10.spice", EXTRACTED / "grotile_precharge.spice"]
    assert done.returncode == 0 and all(p.is_file() for p in paths), done.stdout[-1000:] + done.stderr[-1000:]
    return paths


def t_pre():
    text = (ROOT / "benches" / "stimulus.spice").read_text()
    value = re.search(r"^\.param t_pre=(\d+(?:\.\d+)?)n\s*$", text, re.M)
    assert value, "stimulus.spice names no t_pre in ns"
    return float(value[1])


@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_bitlines_reach_vdd_in_t_pre(corner, netlists, tmp_path):
    body = (ROOT / "benches" / "precharge.spice").read_text().split("\n", 1)[1]
    figures = spice_run.values(spice_run.run(body, tmp_path / corner, corner, includes=netlists))
    for name in ("bl_short_mv", "blb_short_mv", "bl_settle"):
        assert name in figures, f"{corner}: the deck printed no {name}: {figures}"
    print(f"{corner}: BL {figures['bl_short_mv']:.2e} mV and BLB {figures['blb_short_mv']:.2e} mV below VDD after "
          f"{t_pre():g} ns; BL within 1 mV {figures['bl_settle'] * 1e9:.2f} ns after PRE_N falls")
    assert 0 <= figures["bl_short_mv"] < 1.0, f"{corner}: BL stands {figures['bl_short_mv']} mV below VDD after t_pre"
    assert 0 <= figures["blb_short_mv"] < 1.0, f"{corner}: BLB stands {figures['blb_short_mv']} mV below VDD after t_pre"
    assert figures["bl_settle"] < t_pre() * 1e-9, f"{corner}: BL takes {figures['bl_settle']} s to come within 1 mV"
