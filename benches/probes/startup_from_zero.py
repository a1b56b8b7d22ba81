"""Probe: the reference's output 6 us after three kinds of start, on a netlist of grotile_bias."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice_run  # noqa: E402

# EN low at the operating point, then EN rises (the bias bench's start); every node at
# 0 V with the supply and EN already high (uic); supply and EN stepping from 0 in 1 ns
STARTS = {
    "en_low_op": ("Vdd vdd 0 {vdd}\nVen en 0 pwl(0 0 0.2u 0 0.21u {vdd})", "tran 5n 6.2u"),
    "all_zero_uic": ("Vdd vdd 0 {vdd}\nVen en 0 {vdd}", "tran 5n 6.2u uic"),
    "supply_step": ("Vdd vdd 0 pwl(0 0 1n {vdd})\nVen en 0 pwl(0 0 1n {vdd})", "tran 5n 6.2u"),
}


def deck(sources, analysis, extra_ff):
    extra = "".join(f"Cextra_{net} xdut.{net} 0 {extra_ff}f\n" for net in ("pg", "nb", "g")) if extra_ff else ""
    return f"""Xdut en iout0 iout1 vdd 0 grotile_bias
{sources}
Vo0 iout0 0 1.65
Vo1 iout1 0 1.65
{extra}.options method=gear
.control
{analysis}
let iout = 0 - i(vo0)
meas tran iout_end_ua find iout at=6.2u
let iout_end = iout[length(iout) - 1] * 1e6
print iout_end
.endc
"""


def main(argv):
    parser = argparse.ArgumentParser(prog="startup_from_zero.py")
    parser.add_argument("netlist", help="a netlist holding .subckt grotile_bias")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cap-ff", type=float, default=0.0, help="extra capacitance on PG, NB and G")
    parser.add_argument("--out", default="build/probe_startup")
    args = parser.parse_args(argv[1:])
    cpu = 0.0
    for name, (sources, analysis) in STARTS.items():
        folder = Path(args.out) / name
        output = spice_run.run(deck(sources, analysis, args.cap_ff), folder, args.corner, includes=[args.netlist])
        value = spice_run.values(output).get("iout_end")
        if value is None:
            print(f"startup_from_zero: no iout_end in {folder}/run.log", file=sys.stderr)
            return 1
        cpu += float((folder / "cpu_s.txt").read_text())
        print(f"{name}: IOUT[0] {value:.4g} uA at 6.2 us")
    print(f"cpu: {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
