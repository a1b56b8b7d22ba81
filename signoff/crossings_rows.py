"""Writes signoff/crossings_rows.toml, the specification's rows at the crossings: crossings_rows.py [--check]."""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "grotile.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
OUT = ROOT / "signoff" / "crossings_rows.toml"
SAMPLED = {"cell"}  # benches that also run 40 mismatch samples at each crossing
REASON = "the crossings of the operating range, which CI does not visit; run by make crossings"


def quoted(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(quoted(item) for item in value) + "]"
    return repr(value)


def entry(fields):
    return "[[spec]]\n" + "".join(f"{key} = {quoted(value)}\n" for key, value in fields.items())


def rows(limits, crossings):
    """The TOML text: for every row held at named corners, a nominal row at the crossings,
    and for a sampled bench also the row's own statistic. Rows that name no corner hold at
    every corner of the configuration already, the crossings included."""
    found = []
    for row in limits.get("spec", []):
        if "corners" not in row:
            continue
        base = {"figure": row["figure"]}
        for kind in ("min", "max"):
            if kind in row:
                base[kind] = row[kind]
        base["unit"] = row.get("unit", "")
        if row.get("stretch"):
            base["stretch"] = True
        base |= {"corners": crossings, "reason": REASON, "about": row["about"]}
        found.append(entry({"name": f"{row['name']}_crossings"} | base))
        if "samples" in row and row["figure"].split(".")[0] in SAMPLED:
            sampled = {"name": f"{row['name']}_crossings_{row['statistic']}"} | base
            sampled |= {"samples": row["samples"], "statistic": row["statistic"]}
            found.append(entry(sampled))
    head = ("# Written by signoff/crossings_rows.py from signoff/grotile.limits.toml, do not edit: "
            "the specification's rows at the crossings\n")
    return head + "\n" + "\n".join(found)


def main(argv):
    limits = tomllib.loads(LIMITS.read_text())
    crossings = [corner["name"] for corner in tomllib.loads(CROSSINGS.read_text()).get("corner", [])]
    if not crossings:
        print(f"crossings_rows: {CROSSINGS} names no corner", file=sys.stderr)
        return 1
    text = rows(limits, crossings)
    if argv[1:] == ["--check"]:
        if not OUT.is_file() or OUT.read_text() != text:
            print(f"crossings_rows: {OUT} is not what the limits give; run signoff/crossings_rows.py", file=sys.stderr)
            return 1
        return 0
    if argv[1:]:
        print(__doc__, file=sys.stderr)
        return 2
    OUT.write_text(text)
    print(f"crossings_rows: {OUT.relative_to(ROOT)} written, {text.count('[[spec]]')} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
