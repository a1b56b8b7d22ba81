"""The timer benches' time step: the slice's slack at the deck's maximum step against a fifth of it."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice_run  # noqa: E402
import timer_post  # noqa: E402

SLICE = ROOT / "benches" / "timer.spice"
TILE = ROOT / "benches" / "timer_tile.spice"
VDD = 3.3
TOLERANCE_PS = 2.0
TRAN = re.compile(r"^\.tran (\S+) (\{t_end\}) 0 (\S+)$", re.M)
PICOSECONDS = re.compile(r"(\d+(?:\.\d+)?)p")


def max_step_ps(text):
    """The maximum time step of the deck's one .tran line, in ps; ValueError unless there
    is exactly one, with its step in ps."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines '.tran STEP {{t_end}} 0 MAX', not 1")
    match = PICOSECONDS.fullmatch(found[0][2])
    if not match or float(match[1]) <= 0:
        raise ValueError(f"a maximum step that is not a positive number of ps: {found[0][2]!r}")
    return float(match[1])


def with_max_step(text, step_ps):
    max_step_ps(text)
    return TRAN.sub(lambda m: f".tran {m[1]} {m[2]} 0 {step_ps:g}p", text)


def agrees(slack_ps, finer_ps, tolerance=TOLERANCE_PS):
    return abs(slack_ps - finer_ps) <= tolerance


@pytest.fixture(scope="module")
def netlists():
    cells = sorted({line.split()[-1] for line in SLICE.read_text().splitlines() if re.match(r"^X\w+ ", line)})
    return list(spice_run.extracted("signoff/grotile_periphery.toml", cells).values())


def test_slice_slack_at_the_deck_step_against_a_fifth(netlists, tmp_path):
    """ff devices without mismatch, the kit's typical R and C, 85 degC, 3.3 V: the slack
    at the deck's step within TOLERANCE_PS of the slack at a fifth of it. PRE_N dips below
    0 V ahead of its rise and stalls the lines at about VDD - 10 mV for tens of ps, and a
    coarse step misses where they cross the level."""
    body = spice_run.deck_body(SLICE)
    step = max_step_ps(body)
    slack = {}
    for name, step_ps in (("deck", step), ("fifth", step / 5)):
        folder = tmp_path / name
        spice_run.run(with_max_step(body, step_ps), folder, "ff", vdd=VDD, includes=netlists)
        slack[name] = timer_post.run_figures(folder, VDD)["slack_ps"]
    print(f"ff: slack {slack['deck']:.1f} ps at a {step:g} ps step, {slack['fifth']:.1f} ps at {step / 5:g} ps")
    assert agrees(slack["deck"], slack["fifth"]), slack


def test_tile_deck_has_the_slice_step():
    assert max_step_ps(TILE.read_text()) == max_step_ps(SLICE.read_text())


# the check's own cases

def test_max_step_is_read():
    assert max_step_ps(".tran 10p {t_end} 0 50p\n") == 50.0
    assert max_step_ps("* x\n.tran 10p {t_end} 0 2.5p\n.end\n") == 2.5


@pytest.mark.parametrize("text", ["", ".tran 10p {t_end} 0 50p\n.tran 10p {t_end} 0 50p\n",
                                  ".tran 10p {t_end} 0 50n\n", ".tran 10p {t_end} 0 0p\n", ".tran 10p {t_end}\n"])
def test_max_step_fails_unless_one_in_ps(text):
    with pytest.raises(ValueError):
        max_step_ps(text)


def test_max_step_is_replaced():
    assert with_max_step("a\n.tran 10p {t_end} 0 50p\nb\n", 10) == "a\n.tran 10p {t_end} 0 10p\nb\n"


@pytest.mark.parametrize("slack, finer", [(140.0, 142.0), (142.0, 140.0)])
def test_agreement_at_the_tolerance(slack, finer):
    assert agrees(slack, finer)


@pytest.mark.parametrize("slack, finer", [(140.0, 142.01), (142.01, 140.0)])
def test_agreement_just_past_the_tolerance(slack, finer):
    assert not agrees(slack, finer)


def test_deck_body_drops_title_and_cpu_line():
    body = spice_run.deck_body(SLICE)
    assert not body.startswith("* grotile timer bench") and "cpu_time.sh" not in body
    assert f'.include "{ROOT / "benches" / "stimulus.spice"}"' in body


def test_extraction_of_an_unknown_cell_fails():
    with pytest.raises(spice_run.RunError):
        spice_run.extracted("signoff/grotile_periphery.toml", ["grotile_nocell"])
