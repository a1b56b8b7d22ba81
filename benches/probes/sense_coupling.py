"""Probe: how equally the nets that move while SAE rises couple into S and SB, on the sense amplifier's extracted netlist."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "signoff" / "grotile_periphery" / "netlists" / "grotile_sense.spice"
# each moving net and its mirror image: a net's coupling into S pairs with its mirror
# image's coupling into SB
MOVING = {"sae": "sae", "t": "t", "sn": "sbn", "sbn": "sn", "snn": "sbnn", "sbnn": "snn",
          "xa": "xb", "xb": "xa", "dout": "dout", "bl": "blb", "blb": "bl"}
STATIC = {"vdd": "vdd", "vss": "vss"}
LIMIT_FF = 0.01
LIMIT_SHARE = 0.03
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    """The netlist is missing, garbled or lacks a net the probe needs."""


def couplings(text):
    """{frozenset of two lower-case nets: fF} summed over the netlist's capacitors, and
    the set of every net named on a device or capacitor line."""
    caps, nets = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        head = fields[0][0].upper()
        if head == "C":
            match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", fields[3].lower()) \
                if len(fields) >= 4 else None
            if not match:
                raise NetlistError(f"line {number}: unread capacitor: {line.strip()}")
            pair = frozenset((fields[1].lower(), fields[2].lower()))
            caps[pair] = caps.get(pair, 0.0) + float(match[1]) * SCALE[match[2]] * 1e15
            nets.update(pair)
        elif head == "X":
            nets.update(field.lower() for field in fields[1:5])
    return caps, nets


def rows(caps, nets, pairs=MOVING):
    """(net, fF into S, mirror net, fF into SB, balanced) for each net of pairs, in order."""
    for need in ["s", "sb", *pairs]:
        if need not in nets:
            raise NetlistError(f"no net {need} in the netlist")
    if not any("s" in pair for pair in caps) or not any("sb" in pair for pair in caps):
        raise NetlistError("no capacitor on S or SB")
    found = []
    for net, mirror in pairs.items():
        a = caps.get(frozenset((net, "s")), 0.0)
        b = caps.get(frozenset((mirror, "sb")), 0.0)
        gap = abs(a - b)
        found.append((net, a, mirror, b, gap <= LIMIT_FF + 1e-12 or gap <= LIMIT_SHARE * max(a, b) + 1e-12))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args()
    if not args.netlist.is_file():
        sys.exit(f"sense_coupling: no extracted netlist {args.netlist} (run signoff's pex first)")
    try:
        caps, nets = couplings(args.netlist.read_text())
        moving = rows(caps, nets)
        static = rows(caps, nets, STATIC)
    except NetlistError as problem:
        sys.exit(f"sense_coupling: {args.netlist}: {problem}")
    print(f"netlist {args.netlist}; a pair is balanced within {LIMIT_FF:g} fF or {LIMIT_SHARE:.0%}")
    print("net into S    fF    mirror into SB    fF    difference (fF)")
    for net, a, mirror, b, balanced in moving + static:
        mark = "" if (net, mirror) in STATIC.items() else ("balanced" if balanced else "UNBALANCED")
        print(f"{net.upper() + '-S':12s} {a:6.3f}   {mirror.upper() + '-SB':14s} {b:6.3f}   {a - b:+7.3f}  {mark}")
    print(f"S-SB {caps.get(frozenset(('s', 'sb')), 0.0):.3f} fF (static nets listed, not judged)")
    bad = [net for net, _, _, _, balanced in moving if not balanced]
    if bad:
        sys.exit(f"sense_coupling: unbalanced: {', '.join(bad)}")


if __name__ == "__main__":
    main()
