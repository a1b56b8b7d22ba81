"""Tests of the pattern benches' arithmetic, benches/pattern_post.py."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import measure  # noqa: E402
import pattern_post  # noqa: E402
import pattern_waves  # noqa: E402

POST = ROOT / "benches" / "pattern_post.py"


def post(pattern, folder):
    done = subprocess.run([sys.executable, str(POST), pattern, str(folder), "3.3"], capture_output=True, text=True)
    return done.returncode, dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)), done.stderr


def test_patterns_by_hand():
    """Checkerboard stores (r + c) mod 2, inverse its complement, walking a single 1 in
    row r at column r."""
    checker, inverse, walking = (pattern_post.PATTERNS[name] for name in ("checkerboard", "inverse", "walking"))
    assert [checker(0, c) for c in range(4)] == [0, 1, 0, 1] and [checker(1, c) for c in range(4)] == [1, 0, 1, 0]
    assert all(inverse(r, c) == 1 - checker(r, c) for r in range(16) for c in range(16))
    assert [walking(3, c) for c in range(5)] == [0, 0, 0, 1, 0] and sum(walking(r, c) for r in range(16) for c in range(16)) == 16


def deck_cycles(pattern):
    """({wordline: [cycles in which it is pulsed]}, {column: {cycle: BL value}}) of the deck
    that benches/pattern_deck.tcl wrote."""
    text = (ROOT / "benches" / f"pattern_{pattern}.spice").read_text()
    pulses, data = {}, {}
    for r in range(16):
        line = re.search(rf"^Vwl{r} wl{r} 0 pwl\((.*)\)$", text, re.M)[1]
        pulses[r] = [int(k) for k in re.findall(r"\{(\d+) \* t_cycle \+ t_wl\}", line)]
    for c in range(16):
        line = re.findall(r"\{[^}]*\}|\S+", re.search(rf"^Vd{c} d{c} 0 pwl\((.*)\)$", text, re.M)[1])
        values = {0: line[1]}
        for when, value in zip(line[0::2], line[1::2]):
            cycle = re.fullmatch(r"\{(\d+) \* t_cycle \+ t_fast\}", when)
            if cycle:
                values[int(cycle[1])] = value
        data[c] = values
    return pulses, data


@pytest.mark.parametrize("pattern", ["checkerboard", "inverse", "walking"])
def test_deck_drives_the_patterns_data(pattern):
    """Wordline r is pulsed three times, to start, to write and to read; in its write
    cycle BL of column c is driven to VDD exactly where the post script expects a 1."""
    pulses, data = deck_cycles(pattern)
    for r in range(16):
        assert len(pulses[r]) == 3, (pattern, r, pulses[r])
        write = pulses[r][1]
        for c in range(16):
            assert data[c][write] == ("{vdd}" if pattern_post.PATTERNS[pattern](r, c) else "0"), (pattern, r, c)


def written(pattern):
    """{(r, c): (bit written at the start, bit written by the pattern)}."""
    pulses, data = deck_cycles(pattern)
    return {(r, c): tuple(int(data[c][pulses[r][k]] == "{vdd}") for k in (0, 1)) for r in range(16) for c in range(16)}


@pytest.mark.parametrize("pattern", ["checkerboard", "inverse"])
def test_deck_starts_from_the_complement(pattern):
    assert all(start != bit for start, bit in written(pattern).values())


def test_every_cell_written_both_ways_and_read_after():
    """Across the decks every cell is written from 0 to 1 and from 1 to 0, each time
    followed by that deck's read of it."""
    ways = {cell: set() for cell in written("checkerboard")}
    for pattern in ("checkerboard", "inverse", "walking"):
        for cell, (start, bit) in written(pattern).items():
            if start != bit:
                ways[cell].add((start, bit))
    assert all(found == {(0, 1), (1, 0)} for found in ways.values())


def test_signed_differential_either_bit():
    """A 1 discharges BLB, a 0 discharges BL: the signed differential is positive when
    the right bitline fell, in mV."""
    assert pattern_post.signed_mv(1, 3.3, 3.0) == pytest.approx(300.0)
    assert pattern_post.signed_mv(0, 3.3, 3.0) == pytest.approx(-300.0)
    assert pattern_post.signed_mv(0, 3.0, 3.3) == pytest.approx(300.0)


def test_clean_run(tmp_path):
    pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["checkerboard"], swing=0.5)
    code, figures, err = post("checkerboard", tmp_path)
    assert code == 0, err
    assert figures == {"errors": "0", "min_diff_mv": "500", "line_high_v": "3.3", "line_low_v": "2.8"}


@pytest.mark.parametrize("volts, errors", [(0.0999, 1), (0.1001, 0)])
def test_margin_just_either_side_of_100_mv(tmp_path, volts, errors):
    pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["inverse"], small=((7, 9), volts))
    code, figures, _ = post("inverse", tmp_path)
    assert code == 0 and int(figures["errors"]) == errors
    assert float(figures["min_diff_mv"]) == pytest.approx(1000 * volts)


@pytest.mark.parametrize("cells", [((2, 3), (11, 12)), ((11, 12), (2, 3))])
def test_least_differential_either_order(tmp_path, cells):
    """Two small reads, 150 and 120 mV, in either order of rows: the least is 120 mV."""
    first, second = cells
    path = tmp_path / "pattern_waves.txt"
    pattern_waves.write(path, pattern_post.PATTERNS["walking"], small=(first, 0.15))
    block = measure.read_blocks(path)[0]
    sensed = pattern_post.reads(block, 3.3, 2e-9)
    bl, blb = sensed[second]
    bit = pattern_post.PATTERNS["walking"](*second)
    sensed[second] = (bl, 3.3 - 0.12) if bit else (3.3 - 0.12, blb)
    errors, least = pattern_post.figures("walking", sensed)
    assert errors == 0 and least == pytest.approx(120.0)


def test_wrong_bit_shows_negative(tmp_path):
    pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["checkerboard"], wrong=[(5, 7)])
    code, figures, _ = post("checkerboard", tmp_path)
    assert code == 0 and figures["errors"] == "1" and float(figures["min_diff_mv"]) == pytest.approx(-500.0)


def test_row_never_read_fails_every_bit(tmp_path):
    pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["checkerboard"], missing_row=4)
    code, figures, _ = post("checkerboard", tmp_path)
    assert code == 0 and figures["errors"] == "16" and float(figures["min_diff_mv"]) <= measure.FAIL_MIN


def test_missing_file_fails(tmp_path):
    code, figures, err = post("checkerboard", tmp_path)
    assert code == 1 and not figures and "cannot measure" in err


def test_cut_short_file_fails(tmp_path):
    """Waves that stop in the last read cycle, before its sense instant."""
    pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["checkerboard"], end=32 * 5e-9 + 3e-9)
    code, figures, err = post("checkerboard", tmp_path)
    assert code == 1 and not figures and "before row 15" in err


def test_garbled_file_fails(tmp_path):
    path = pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["checkerboard"])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = post("checkerboard", tmp_path)
    assert code == 1 and not figures and "cannot measure" in err


def test_unknown_pattern_fails(tmp_path):
    pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["checkerboard"])
    code, figures, err = post("nokit", tmp_path)
    assert code == 1 and not figures


def read_file(folder):
    """The bits of pattern_reads.txt, {(row, col): bit}, after its two comment lines."""
    lines = (folder / "pattern_reads.txt").read_text().splitlines()
    assert lines[0].startswith("// bits read by the pattern bench") and lines[1].startswith("//") and len(lines) == 18
    return {(r, c): bit for r, line in enumerate(lines[2:]) for c, bit in enumerate(line.split())}


@pytest.mark.parametrize("pattern", ["checkerboard", "walking"])
def test_reads_file_holds_the_pattern(tmp_path, pattern):
    pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS[pattern])
    code, _, err = post(pattern, tmp_path)
    assert code == 0, err
    assert read_file(tmp_path) == {(r, c): str(pattern_post.PATTERNS[pattern](r, c)) for r in range(16) for c in range(16)}


def test_reads_file_shows_a_wrong_bit_as_read(tmp_path):
    pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["checkerboard"], wrong=[(5, 7), (6, 7)])
    code, _, _ = post("checkerboard", tmp_path)
    bits = read_file(tmp_path)
    assert code == 0 and bits[5, 7] == "1" and bits[6, 7] == "0" and bits[5, 6] == "1"


def test_reads_file_row_never_read_is_x(tmp_path):
    pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["inverse"], missing_row=4)
    code, _, _ = post("inverse", tmp_path)
    bits = read_file(tmp_path)
    assert code == 0 and all(bits[4, c] == "x" for c in range(16)) and bits[3, 0] == "0" and bits[5, 0] == "0"


@pytest.mark.parametrize("volts, bit", [(0.0, "x"), (0.001, "1"), (-0.001, "0")])
def test_read_bit_by_the_sign_of_the_differential(volts, bit):
    """A stored 1 whose BL lies volts above BLB reads 1 above 0 V, 0 below, x at exactly 0."""
    sensed = {(r, c): (3.3, 3.3) for r in range(16) for c in range(16)}
    sensed[0, 0] = (3.0 + volts, 3.0)
    rows = pattern_post.read_bits("walking", sensed)
    assert rows[0][0] == bit


def test_read_bits_refuses_a_missing_cell():
    sensed = {(r, c): (3.3, 0.0) for r in range(16) for c in range(16)}
    del sensed[9, 3]
    with pytest.raises(measure.MeasureError, match="row 9, column 3"):
        pattern_post.read_bits("walking", sensed)


def test_no_reads_file_when_the_waves_fail(tmp_path):
    code, _, _ = post("checkerboard", tmp_path)
    assert code == 1 and not (tmp_path / "pattern_reads.txt").exists()


def generate(folder, stimulus=None):
    """Run a copy of benches/pattern_deck.tcl in folder, with stimulus.spice as given."""
    shutil.copy(ROOT / "benches" / "pattern_deck.tcl", folder)
    text = (ROOT / "benches" / "stimulus.spice").read_text()
    (folder / "stimulus.spice").write_text(stimulus(text) if stimulus else text)
    return subprocess.run(["tclsh", str(folder / "pattern_deck.tcl")], capture_output=True, text=True)


def test_committed_decks_and_vectors_are_the_generators(tmp_path):
    done = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    for pattern in ("checkerboard", "inverse", "walking"):
        for suffix in ("spice", "vec"):
            name = f"pattern_{pattern}.{suffix}"
            assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def vectors(pattern):
    """[(time_ps, pre_n, en, sense, wl, d, db)] of a committed vector file."""
    lines = (ROOT / "benches" / f"pattern_{pattern}.vec").read_text().splitlines()
    assert lines[0].startswith("// grotile pattern vectors") and "pattern_deck.tcl" in lines[0]
    rows = []
    for line in lines:
        if not line.startswith("//"):
            t, pre, en, sense, wl, d, db = line.split()
            rows.append((int(t), int(pre), int(en), int(sense), int(wl, 16), int(d, 16), int(db, 16)))
    return rows


@pytest.mark.parametrize("pattern", ["checkerboard", "inverse", "walking"])
def test_vectors_follow_the_deck(pattern):
    """Every wordline rises in the cycles in which the deck pulses it, 378 ps after PRE_N
    rises and 191 ps after the drivers are enabled in a write (midpoints); in that cycle d holds the
    deck's BL data and db its complement; a read (drivers off) is sensed 2 ns later on
    one row; PRE_N is low exactly when no wordline is high."""
    pulses, data = deck_cycles(pattern)
    rows = vectors(pattern)
    lead = 1 if pattern == "walking" else 2
    rises, previous = {}, rows[0]
    for row in rows[1:]:
        t, pre, en, sense, wl, d, db = row
        assert not (wl and not pre), (pattern, t)
        assert (d & db) == 0 and (not en or (d | db) == 0xFFFF), (pattern, t)
        for r in range(16):
            if wl >> r & 1 and not previous[4] >> r & 1:
                cycle, offset = divmod(t, 5000)
                assert offset == 2540 and en == (cycle < lead + 16), (pattern, t)
                rises.setdefault(r, []).append(cycle)
                if en:
                    assert all((d >> c & 1) == (data[c][cycle] == "{vdd}") for c in range(16)), (pattern, t)
        previous = row
    assert rises == pulses
    senses = [row for row in rows if row[3]]
    reads = [row for row in senses if not row[2]]
    assert len(reads) == 16 and all(row[0] % 5000 == 4540 and bin(row[4]).count("1") == 1 for row in reads)
    assert [row[4].bit_length() - 1 for row in reads] == list(range(16))


@pytest.mark.parametrize("t_read, refused", [("2.039n", False), ("2.04n", True), ("2.1n", True), ("2.3n", True)])
def test_generator_refuses_a_sense_on_an_edge(tmp_path, t_read, refused):
    """The wordline rises through VDD/2 2540 ps into the cycle and starts to fall at 4580 ps:
    a t_read of 2.04 ns or more puts the sense instant on its fall (2.1 ns before its
    midpoint, which the vectors alone would not refuse)."""
    done = generate(tmp_path, lambda text: text.replace(".param t_read=2n", f".param t_read={t_read}"))
    assert (done.returncode != 0) is refused, done.stderr
    assert ("falls on the wordline's fall" in done.stderr) is refused
    assert (tmp_path / "pattern_checkerboard.spice").exists() is not refused


def test_generator_refuses_a_missing_time(tmp_path):
    done = generate(tmp_path, lambda text: text.replace(".param t_fast=100p\n", ""))
    assert done.returncode != 0 and not (tmp_path / "pattern_checkerboard.vec").exists()


# the lines' extremes

def lines_block(size=2, **changed):
    """Waves of size columns at VDD over four instants, with {name: (index, volts)} changed."""
    block = {"time": np.array([0.0, 1e-9, 2e-9, 3e-9])}
    for side in ("bl", "blb"):
        for col in range(size):
            block[f"v({side}{col})"] = np.full(4, 3.3)
    for name, (index, volts) in changed.items():
        block[name][index] = volts
    return block


@pytest.mark.parametrize("first, second", [("v(bl0)", "v(blb1)"), ("v(blb1)", "v(bl0)")])
def test_extremes_either_line(first, second):
    """A line at 3.55 V and another at 3.52 V, then -0.12 V and -0.15 V, in either order."""
    block = lines_block(**{first: (1, 3.55)})
    block[second][2] = 3.52
    block[first][3], block[second][0] = -0.12, -0.15
    assert pattern_post.extremes(block, size=2) == (pytest.approx(3.55), pytest.approx(-0.15))


def test_extremes_refuse_a_missing_line():
    block = lines_block()
    del block["v(blb1)"]
    with pytest.raises(measure.MeasureError, match="blb1"):
        pattern_post.extremes(block, size=2)


def test_extremes_refuse_a_wave_that_is_not_finite():
    with pytest.raises(measure.MeasureError, match="not finite"):
        pattern_post.extremes(lines_block(**{"v(bl1)": (2, float("nan"))}), size=2)


def test_extremes_in_the_post_scripts_figures(tmp_path):
    path = pattern_waves.write(tmp_path / "pattern_waves.txt", pattern_post.PATTERNS["checkerboard"], swing=0.5)
    text = path.read_text().splitlines()
    names = text[0].split()
    row = text[5].split()
    row[names.index("v(blb9)")] = "3.612000e+00"
    row[names.index("v(bl4)")] = "-2.210000e-01"
    text[5] = " ".join(row)
    path.write_text("\n".join(text) + "\n")
    code, figures, err = post("checkerboard", tmp_path)
    assert code == 0, err
    assert (figures["line_high_v"], figures["line_low_v"]) == ("3.612", "-0.221")


# an unselected cell's node while its bitline lies below 0 V

def cells_block(size=2):
    """One column pair of size rows over five instants: every wordline low, Q of row r
    at VDD for odd r, else 0, QB its complement, the lines at VDD."""
    block = lines_block(size)
    block["time"] = np.arange(5) * 1e-9
    for name in list(block):
        if name != "time":
            block[name] = np.full(5, 3.3)
    for row in range(size):
        block[f"v(wl{row})"] = np.zeros(5)
        for col in range(size):
            q = 3.3 if row % 2 else 0.0
            block[f"v(xa.q_r{row}_c{col})"] = np.full(5, q)
            block[f"v(xa.qb_r{row}_c{col})"] = np.full(5, 3.3 - q)
    return block


def test_disturbance_counts_only_while_the_line_is_below_0_v():
    """BL0 dips at instant 2: Q of row 1 (a 1) falls by 40 mV then, and by 90 mV at
    instant 3 when BL0 is back above 0 V, which does not count."""
    block = cells_block()
    block["v(bl0)"][2] = -0.2
    block["v(xa.q_r1_c0)"][2:4] = [3.26, 3.21]
    found = pattern_post.disturbance(block, 3.3, size=2)
    assert found["high"][0] == pytest.approx(0.04) and found["high"][1:] == (1, 0, pytest.approx(2e-9))
    assert found["low"] == (0.0, -1, -1, 0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_disturbance_takes_the_worst_node_either_order(order):
    """Two cells that hold 0 on BLB rise by 15 and 25 mV, in either order of columns."""
    block = cells_block()
    for col, volts in zip((0, 1) if order == 0 else (1, 0), (0.015, 0.025)):
        block[f"v(blb{col})"][3] = -0.3
        block[f"v(xa.qb_r1_c{col})"][3] = volts
    found = pattern_post.disturbance(block, 3.3, size=2)
    assert found["low"][0] == pytest.approx(0.025) and found["low"][1:3] == (1, 1 if order == 0 else 0)


def test_disturbance_skips_the_selected_row():
    """Row 1's wordline is high while BL0 dips: its node is being written, not disturbed."""
    block = cells_block()
    block["v(bl0)"][2] = -0.2
    block["v(wl1)"][2] = 3.3
    block["v(xa.q_r1_c0)"][2] = 2.0
    assert pattern_post.disturbance(block, 3.3, size=2)["high"] == (0.0, -1, -1, 0.0)


def test_disturbance_skips_a_wordline_that_falls_during_the_dip():
    """WL1 is still high when BL0 goes below 0 V at instant 1 and low at instant 2: row 1 was
    selected in that dip, so its node's 300 mV at instant 2 does not count."""
    block = cells_block()
    block["v(bl0)"][1:3] = [-0.1, -0.25]
    block["v(wl1)"][1] = 1.0
    block["v(xa.q_r1_c0)"][2] = 3.0
    assert pattern_post.disturbance(block, 3.3, size=2)["high"] == (0.0, -1, -1, 0.0)


def test_disturbance_refuses_a_missing_node():
    block = cells_block()
    block["v(bl1)"][1] = -0.1
    del block["v(xa.q_r0_c1)"]
    with pytest.raises(measure.MeasureError, match="q_r0_c1"):
        pattern_post.disturbance(block, 3.3, size=2)


def test_line_extremes_probe_reads_a_lone_pair_and_refuses_no_lines(tmp_path):
    """The timer's slice names its pair v(bl), v(blb); waves with no bitline fail."""
    probe = ROOT / "benches" / "probes" / "line_extremes.py"
    slice_waves = tmp_path / "slice.txt"
    slice_waves.write_text("time v(pre_n) v(bl) v(blb)\n0 3.3 0 3.3\n1e-9 0 3.52 3.31\n2e-9 3.3 3.3 3.3\n")
    done = subprocess.run([sys.executable, str(probe), str(slice_waves)], capture_output=True, text=True)
    assert done.returncode == 0 and "line_high_v = 3.5200, line_low_v = 0.0000" in done.stdout, done.stderr
    bare = tmp_path / "bare.txt"
    bare.write_text("time v(pre_n)\n0 3.3\n1e-9 0\n")
    done = subprocess.run([sys.executable, str(probe), str(bare)], capture_output=True, text=True)
    assert done.returncode == 1 and "no bitline" in done.stderr
