"""Tests of the sense amplifier's layout: its bitlines, its symmetry, its taps, its fault patches and its generator's limits."""
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
from layout import labelled_nets  # noqa: E402

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
GDS = ROOT / "build" / "gds" / "grotile_sense.gds"
LEF = ROOT / "views" / "lef" / "grotile_sense.lef"
STRAP = 0.92


def rects(lef, pin, layer):
    """The rectangles of a pin on a layer in a LEF file, as (x0, y0, x1, y1)."""
    body = Path(lef).read_text().split(f"PIN {pin}\n", 1)[1].split(f"END {pin}", 1)[0]
    parts = re.split(r"LAYER (\w+) ;", body)
    found = []
    for name, shapes in zip(parts[1::2], parts[2::2]):
        if name == layer:
            found += [tuple(float(v) for v in r) for r in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", shapes)]
    return found


def lef_size(lef):
    w, h = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", Path(lef).read_text()).groups()
    return float(w), float(h)


@pytest.mark.parametrize("pin", ["BL", "BLB"])
def test_sense_bitlines_on_the_column_tracks(pin):
    """Each bitline reaches the top edge on metal2 exactly over the tiled column's track:
    the bitcell's, one strap to the right."""
    width, height = lef_size(LEF)
    assert width == pytest.approx(STRAP + lef_size(ROOT / "views" / "lef" / "grotile_bitcell_b10.lef")[0])
    (x0, _, x1, _), = rects(ROOT / "views" / "lef" / "grotile_bitcell_b10.lef", pin, "met2")
    top = [(r[0], r[2]) for r in rects(LEF, pin, "met2") if r[3] == pytest.approx(height)]
    assert top == [(pytest.approx(x0 + STRAP), pytest.approx(x1 + STRAP))], f"{pin}: {top}"


def test_sense_blb_runs_on_the_mirror_image_of_bl_over_the_latch():
    """BLB's metal1 from its pass device is BL's mirror image, and its metal2 rises from
    there on BL's mirror image before it turns out to its own track."""
    width, _ = lef_size(LEF)
    (bl1,), (blb1,) = rects(LEF, "BL", "met1"), rects(LEF, "BLB", "met1")
    assert (blb1[0], blb1[2]) == (pytest.approx(width - bl1[2]), pytest.approx(width - bl1[0]))
    (bl2,) = rects(LEF, "BL", "met2")
    rising = [r for r in rects(LEF, "BLB", "met2") if r[1] == pytest.approx(bl2[1])]
    assert [(r[0], r[2]) for r in rising] == [(pytest.approx(width - bl2[2]), pytest.approx(width - bl2[0]))], rising


def test_sense_devices_are_mirror_images():
    """Wells, diffusion, taps, their contacts and the gates are mirror images about the
    centre line, so that S and SB see the same devices (the gates' contacts are not)."""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("grotile_sense")
    width = round(lef_size(LEF)[0] / layout.dbu)
    mirror = db.Trans(db.Trans.M90, db.Vector(width, 0))

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()

    diff, tap = region((65, 20)), region((65, 44))
    layers = {"nwell": region((64, 20)), "diff": diff, "tap": tap, "contacts": region((66, 44)) & (diff + tap),
              "gate": region((66, 20)) & diff}
    for name, shapes in layers.items():
        assert not shapes.is_empty(), name
        odd = shapes ^ shapes.transformed(mirror)
        assert odd.is_empty(), f"{name}: {odd.count()} pieces differ from their mirror image, the first at {odd.bbox()}"


@pytest.mark.parametrize("distance, missing", [(5.0, False), (4.55, True)])
def test_sense_taps_within_the_tap_distance(distance, missing):
    """The ring check finds every diffusion within 5 um of its tap and the farthest (4.60 um,
    the top of the sense pfets' row) past 4.55 um; it reports the ring open, since the cell
    has none, and nothing else."""
    done = subprocess.run([sys.executable, str(ROOT / "checks" / "ring_taps.py"), str(GDS), "grotile_sense",
                           "--tap-distance", str(distance)], cwd=ROOT / "checks", capture_output=True, text=True)
    lines = done.stdout.splitlines()
    assert done.returncode == 1 and any(line.startswith("ring open") for line in lines), done.stdout
    assert any(line.startswith("tap missing") for line in lines) == missing, done.stdout
    assert all(line.startswith(("ring open", "tap missing")) for line in lines), done.stdout


def build(call, out):
    env = dict(os.environ, GROTILE_CELL="grotile_sense", GROTILE_GEN="sense.tcl", GROTILE_CALL=call, GROTILE_OUT=str(out))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "gen" / "build.tcl")],
                          cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("call, says", [
    ("sense_draw tap_distance 4.595", "4.600 um from its tap, over 4.595"),
    ("sense_draw w_mnsn 0.415", "w_mnsn 0.415 is under the model's 0.42 um"),
    ("sense_draw w_mpr 0.83", "w_mpr 0.83 gives fingers under the model's 0.42 um"),
    ("sense_draw l_mnr 0.495", "l_mnr 0.495 is under the thick-oxide minimum"),
    ("sense_draw l_hold_n 0.495", "l_hold_n 0.495 is under the thick-oxide minimum"),
    ("sense_draw l_hold_p 0.495", "l_hold_p 0.495 is under the thick-oxide minimum"),
    ("sense_draw l_hold_n 1.32", "l_hold_n 1.32 runs the hold row past the cell's side"),
    ("sense_draw gap_latch 0.98", "gap_latch holds no two contact rows"),
    ("sense_draw gap_out 0.82", "gap_out holds no contact row"),
    ("sense_draw mn1_half 2", "mn1_half is 0 or 1, not 2"),
    ("sense_draw iso_gate VDD", "iso_gate is SAE or VSS, not VDD"),
    ("sense_draw sae_y 0.46", "no room for the crossing's shields"),
])
def test_sense_generator_refuses_a_plan_it_cannot_draw(tmp_path, call, says):
    done = build(call, tmp_path)
    assert done.returncode != 0 and says in done.stdout + done.stderr, done.stdout[-1500:] + done.stderr[-500:]
    assert not (tmp_path / "gds" / "grotile_sense.gds").exists()


@pytest.mark.parametrize("call", ["sense_draw tap_distance 4.6", "sense_draw sae_y 0.465", "sense_draw l_hold_n 1.315"])
def test_sense_generator_draws_at_its_limits(tmp_path, call):
    """The plan's farthest diffusion lies 4.60 um from its tap: a tap distance of 4.6 draws.
    With SAE's line 0.465 um over the latch's p-diffusion the shield under it still holds
    its contacts to VDD. The hold nfets at L=1.315 still leave the hold row inside the
    cell's sides. Each draws clean (the build keeps no layout with a Magic DRC error)."""
    done = build(call, tmp_path)
    assert done.returncode == 0 and (tmp_path / "gds" / "grotile_sense.gds").is_file(), done.stdout[-1500:]


def traced(gds):
    """The layout, its top cell, its nets traced from diffusion to metal2, the traced
    layers, {label: [net under each such label]} and the gates (poly over diffusion)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("grotile_sense")
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    tracer.threads = 1

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    diff, tap, poly = region((65, 20)), region((65, 44)), region((66, 20))
    layers = {"sd": diff - poly, "tap": tap, "poly": poly, "licon": region((66, 44)), "li": region((67, 20)),
              "mcon": region((67, 44)), "met1": region((68, 20)), "via1": region((68, 44)), "met2": region((69, 20))}
    for name, shapes in layers.items():
        tracer.register(shapes, name)
        tracer.connect(shapes)
    names = list(layers)
    for a, b in [("sd", "licon"), ("tap", "licon"), ("poly", "licon")] + list(zip(names[3:], names[4:])):
        tracer.connect(layers[a], layers[b])
    tracer.extract_netlist()
    nets = labelled_nets(layout, top, tracer, {"li": layers["li"], "met1": layers["met1"], "met2": layers["met2"]})
    return layout, top, tracer, layers, nets, (poly & diff).merged()


def gates_by_net(gds):
    """{label: number of gates (poly over diffusion) whose poly lies on the labelled net}."""
    _, _, tracer, layers, nets, gates = traced(gds)
    ids = {label: {net.cluster_id for net in found if net is not None} for label, found in nets.items()}
    counts = {label: 0 for label in ids}
    for gate in gates.each():
        net = tracer.probe_net(layers["poly"], gate.bbox().center())
        for label, clusters in ids.items():
            counts[label] += net is not None and net.cluster_id in clusters
    return counts


def unmirrored_wiring(gds):
    """The pieces of S's poly, contacts, li1, metal1 and metal2 that SB's mirror image
    does not cover, and the reverse, as um boxes; and the latch's gap (the top of S's
    n-diffusion, the bottom of its p-diffusion)."""
    layout, _, tracer, layers, nets, _ = traced(gds)
    (s,), (sb,) = nets["S"], nets["SB"]
    assert s is not None and sb is not None and s.cluster_id != sb.cluster_id
    mirror = db.Trans(db.Trans.M90, db.Vector(round(lef_size(LEF)[0] / layout.dbu), 0))
    pieces = []
    for name in ["poly", "licon", "li", "mcon", "met1", "via1", "met2"]:
        odd = tracer.shapes_of_net(s, layers[name], True) ^ tracer.shapes_of_net(sb, layers[name], True).transformed(mirror)
        pieces += [(name, piece.bbox().to_dtype(layout.dbu)) for piece in odd.merged().each()]
    drains = sorted((box.bbox().to_dtype(layout.dbu) for box in tracer.shapes_of_net(s, layers["sd"], True).merged().each()),
                    key=lambda box: box.bottom)
    return pieces, (drains[0].top, drains[-1].bottom)


def test_sense_wiring_of_s_and_sb_is_mirrored_but_at_the_crossing():
    """S's wiring is SB's mirror image except where the two cross (S on li1 under SB's
    metal1): the pieces that differ lie in the latch's gap within 1 um of the centre line."""
    pieces, (y0, y1) = unmirrored_wiring(GDS)
    centre = lef_size(LEF)[0] / 2
    assert pieces, "no crossing found"
    outside = [(name, box) for name, box in pieces
               if box.left < centre - 1.0 or box.right > centre + 1.0 or box.bottom < y0 or box.top > y1]
    assert not outside, outside


def test_sense_half_width_patch_breaks_the_mirror_image(tmp_path):
    """The half-width patch moves SB's contact onto MN1's outer finger: the check finds
    pieces outside the crossing's window."""
    done = build("sense_draw mn1_half 1", tmp_path)
    assert done.returncode == 0, done.stdout[-1500:] + done.stderr[-500:]
    pieces, (y0, y1) = unmirrored_wiring(tmp_path / "gds" / "grotile_sense.gds")
    centre = lef_size(LEF)[0] / 2
    assert any(box.left < centre - 1.0 or box.bottom < y0 for _, box in pieces), pieces


@pytest.mark.parametrize("call, expected", [
    (None, {"T": 0, "SB": 5, "SAE": 6, "VSS": 0}),
    ("sense_draw mn1_half 1", {"T": 1, "SB": 4, "SAE": 6, "VSS": 0}),
    ("sense_draw iso_gate VSS", {"T": 0, "SB": 5, "SAE": 4, "VSS": 2}),
])
def test_sense_fault_patches_move_the_gates(tmp_path, call, expected):
    """The half-width patch turns one of MN1's two fingers off with its gate on T; the
    isolation patch puts MPA's and MPB's gates on VSS. Each draws clean (the build keeps
    no layout with a Magic DRC error); the gates are counted on the traced nets (SB: MN1's
    two fingers, MP1, MPSB, MNSB; SAE: MPA, MPB, MPT's and MNT's two fingers)."""
    gds = GDS
    if call:
        done = build(call, tmp_path)
        gds = tmp_path / "gds" / "grotile_sense.gds"
        assert done.returncode == 0 and gds.is_file(), done.stdout[-1500:] + done.stderr[-500:]
    counts = gates_by_net(gds)
    assert {label: counts.get(label) for label in expected} == expected


def gate_contacts(gds, label):
    """The layout and the poly contacts (licon over poly) of the labelled net, merged."""
    layout, _, tracer, layers, nets, _ = traced(gds)
    (net,) = nets[label]
    assert net is not None, label
    return layout, (tracer.shapes_of_net(net, layers["licon"], True) & layers["poly"]).merged()


def test_sense_hold_row_gate_contacts_are_mirror_images():
    """MNXA's gate (XB) carries a contact on the mirror image of MNXB's (XA), so that XB
    couples into S as XA does into SB; XA's other contact (MPXB's) and XB's other (the
    stem's above the hold pfets) are not mirror images, so exactly one pair matches."""
    layout, xa = gate_contacts(GDS, "XA")
    _, xb = gate_contacts(GDS, "XB")
    mirror = db.Trans(db.Trans.M90, db.Vector(round(lef_size(LEF)[0] / layout.dbu), 0))
    assert xa.count() == 2 and xb.count() == 2, (xa.count(), xb.count())
    assert (xa.transformed(mirror) & xb).count() == 1


def test_sense_hold_nfets_longer_than_the_hold_pfets():
    """The hold pair's gates (the only ones 0.42 um wide) are 1.3 um long on the nfets
    MNXA and MNXB, outside the n-well, and 1.0 um on the pfets MPXA and MPXB, inside it."""
    layout, top, _, _, _, gates = traced(GDS)
    nwell = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()
    found = {"n": [], "p": []}
    for gate in gates.each():
        box = gate.bbox().to_dtype(layout.dbu)
        if box.height() == pytest.approx(0.42):
            kind = "p" if nwell.interacting(db.Region(gate)).count() else "n"
            found[kind].append(round(box.width(), 3))
    assert found == {"n": [1.3, 1.3], "p": [1.0, 1.0]}, found
