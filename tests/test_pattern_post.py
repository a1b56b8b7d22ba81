"""Tests of the pattern benches' arithmetic, benches/pattern_post.py."""
import re
import subprocess
import sys
from pathlib import Path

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
    assert figures == {"errors": "0", "min_diff_mv": "500"}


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
