"""Data files of the sense bench (as its deck writes them) with known figures, for the post script's tests."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

VDD = 3.3
STOP = 5.1e-9
SAE_RISES = (1.1e-9, 3.4e-9)   # SAE crosses VDD/2 50 ps after these
SAE_FALLS = (2.1e-9, 4.9e-9)
EDGE = 0.1e-9
LOW, HIGH = 0.01, 3.29


def search(offset, ends=(LOW, HIGH), halvings=8, first=LOW):
    """The search's rows for an amplifier whose DOUT rises for trials above offset (V)."""
    rows = [(-0.128, first, LOW if -0.128 <= offset else HIGH), (0.128, first, LOW if 0.128 <= offset else HIGH)]
    rows[0] = (rows[0][0], first, ends[0] if rows[0][2] == LOW else rows[0][2])
    rows[1] = (rows[1][0], first, ends[1] if rows[1][2] == HIGH else rows[1][2])
    low, high = -0.128, 0.128
    for _ in range(halvings):
        middle = (low + high) / 2
        read = middle > offset
        rows.append((middle, first, HIGH if read else LOW))
        low, high = (low, middle) if read else (middle, high)
    return {"trial": np.array([r[0] for r in rows]), "first": np.array([r[1] for r in rows]),
            "second": np.array([r[2] for r in rows])}


def sae(time):
    wave = np.zeros_like(time)
    for rise, fall in zip(SAE_RISES, SAE_FALLS):
        wave = np.maximum(wave, np.interp(time, [rise, rise + EDGE, fall, fall + EDGE], [0, VDD, VDD, 0],
                                          left=0, right=0))
    return wave


def kick_wave(split=0.1, moves=(0.03, 0.02), decision=0.5e-9, end=STOP, settle=None):
    """A kickback run: the second firing with BL - BLB = split at SAE; the lines move by
    moves (BL, BLB) at most between SAE crossing VDD/2 and DOUT settling; DOUT crosses
    VDD/2 decision after SAE does and settles 20 ps later (or never, with settle=False,
    or stays on its old rail, with settle="wrong")."""
    time = np.arange(0.0, end + 1e-13, 5e-12)
    start = SAE_RISES[1] + EDGE / 2
    rising = split > 0
    bl0, blb0 = (VDD, VDD - split) if rising else (VDD + split, VDD)
    bump = np.interp(time, [start, start + decision, start + decision + 0.2e-9], [0, 1, 0], left=0, right=0)
    bl = bl0 + moves[0] * bump
    blb = blb0 - moves[1] * bump
    old, new = (0.0, VDD) if rising else (VDD, 0.0)
    cross = start + decision
    if settle == "wrong":
        # the amplifier reads the other value: DOUT stays where it was
        dout = np.full_like(time, old)
    elif settle is False:
        # stuck 0.2 V past VDD/2
        stuck = VDD / 2 + (0.2 if rising else -0.2)
        dout = np.interp(time, [0, start, cross, cross + 0.02e-9], [old, old, VDD / 2, stuck])
    else:
        # a straight edge of 40 ps through VDD/2 at cross
        dout = np.interp(time, [0, cross - 0.02e-9, cross + 0.02e-9], [old, old, new])
    return {"time": time, "v(bl)": bl, "v(blb)": blb, "v(sae)": sae(time), "v(dout)": dout}


def standby(currents=(90e-12, 80e-12), douts=(VDD, 1e-8)):
    return [{"x1.s": np.array([VDD]), "i(vss)": np.array([current]), "i(vdd)": np.array([-current]),
             "v(dout)": np.array([dout])} for current, dout in zip(currents, douts)]


def write(folder, offset=0.0025, searched=None, kicks=None, idle=None, stop="tran 5.1E-09\n", skip=()):
    """Write the four files; offset in V sets the search, kicks the two kickback waves
    and idle the two standby points; files named in skip are not written."""
    folder = Path(folder)
    files = {
        "sense_offset.txt": [searched if searched is not None else search(offset)],
        "sense_kick.txt": kicks if kicks is not None else [kick_wave(0.1), kick_wave(-0.1)],
        "sense_standby.txt": idle if idle is not None else standby(),
    }
    for name, blocks in files.items():
        if name not in skip:
            measure.write_blocks(folder / name, blocks)
    if "sense_stop.txt" not in skip:
        (folder / "sense_stop.txt").write_text(stop)
