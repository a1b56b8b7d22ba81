"""Run a probe deck of benches/probes with the project's runner and print its CPU time."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def main(argv):
    if len(argv) < 3:
        print("usage: run_probe.py DECK FOLDER [CORNER] [NETLIST...]", file=sys.stderr)
        return 2
    deck, folder = Path(argv[1]), Path(argv[2])
    corner = argv[3] if len(argv) > 3 else "tt"
    netlists = argv[4:] or [ROOT / "build" / "netlist" / "grotile_bitcell_b10.spice"]
    body = deck.read_text().split("\n", 1)[1]
    spice_run.run(body, folder, corner, includes=netlists)
    print(f"{deck.name} at {corner}: {(folder / 'cpu_s.txt').read_text().strip()} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
