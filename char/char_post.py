"""Post script of the characteriser's decks: how many runs each data file holds, read whole."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FILES = {"tile": ("char_leak.txt", "char_pins.txt", "char_arcs.txt"), "precharge": ("char_arcs.txt",)}


def main(argv):
    if len(argv) != 2 or argv[1] not in FILES or "SIGNOFF_DIR" not in os.environ:
        print("usage: char_post.py tile|precharge (with SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        counts = {name: len(measure.read_blocks(Path(os.environ["SIGNOFF_DIR"]) / name)) for name in FILES[argv[1]]}
    except measure.MeasureError as error:
        print(f"char_post: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name.removesuffix('.txt')}_runs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
