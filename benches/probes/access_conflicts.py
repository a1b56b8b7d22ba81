"""Probe: the accesses that the behavioural Verilog turns into X, on the 32-cell beta-1.0 column."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist" / "grotile_column_32_b10.spice"
ROWS = 32
HIGH = 3.3

# case: (stored bits of the first rows, rows raised, PRE_N low throughout, second read row)
CASES = {
    "two_rows": ([1, 0], [0, 1], False, None),
    "three_to_one": ([1, 1, 1, 0], [0, 1, 2, 3], False, None),
    "during_precharge": ([1], [0], True, None),
    "no_precharge": ([1, 0], [0], False, 1),
}


def pulse(start, stop):
    return f"0 0 {start}n 0 {start + 0.1:.1f}n {{vdd}} {stop}n {{vdd}} {stop + 0.1:.1f}n 0"


def body():
    lines = [".option gmin=1e-15", "Vdd vdd 0 {vdd}"]
    for name, (bits, raised, precharging, second) in CASES.items():
        wordlines = [f"wl_{name}_{r}" if r in raised or r == second else "0" for r in range(ROWS)]
        lines.append(f"X{name} {' '.join(wordlines)} bl_{name} blb_{name} pre_{name} vdd 0 grotile_column_32_b10")
        lines.append(f"Vpre_{name} pre_{name} 0 " + ("0" if precharging else "pwl(0 0 2n 0 2.1n {vdd})"))
        for r in raised:
            lines.append(f"Vwl_{name}_{r} wl_{name}_{r} 0 pwl({pulse(2.3, 4.6)})")
        if second is not None:
            lines.append(f"Vwl_{name}_{second} wl_{name}_{second} 0 pwl({pulse(5.3, 7.6)})")
            lines.append(f".meas tran {name}_bl2 find v(bl_{name}) at=7.4n")
            lines.append(f".meas tran {name}_blb2 find v(blb_{name}) at=7.4n")
        stored = bits + [0] * (ROWS - len(bits))
        ics = [f"v(bl_{name})={HIGH}", f"v(blb_{name})={HIGH}"]
        for r, bit in enumerate(stored):
            ics += [f"v(x{name}.q_r{r}_c0)={HIGH * bit}", f"v(x{name}.qb_r{r}_c0)={HIGH * (1 - bit)}"]
        lines.append(".ic " + " ".join(ics))
        lines.append(f".meas tran {name}_bl find v(bl_{name}) at=4.4n")
        lines.append(f".meas tran {name}_blb find v(blb_{name}) at=4.4n")
        for r in sorted(set(raised) | ({second} if second is not None else set())):
            lines.append(f".meas tran {name}_q{r} find v(x{name}.q_r{r}_c0) at=9.5n")
    lines += [".tran 20p 10n", ".control", "run", ".endc"]
    return "\n".join(lines) + "\n"


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "probe_access_conflicts"
    for corner in ("ss", "tt", "ff"):
        found = spice_run.values(spice_run.run(body(), out / corner, corner, includes=[NETLIST]))
        cpu = (out / corner / "cpu_s.txt").read_text().strip()
        for name, (bits, raised, _, second) in CASES.items():
            cells = " ".join(f"Q{r} {found[f'{name}_q{r}']:.2f} V (was {(bits + [0] * ROWS)[r]})"
                             for r in sorted(set(raised) | ({second} if second is not None else set())))
            second_read = "" if second is None else \
                f"BL {found[f'{name}_bl2']:.2f} V, BLB {found[f'{name}_blb2']:.2f} V at 7.4 ns; "
            print(f"{corner} {name}: BL {found[f'{name}_bl']:.2f} V, BLB {found[f'{name}_blb']:.2f} V at 4.4 ns; "
                  f"{second_read}after: {cells}")
        print(f"{corner}: {cpu} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
