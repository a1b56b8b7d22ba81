"""Post script of the probe cell_disturb.sh: the lines' extremes and the unselected cells' nodes while a line is below 0 V."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
import pattern_post  # noqa: E402


def figures(folder, vdd):
    blocks = measure.read_blocks(Path(folder) / "pattern_waves.txt")
    if len(blocks) != 1:
        raise measure.MeasureError(f"pattern_waves.txt holds {len(blocks)} blocks, not 1")
    high, low = pattern_post.extremes(blocks[0])
    found = {"line_high_v": high, "line_low_v": low}
    for kind, (volts, row, col, time) in pattern_post.disturbance(blocks[0], vdd).items():
        found.update({f"{kind}_node_mv": volts * 1000, f"{kind}_node_row": row, f"{kind}_node_col": col,
                      f"{kind}_node_ns": time * 1e9})
    return found


if __name__ == "__main__":
    sys.exit(measure.post_main("cell_disturb", sys.argv, figures))
