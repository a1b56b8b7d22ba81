"""Print the greatest and least bitline voltage of wave files of the timer, tile or pattern benches."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
import pattern_post  # noqa: E402


def lines_of(block):
    """The block with a lone pair v(bl), v(blb) named as column 0, and its number of columns."""
    if "v(bl)" in block or "v(blb)" in block:
        block = dict(block, **{"v(bl0)": measure.column(block, "v(bl)"), "v(blb0)": measure.column(block, "v(blb)")})
    return block, sum(1 for name in block if re.fullmatch(r"v\(bl\d+\)", name))


def main(argv):
    if len(argv) < 2:
        print("usage: line_extremes.py WAVES...", file=sys.stderr)
        return 2
    for path in argv[1:]:
        try:
            blocks = measure.read_blocks(path)
            if len(blocks) != 1:
                raise measure.MeasureError(f"{len(blocks)} blocks, not 1")
            block, size = lines_of(blocks[0])
            if not size:
                raise measure.MeasureError("no bitline")
            high, low = pattern_post.extremes(block, size)
        except measure.MeasureError as error:
            print(f"line_extremes: {path}: {error}", file=sys.stderr)
            return 1
        print(f"{path}: line_high_v = {high:.4f}, line_low_v = {low:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
