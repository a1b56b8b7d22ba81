"""Probe: the sense amplifier's read delays and BL input capacitance, on its extracted netlist."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "signoff" / "grotile_periphery" / "netlists" / "grotile_sense.spice"
OUT = ROOT / "build" / "probe_sense_read"
C_LINE = "28f"
C_DOUT = "20f"
SPLIT = 0.1
CYCLE = 6.0
# reads in order, DOUT held at 0 by the initial condition: the fourth (a 1 after a 0)
# and the fifth (a 0 after a 1) are measured
READS = [0, 1, 0, 1, 0]


def pwl(points):
    return " ".join(f"{t:.3f}n {v}" for t, v in points)


def read_body(netlist):
    """Five read cycles: the lines precharged 100 mV apart while SAE is low, released,
    then SAE rises with a 100 ps edge and falls 3 ns later."""
    pre, sae, bl, blb = [(0, 0)], [(0, 0)], [(0, "{vdd}")], [(0, "{vdd}")]
    for k, bit in enumerate(READS):
        t = k * CYCLE
        low = f"{{vdd - {SPLIT}}}"
        bl += [(t + 0.05, bl[-1][1]), (t + 0.1, "{vdd}" if bit else low)]
        blb += [(t + 0.05, blb[-1][1]), (t + 0.1, low if bit else "{vdd}")]
        pre += [(t + 0.2, 0), (t + 0.25, "{vdd}"), (t + 2.2, "{vdd}"), (t + 2.25, 0)]
        sae += [(t + 2.4, 0), (t + 2.5, "{vdd}"), (t + 5.4, "{vdd}"), (t + 5.5, 0)]
    rise, fall = READS.index(1, 3) + 1, READS.index(0, 4) + 1
    return "\n".join([
        f'.include "{netlist}"',
        "Vdd vdd 0 {vdd}",
        "Xsense bl blb sae dout vdd 0 grotile_sense",
        f"Cbl bl 0 {C_LINE}", f"Cblb blb 0 {C_LINE}", f"Cdout dout 0 {C_DOUT}",
        "* precharge switches, open from 2.2 ns of each cycle: the lines float",
        ".model precharge sw vt={vdd / 2} vh=0.1 ron=10 roff=1e15",
        "Sbl bl bl_src pre 0 precharge", "Sblb blb blb_src pre 0 precharge",
        f"Vbl bl_src 0 pwl({pwl(bl)})", f"Vblb blb_src 0 pwl({pwl(blb)})",
        f"Vpre pre 0 pwl({pwl(pre)})", f"Vsae sae 0 pwl({pwl(sae)})",
        ".ic v(xsense.xb)={vdd} v(xsense.xa)=0 v(dout)=0",
        f".tran 5p {len(READS) * CYCLE}n",
        f".meas tran t_one trig v(sae) val={{vdd / 2}} rise={rise} targ v(dout) val={{vdd / 2}} rise=2",
        f".meas tran t_zero trig v(sae) val={{vdd / 2}} rise={fall} targ v(dout) val={{vdd / 2}} fall=2",
    ] + [f".meas tran dout_{k} find v(dout) at={k * CYCLE + 5.3}n" for k in range(len(READS))])


def cap_body(netlist, level):
    """BL's small-signal capacitance at 1 MHz with SAE low, both lines at their precharge level."""
    return "\n".join([
        f'.include "{netlist}"',
        "Vdd vdd 0 {vdd}",
        "Xsense bl blb 0 dout vdd 0 grotile_sense",
        f"Cdout dout 0 {C_DOUT}",
        f"Vbl bl 0 dc {{vdd - {level}}} ac 1", "Vblb blb 0 dc {vdd}",
        ".control", "ac lin 1 1meg 1meg", "let c_bl = -imag(i(vbl)) / (2 * pi * frequency)",
        "print c_bl", ".endc",
    ])


def wrong_reads(levels, vdd=3.3):
    """The reads whose DOUT, sampled before SAE falls, is on the wrong side of VDD/2."""
    return [k for k, (bit, v) in enumerate(zip(READS, levels)) if (v > vdd / 2) != bool(bit)]


def value(output, name):
    found = re.search(rf"^{name}\s*=\s*([-+\d.eE]+)", output, re.M)
    if not found:
        raise spice_run.RunError(f"no {name} in the ngspice output")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--temp", type=float, default=85)
    args = parser.parse_args()
    if not args.netlist.is_file():
        sys.exit(f"sense_read: no extracted netlist {args.netlist} (run signoff's pex first)")
    print(f"netlist {args.netlist}, {args.temp:g} degC, lines {C_LINE}F {SPLIT * 1000:g} mV apart, DOUT {C_DOUT}F")
    print("corner  read 1 after 0 (ns)  read 0 after 1 (ns)  C(BL) at VDD (fF)  at VDD-0.1 V (fF)")
    for corner in args.corners:
        out = spice_run.run(read_body(args.netlist.resolve()), OUT / corner / "read", corner, args.temp)
        levels = [value(out, f"dout_{k}") for k in range(len(READS))]
        wrong = wrong_reads(levels)
        if len(levels) != len(READS) or wrong:
            raise spice_run.RunError(f"{corner}: DOUT wrong after reads {wrong} ({levels})")
        caps = []
        for level in (0.0, SPLIT):
            out_c = spice_run.run(cap_body(args.netlist.resolve(), level), OUT / corner / f"cap_{level:g}", corner, args.temp)
            caps.append(value(out_c, "c_bl") * 1e15)
        t1, t0 = value(out, "t_one") * 1e9, value(out, "t_zero") * 1e9
        if not all(math.isfinite(v) and v > 0 for v in (t1, t0, *caps)):
            raise spice_run.RunError(f"{corner}: a figure is not positive ({t1}, {t0}, {caps})")
        print(f"{corner:6s}  {t1:19.3f}  {t0:19.3f}  {caps[0]:17.2f}  {caps[1]:17.2f}")


if __name__ == "__main__":
    main()
