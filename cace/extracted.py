"""Extracted netlists of the bitcells from a signoff lvs and pex run, checked against the build."""
import hashlib
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ExtractedError(Exception):
    pass


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def netlist(report_path, cell, root=ROOT):
    """The path of the cell's extracted netlist in the run of report_path. The cell must
    have passed lvs and pex there, from the layout and schematic now built."""
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
        checks, inputs = report["checks"], report["inputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ExtractedError(f"{report_path}: no signoff report ({error})") from None
    for check in ("lvs", "pex"):
        items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == cell]
        if len(items) != 1:
            raise ExtractedError(f"{report_path}: {check} has {len(items)} items for {cell}, not one")
        if items[0].get("status") != "pass":
            raise ExtractedError(f"{report_path}: {check} {cell}: {items[0].get('status')}: {items[0].get('text', '')}")

    # a netlist from an older layout or schematic is stale
    for built in (f"build/gds/{cell}.gds", f"build/netlist/{cell}.spice"):
        if built not in inputs:
            raise ExtractedError(f"{report_path}: {built} is not among the run's inputs")
        if not (root / built).is_file():
            raise ExtractedError(f"{built} is not built")
        if inputs[built] != digest(root / built):
            raise ExtractedError(f"{built} changed after the run of {report_path}")

    path = report_path.parent / "netlists" / f"{cell}.spice"
    text = path.read_text() if path.is_file() else ""
    if not any(line.lower().split()[:2] == [".subckt", cell.lower()] for line in text.splitlines()):
        raise ExtractedError(f"{path} holds no .subckt {cell}")
    return path


def main(argv):
    if len(argv) < 3:
        print("usage: extracted.py REPORT CELL...", file=sys.stderr)
        return 2
    try:
        for cell in argv[2:]:
            print(netlist(argv[1], cell))
    except ExtractedError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
