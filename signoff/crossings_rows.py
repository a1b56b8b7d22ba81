"""Writes the specification's rows at the crossings for each crossings configuration: crossings_rows.py [--check]."""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"
# limits, crossings configuration, rows it includes, benches that also run 40 mismatch samples at each crossing
SETS = [
    ("grotile.limits.toml", "crossings.toml", "crossings_rows.toml", {"cell"}),
    ("grotile_periphery.limits.toml", "crossings_periphery.toml", "crossings_periphery_rows.toml", {"sense"}),
]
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


def rows(limits, crossings, sampled_benches=frozenset({"cell"}), source="grotile.limits.toml", benches=None):
    """The TOML text: for every row held at named corners or sampled at the typical corner
    alone, a nominal row at the crossings, and for a sampled bench also the row's own
    statistic. A row with neither corners nor samples holds at every corner of the
    configuration already, the crossings included. With benches given, a row whose bench
    is not among them (not built yet) is left out until it is."""
    found = []
    for row in limits.get("spec", []):
        if "corners" not in row and "samples" not in row:
            continue
        if benches is not None and row["figure"].split(".")[0] not in benches:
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
        if "samples" in row and row["figure"].split(".")[0] in sampled_benches:
            sampled = {"name": f"{row['name']}_crossings_{row['statistic']}"} | base
            sampled |= {"samples": row["samples"], "statistic": row["statistic"]}
            found.append(entry(sampled))
    head = (f"# Written by signoff/crossings_rows.py from signoff/{source}, do not edit: "
            "the specification's rows at the crossings\n")
    return head + "\n" + "\n".join(found)


def bench_names(path, seen=frozenset()):
    """The [[bench]] names of a configuration and of every file it includes."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    data = tomllib.loads(path.read_text())
    include = data.get("include", [])
    names = {bench["name"] for bench in data.get("bench", [])}
    for name in [include] if isinstance(include, str) else include:
        names |= bench_names(ROOT / name, seen | {path})
    return names


def main(argv):
    if argv[1:] not in ([], ["--check"]):
        print(__doc__, file=sys.stderr)
        return 2
    status = 0
    for limits_name, config_name, out_name, sampled_benches in SETS:
        config = SIGNOFF / config_name
        crossings = [corner["name"] for corner in tomllib.loads(config.read_text()).get("corner", [])]
        if not crossings:
            print(f"crossings_rows: {config} names no corner", file=sys.stderr)
            return 1
        limits = tomllib.loads((SIGNOFF / limits_name).read_text())
        text = rows(limits, crossings, sampled_benches, limits_name, bench_names(config))
        out = SIGNOFF / out_name
        if argv[1:]:
            if not out.is_file() or out.read_text() != text:
                print(f"crossings_rows: {out} is not what the limits give; run signoff/crossings_rows.py",
                      file=sys.stderr)
                status = 1
            continue
        out.write_text(text)
        print(f"crossings_rows: {out.relative_to(ROOT)} written, {text.count('[[spec]]')} rows")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
