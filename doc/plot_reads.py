"""Plots of BL and BLB during a read: plot_reads.py bitline CORNER PNG | pattern WAVES ROW PNG."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice_run  # noqa: E402

BETAS = ("10", "15", "20")
CYCLE = 5e-9


def bitline(corner, png):
    """One read of each beta's column in the bitline bench, at the corner without mismatch."""
    body = (ROOT / "benches" / "bitline.spice").read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    waves = " ".join(f"v(bl{beta}) v(blb{beta})" for beta in BETAS)
    body = re.sub(r"^run$", f"run\nset wr_singlescale\nset wr_vecnames\nwrdata waves.txt v(wl) v(pre_n) {waves}",
                  body, count=1, flags=re.M)
    netlists = [ROOT / "build" / "extracted" / f"grotile_column_32_b{beta}.spice" for beta in BETAS]
    folder = ROOT / "build" / "plots" / f"bitline_{corner}"
    spice_run.run(body, folder, corner, includes=netlists)
    block = measure.read_blocks(folder / "waves.txt")[0]
    time = block["time"] * 1e9
    figure, axis = plt.subplots(figsize=(8, 4.5))
    axis.plot(time, block["v(wl)"], "k:", label="WL[0]")
    axis.plot(time, block["v(pre_n)"], color="grey", linestyle="--", label="PRE_N")
    for beta, colour in zip(BETAS, ("tab:blue", "tab:orange", "tab:green")):
        axis.plot(time, block[f"v(bl{beta})"], color=colour, label=f"BL, beta {int(beta) / 10:.1f}")
        axis.plot(time, block[f"v(blb{beta})"], color=colour, linestyle="-.", label=f"BLB, beta {int(beta) / 10:.1f}")
    axis.set(xlabel="time (ns)", ylabel="V", title=f"bitline bench, {corner}, 85 degC, 3.3 V, no mismatch")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def pattern(waves, row, png):
    """BL and BLB of every column in the read cycle of one row, from a pattern run's waves."""
    block = measure.read_blocks(waves)[0]
    rises = measure.crossings(block["time"], block[f"v(wl{row})"], 3.3 / 2)
    if len(rises) != 3:
        raise SystemExit(f"plot_reads: wl{row} rises {len(rises)} times, not three (start, write, read)")
    start = np.floor(rises[2] / CYCLE) * CYCLE
    inside = (block["time"] >= start) & (block["time"] <= start + CYCLE)
    time = (block["time"][inside] - start) * 1e9
    figure, axis = plt.subplots(figsize=(8, 4.5))
    axis.plot(time, block[f"v(wl{row})"][inside], "k:", label=f"WL[{row}]")
    for col in range(16):
        axis.plot(time, block[f"v(bl{col})"][inside], color="tab:blue", linewidth=0.8, label="BL" if col == 0 else None)
        axis.plot(time, block[f"v(blb{col})"][inside], color="tab:red", linewidth=0.8, linestyle="-.",
                  label="BLB" if col == 0 else None)
    axis.axvline(2.25 + 2.0, color="grey", linewidth=0.6)
    axis.set(xlabel="time in the read cycle (ns)", ylabel="V", title=f"{Path(waves).parent.parent.name}, read of row {row}")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def main(argv):
    if len(argv) == 4 and argv[1] == "bitline":
        bitline(argv[2], argv[3])
    elif len(argv) == 5 and argv[1] == "pattern":
        pattern(argv[2], int(argv[3]), argv[4])
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
