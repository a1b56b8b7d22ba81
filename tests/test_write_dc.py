"""Write trip by a DC sweep of the wordline against the cell bench's ramp."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice_run  # noqa: E402

VDD = 3.3
DECK = (ROOT / "tests" / "cases" / "write_dc.spice").read_text()


def dc_trip(cell, falling, folder):
    """The wordline voltage of the trip in a DC sweep: writing 0 into Q (falling) or 1."""
    fill = {"CELL": cell, "BLV": "0" if falling else "3.3", "BLBV": "3.3" if falling else "0",
            "Q0": "3.3" if falling else "0", "QB0": "0" if falling else "3.3"}
    body = re.sub(r"\b(CELL|BLV|BLBV|Q0|QB0)\b", lambda m: fill[m[1]], DECK.split("\n", 1)[1])
    spice_run.run(body, folder, "tt", includes=[ROOT / "build" / "netlist" / f"{cell}.spice"])
    block = measure.read_blocks(folder / "dc_write.txt")[0]
    return measure.trip(block["v(wl)"], block["v(q)"], block["v(qb)"], falling)


@pytest.mark.parametrize("beta", ["10", "15", "20"])
def test_write_trip_dc_against_ramp(beta, cell_bench_tt, tmp_path):
    bench_figures = cell_bench_tt[1]
    trips = [dc_trip(f"grotile_bitcell_b{beta}", falling, tmp_path / f"side{int(falling)}") for falling in (True, False)]
    assert all(trip is not None for trip in trips), f"the DC sweep never flips the cell: {trips}"
    dc_margin = 1000 * (VDD - max(trips))
    ramp_margin = bench_figures[f"write_b{beta}_mv"]
    print(f"b{beta}: DC trips {trips[0]:.4f} V, {trips[1]:.4f} V, margin {dc_margin:.1f} mV; ramp margin {ramp_margin:.1f} mV")
    assert abs(ramp_margin - dc_margin) <= max(0.03 * dc_margin, 30), \
        f"b{beta}: the ramp's write margin {ramp_margin:.1f} mV is not the DC sweep's {dc_margin:.1f} mV (within 3% or 30 mV)"
