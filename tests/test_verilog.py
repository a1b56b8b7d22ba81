"""Tests of the behavioural Verilog of the array, views/verilog/grotile_array.v, under
Icarus Verilog and Verilator."""
import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "views" / "verilog" / "grotile_array.v"
BENCH = ROOT / "tests" / "verilog" / "array_tb.v"
CASES = ROOT / "tests" / "cases"
PATTERNS = ("checkerboard", "inverse", "walking")
CORNERS = ("ss", "ff")
# Verilator is a two-state simulator: where the model gives X it shows 0, the value
# that --x-assign and --x-initial give it here.
VERILATOR_FLAGS = ["--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--x-assign", "0",
                   "--x-initial", "0", "--top-module", "array_tb"]


@pytest.fixture(scope="module", autouse=True)
def cpu_time(request):
    """Print the CPU time of the compilers and simulators that this module ran."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    yield
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    line = f"tests/test_verilog.py: iverilog, vvp and verilator took {cpu:.1f} CPU-s"
    capture = request.config.pluginmanager.get_plugin("capturemanager")
    with capture.global_and_fixture_disabled():
        print(f"\n{line}")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def icarus(folder, model=MODEL, rows=16, cols=16, defines=()):
    """Compile the testbench with Icarus Verilog; the command that runs it."""
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "array_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(out), "-P", f"array_tb.ROWS={rows}", "-P", f"array_tb.COLS={cols}"]
    command += [f"-D{name}" for name in defines] + [str(BENCH), str(model)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0 and out.is_file(), done.stdout + done.stderr
    return [tool("vvp"), "-n", str(out)]


def verilator(folder, model=MODEL):
    """Build the testbench with Verilator; the command that runs it."""
    done = subprocess.run([tool("verilator"), *VERILATOR_FLAGS, "-Mdir", str(folder), str(BENCH), str(model)],
                          capture_output=True, text=True)
    binary = folder / "Varray_tb"
    assert done.returncode == 0 and binary.is_file(), done.stdout[-3000:] + done.stderr[-3000:]
    return [str(binary)]


def run(command, vectors, reads=None, *extra):
    args = [*command, f"+vectors={vectors}"] + ([f"+reads={reads}"] if reads else []) + list(extra)
    return subprocess.run(args, capture_output=True, text=True)


@pytest.fixture(scope="module")
def simulators(tmp_path_factory):
    """{name: command} of the testbench built with each simulator."""
    return {"icarus": icarus(tmp_path_factory.mktemp("icarus")),
            "verilator": verilator(tmp_path_factory.mktemp("verilator"))}


def printed(done):
    """The sense, cell and read lines that the testbench printed."""
    return [line for line in done.stdout.splitlines() if re.match(r"(sense|  Q row|read row|reads:)", line)]


def reads_of(done):
    return {int(row): bits for row, bits in re.findall(r"^read row (\d+): (\S+)$", done.stdout, re.M)}


def fixture_bits(pattern, corner):
    """{row: bits, column 0 first} that the transistor-level run read."""
    lines = (CASES / f"pattern_reads_{pattern}_{corner}.txt").read_text().splitlines()
    assert lines[0].startswith("// run: signoff sim signoff/grotile.toml") and "commit 4291f06" in lines[0]
    rows = [line.split() for line in lines if not line.startswith("//")]
    assert len(rows) == 16 and all(len(row) == 16 and set(row) <= {"0", "1"} for row in rows)
    return {r: "".join(row) for r, row in enumerate(rows)}


def agree(icarus_lines, verilator_lines):
    """Verilator prints what Icarus prints, but 0 or 1 where Icarus shows x."""
    assert len(icarus_lines) == len(verilator_lines)
    for mine, theirs in zip(icarus_lines, verilator_lines):
        assert len(mine) == len(theirs), (mine, theirs)
        for a, b in zip(mine, theirs):
            assert a == b or (a == "x" and b in "01"), (mine, theirs)


# the pattern benches' vectors against the transistor-level reads

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_pattern_reads_as_the_transistors(simulators, simulator, pattern, corner):
    reads = CASES / f"pattern_reads_{pattern}_{corner}.txt"
    done = run(simulators[simulator], ROOT / "benches" / f"pattern_{pattern}.vec", reads)
    assert done.returncode == 0 and "reads: 16 rows read, 0 bits wrong" in done.stdout, done.stdout[-2000:]
    assert reads_of(done) == fixture_bits(pattern, corner)


@pytest.mark.parametrize("pattern", PATTERNS)
def test_simulators_agree_on_the_patterns(simulators, pattern):
    """Every read and every cell at every sense instant; the cells that no cycle has
    written yet are x in Icarus."""
    vectors = ROOT / "benches" / f"pattern_{pattern}.vec"
    icarus_done, verilator_done = (run(simulators[name], vectors) for name in ("icarus", "verilator"))
    assert icarus_done.returncode == 0 and verilator_done.returncode == 0
    senses = sum(line.split()[3] == "1" for line in vectors.read_text().splitlines() if not line.startswith("//"))
    assert senses in (33, 34) and len(printed(icarus_done)) == senses * 17
    agree(printed(icarus_done), printed(verilator_done))


def test_write_drivers_of_strong_strength_in_icarus(simulators):
    done = run(simulators["icarus"], ROOT / "benches" / "pattern_checkerboard.vec",
               CASES / "pattern_reads_checkerboard_ss.txt", "+strong_drivers")
    assert done.returncode == 0 and "0 bits wrong" in done.stdout


@pytest.mark.xfail(strict=True, reason="Verilator 5.046 resolves drive strengths only among the drivers of one "
                   "module: the testbench's strong write drivers do not override the array's weak charge, so "
                   "writes of 0 fail; supply-strength drivers are needed there")
def test_write_drivers_of_strong_strength_in_verilator(simulators):
    done = run(simulators["verilator"], ROOT / "benches" / "pattern_checkerboard.vec",
               CASES / "pattern_reads_checkerboard_ss.txt", "+strong_drivers")
    assert done.returncode == 0 and "0 bits wrong" in done.stdout


# planted faults

def patched(folder, name):
    """A copy of the model with tests/faults/NAME.patch applied."""
    target = folder / "views" / "verilog"
    target.mkdir(parents=True)
    shutil.copy(MODEL, target)
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run([tool("patch"), "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target / MODEL.name


@pytest.mark.parametrize("fault, wrong", [("verilog_read_blb", 256), ("verilog_write_column", 16)])
def test_planted_fault_fails_the_testbench(tmp_path, fault, wrong):
    command = icarus(tmp_path / "build", model=patched(tmp_path, fault))
    done = run(command, ROOT / "benches" / "pattern_checkerboard.vec", CASES / "pattern_reads_checkerboard_ss.txt")
    assert done.returncode != 0 and f"16 rows read, {wrong} bits wrong" in done.stdout, done.stdout[-1500:]


# directed cases: accesses that the transistors leave undecided

DIRECTED = {
    # rows 0 (1100) and 1 (1010) raised together: columns 1 and 2 disagree, lines and cells X
    "two_rows": ["sense 1500 ps: BL 1xx0000000000000 BLB 0xx1111111111111",
                 "  Q row 0: 1xx0000000000000", "  Q row 1: 1xx0000000000000",
                 "sense 2000 ps: BL 1xx0000000000000 BLB 0xx1111111111111",
                 "  Q row 0: 1xx0000000000000", "  Q row 1: 1xx0000000000000"],
    # row 0 raised during precharge: the lines it pulls are X, the cells keep their data,
    # and the read once PRE_N is high is clean
    "precharge": ["sense 800 ps: BL 11xxxxxxxxxxxxxx BLB xx11111111111111", "  Q row 0: 1100000000000000",
                  "sense 1000 ps: BL 1100000000000000 BLB 0011111111111111", "  Q row 0: 1100000000000000",
                  "sense 1500 ps: BL 1100000000000000 BLB 0011111111111111", "  Q row 0: 1100000000000000"],
    # a read of the same data on lines left by the last read is clean; of the complement, X
    "no_precharge": ["sense 1500 ps: BL 1100000000000000 BLB 0011111111111111",
                     "  Q row 0: 1100000000000000", "  Q row 1: 0011000000000000", "  Q row 2: 1100000000000000",
                     "sense 1800 ps: BL 1100000000000000 BLB 0011111111111111",
                     "  Q row 0: 1100000000000000", "  Q row 1: 0011000000000000", "  Q row 2: 1100000000000000",
                     "sense 2100 ps: BL xxxx000000000000 BLB xxxx111111111111",
                     "  Q row 0: 1100000000000000", "  Q row 1: xxxx000000000000", "  Q row 2: 1100000000000000"],
    # four rows whose cells disagree written together through the drivers
    "rows_written_together": [f"sense {t} ps: BL 1010000000000000 BLB 0101111111111111" for t in (1600,)]
    + [f"  Q row {r}: 1010000000000000" for r in range(4)]
    + ["sense 2200 ps: BL 1010000000000000 BLB 0101111111111111"] + [f"  Q row {r}: 1010000000000000" for r in range(4)]
    + ["sense 2700 ps: BL 1010000000000000 BLB 0101111111111111"] + [f"  Q row {r}: 1010000000000000" for r in range(4)],
}


@pytest.mark.parametrize("case", sorted(DIRECTED))
def test_directed_case(simulators, case):
    """Icarus prints exactly the expected lines (the rows named; the others untouched);
    Verilator agrees on every bit that Icarus knows."""
    vectors = CASES / f"verilog_{case}.vec"
    assert vectors.read_text().startswith("// directed vectors for the behavioural array")
    icarus_done, verilator_done = (run(simulators[name], vectors) for name in ("icarus", "verilator"))
    assert icarus_done.returncode == 0 and verilator_done.returncode == 0
    rows = {int(row) for row in re.findall(r"Q row (\d+):", " ".join(DIRECTED[case]))}
    kept = [line for line in printed(icarus_done)
            if line.startswith("sense") or int(re.search(r"row (\d+)", line)[1]) in rows]
    assert kept == DIRECTED[case]
    untouched = [line for line in printed(icarus_done) if line.startswith("  Q row")
                 and int(re.search(r"row (\d+)", line)[1]) not in rows]
    assert all(line.endswith("x" * 16) for line in untouched)
    agree(printed(icarus_done), printed(verilator_done))


# start-up: inputs that change at the first instant

START_BENCH = ROOT / "tests" / "verilog" / "start_tb.v"


@pytest.fixture(scope="module")
def start_benches(tmp_path_factory):
    """{(simulator, style): command} of the start-up testbench; style 'declared' gives
    the inputs values where they are declared, 'assigned' only in the initial block.
    Verilator builds the declared style alone: with --x-initial 0 an undeclared input
    starts at 0, so the assigned style would make no event at time 0 there."""
    commands = {}
    for style, defines in (("declared", []), ("assigned", ["-DASSIGNED"])):
        folder = tmp_path_factory.mktemp(f"start_icarus_{style}")
        done = subprocess.run([tool("iverilog"), "-g2012", *defines, "-o", str(folder / "start_tb.vvp"),
                               str(START_BENCH), str(MODEL)], capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        commands["icarus", style] = [tool("vvp"), "-n", str(folder / "start_tb.vvp")]
    folder = tmp_path_factory.mktemp("start_verilator")
    flags = [flag if flag != "array_tb" else "start_tb" for flag in VERILATOR_FLAGS]
    done = subprocess.run([tool("verilator"), *flags, "-Mdir", str(folder), str(START_BENCH), str(MODEL)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and (folder / "Vstart_tb").is_file(), done.stdout[-3000:] + done.stderr[-3000:]
    commands["verilator", "declared"] = [str(folder / "Vstart_tb")]
    return commands


@pytest.mark.parametrize("start", [0, 1000])
@pytest.mark.parametrize("simulator, style", [("icarus", "declared"), ("icarus", "assigned"), ("verilator", "declared")])
def test_inputs_changed_at_the_first_instant(start_benches, simulator, style, start):
    """PRE_N falls and row 0 rises at the first instant (0 ps, or 1 ns for comparison);
    then the checkerboard, its inverse and walking ones are written and read, row 3 is
    read twice and row 7 is raised during precharge: 50 reads, none wrong."""
    done = subprocess.run([*start_benches[simulator, style], f"+start={start}"], capture_output=True, text=True)
    assert done.returncode == 0 and "start_tb: 50 reads, 0 wrong" in done.stdout, done.stdout[-2000:]


def test_start_bench_fails_on_a_planted_fault(tmp_path):
    """A write that ignores column 5 leaves that column X in every read."""
    model = patched(tmp_path, "verilog_write_column")
    out = tmp_path / "start_tb.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(out), str(START_BENCH), str(model)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([tool("vvp"), "-n", str(out), "+start=1000"], capture_output=True, text=True)
    assert done.returncode != 0 and "start_tb: 50 reads, 50 wrong" in done.stdout, done.stdout[-2000:]


# sizes and ports

def write_and_read(rows, cols):
    """Vectors that write row r with the bits of (r * 5 + c) % 3 == 0 and read every row."""
    lines = ["// write and read every row"]
    t = 0
    full = (1 << cols) - 1
    data = [sum(1 << c for c in range(cols) if (r * 5 + c) % 3 == 0) for r in range(rows)]
    width = (max(rows, cols) + 3) // 4
    for write in (True, False):
        for r in range(rows):
            d, db = (data[r], full ^ data[r]) if write else (0, 0)
            for pre, en, sense, wl in ((0, 0, 0, 0), (1, 0, 0, 0), (1, int(write), 0, 0), (1, int(write), 0, 1 << r),
                                       (1, int(write), 1, 1 << r), (1, int(write), 0, 0), (1, 0, 0, 0)):
                lines.append(f"{t} {pre} {en} {sense} {wl:0{width}x} {d:0{width}x} {db:0{width}x}")
                t += 100
    bits = [" ".join(str(data[r] >> c & 1) for c in range(cols)) for r in range(rows)]
    return "\n".join(lines) + "\n", "// expected\n" + "\n".join(bits) + "\n"


@pytest.mark.parametrize("rows, cols", [(4, 12), (32, 2)])
def test_other_sizes_with_power_pins(tmp_path, rows, cols):
    vectors, expected = write_and_read(rows, cols)
    (tmp_path / "v.vec").write_text(vectors)
    (tmp_path / "r.txt").write_text(expected)
    command = icarus(tmp_path / "build", rows=rows, cols=cols, defines=["USE_POWER_PINS"])
    done = run(command, tmp_path / "v.vec", tmp_path / "r.txt")
    assert done.returncode == 0 and f"reads: {rows} rows read, 0 bits wrong" in done.stdout, done.stdout[-1500:]


def test_ports_in_the_order_of_the_layout():
    """WL, BL, BLB, PRE_N, then VDD and VSS with USE_POWER_PINS, as the LEF of the 16x16
    lists its pins, with the LEF's directions."""
    lef = (ROOT / "views" / "lef" / "grotile_array_16x16_b10.lef").read_text()
    pins = re.findall(r"^  PIN (\S+)\n    DIRECTION (\w+) ;", lef, re.M)
    buses = []
    for name, direction in pins:
        base = name.split("[")[0]
        if not buses or buses[-1][0] != base:
            buses.append((base, direction.lower()))
    text = MODEL.read_text()
    header = text[text.index("module grotile_array #("):text.index(");\n")]
    ports = re.findall(r"^\s*(input|inout|output)\s+wire\s+(?:\[[^]]+\]\s+)?(\w+)", header, re.M)
    assert [(name, direction) for direction, name in ports] == buses
    assert header.index("`ifdef USE_POWER_PINS") < header.index("VDD")


# refused inputs

def field(line, index, value):
    parts = line.split()
    parts[index] = value
    return " ".join(parts)


# a change to the vector lines, and the line (from 1) that the testbench must refuse
GARBLED = {
    "letter in a field": (lambda lines: lines.__setitem__(20, field(lines[20], 4, "00q0")), 21),
    "field missing": (lambda lines: lines.__setitem__(20, " ".join(lines[20].split()[:5])), 21),
    "PRE_N of 2": (lambda lines: lines.__setitem__(20, field(lines[20], 1, "2")), 21),
    "time going back": (lambda lines: lines.insert(30, lines[20]), 31),
}


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
@pytest.mark.parametrize("change", sorted(GARBLED))
def test_garbled_vectors_fail(tmp_path, simulators, simulator, change):
    lines = (ROOT / "benches" / "pattern_walking.vec").read_text().splitlines()
    edit, refused = GARBLED[change]
    edit(lines)
    (tmp_path / "v.vec").write_text("\n".join(lines) + "\n")
    done = run(simulators[simulator], tmp_path / "v.vec", CASES / "pattern_reads_walking_ss.txt")
    assert done.returncode != 0 and f"line {refused} of" in done.stdout and "garbled or out of order" in done.stdout


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_missing_vectors_fail(tmp_path, simulators, simulator):
    done = run(simulators[simulator], tmp_path / "none.vec", CASES / "pattern_reads_walking_ss.txt")
    assert done.returncode != 0 and "cannot open" in done.stdout


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_garbled_or_short_reads_fail(tmp_path, simulators, simulator):
    lines = (CASES / "pattern_reads_walking_ss.txt").read_text().splitlines()
    lines[5] = lines[5].replace("0", "2", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "short.txt").write_text("\n".join(lines[:10]) + "\n")
    for name in ("garbled.txt", "short.txt"):
        done = run(simulators[simulator], ROOT / "benches" / "pattern_walking.vec", tmp_path / name)
        assert done.returncode != 0 and "reads: 16 rows read, 0 bits wrong" not in done.stdout, name


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_a_row_read_twice_fails(tmp_path, simulators, simulator):
    """The read of row 3 sensed a second time, in place of row 4's."""
    lines = (ROOT / "benches" / "pattern_walking.vec").read_text().splitlines()
    row4 = [i for i, line in enumerate(lines) if not line.startswith("//") and line.split()[4] == "0010"]
    for i in row4:
        parts = lines[i].split()
        parts[4] = "0008"
        lines[i] = " ".join(parts)
    (tmp_path / "v.vec").write_text("\n".join(lines) + "\n")
    done = run(simulators[simulator], tmp_path / "v.vec", CASES / "pattern_reads_walking_ss.txt")
    assert done.returncode != 0 and "no single new row" in done.stdout


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_a_wrong_fixture_bit_fails(tmp_path, simulators, simulator):
    """One bit of the transistor-level reads flipped, in either direction."""
    for old, new in (("1", "0"), ("0", "1")):
        lines = (CASES / "pattern_reads_walking_ss.txt").read_text().splitlines()
        lines[10] = lines[10].replace(old, new, 1)
        (tmp_path / "r.txt").write_text("\n".join(lines) + "\n")
        done = run(simulators[simulator], ROOT / "benches" / "pattern_walking.vec", tmp_path / "r.txt")
        assert done.returncode != 0 and "16 rows read, 1 bits wrong" in done.stdout
