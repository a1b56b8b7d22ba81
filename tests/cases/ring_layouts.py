"""Small synthetic layouts on the sky130 layers, for the tests of checks/ring_taps.py.

draw() writes a 12 x 8 um p+ tap ring (tap, psdm, li1, metal1, contacts, VSS on
metal1) around an nfet, a p+ strap joined to the ring in metal1, and an n-well
block (a cell of its own, placed once) with an n+ tap labelled VDD and a pfet.
Its keywords each change one thing; nothing here is committed as GDS.
"""
import klayout.db as db

CELL = "ring_case"
NWELL, DIFF, TAP, NSDM, PSDM, POLY = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20), (66, 20)
LICON, LI, MCON, MET1, MET1_LABEL = (66, 44), (67, 20), (67, 44), (68, 20), (68, 5)
GAP_Y = 4.2  # the gap cuts the ring's right side between two contacts


def _rect(layout, cell, spec, x0, y0, x1, y1):
    cell.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))


def _cut(layout, cell, spec, x, y):
    _rect(layout, cell, spec, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def _tap(layout, cell, implant, x0, y0, x1, y1, ys):
    """A tap column with li1 and metal1 over it and a licon and mcon at each y."""
    for spec in (TAP, implant, LI, MET1):
        _rect(layout, cell, spec, x0, y0, x1, y1)
    for y in ys:
        _cut(layout, cell, LICON, (x0 + x1) / 2, y)
        _cut(layout, cell, MCON, (x0 + x1) / 2, y)


def _device(layout, cell, implant, x0, y0, x1, y1):
    """A diffusion with a poly gate across its middle."""
    _rect(layout, cell, DIFF, x0, y0, x1, y1)
    _rect(layout, cell, implant, x0, y0, x1, y1)
    xc = (x0 + x1) / 2
    _rect(layout, cell, POLY, xc - 0.075, y0 - 0.2, xc + 0.075, y1 + 0.2)


def draw(target, gap=(), ndiff_top=2.4, pdiff_far=False, bare_well=False, strap_joined=True,
         vdd_island=False, shorted=False, outside_device=False, bare_side=False, unimplanted=False,
         ptap_in_well=False, empty_well=False, contact_gap=None, pdiff_x1=None, inner_ring=None):
    """Write the layout to target and return target.

    gap: ring layers ("tap", "li1", "met1") cut by one 0.005 um step on the right side;
    ndiff_top: the top of the nfet's n-diffusion, which lies ndiff_top - 0.6 um above
    the ring's inner edge and farther from every other p+ tap;
    pdiff_far: the pfet's p-diffusion moved to 3.1 um from the n+ tap;
    bare_well: a second n-well, with a pfet 1.2 um from the first well's n+ tap and no tap of its own;
    strap_joined: the metal1 rail from the p+ strap to the ring;
    vdd_island: a second VDD label on metal1 joined to nothing;
    shorted: a metal1 bridge from the n+ tap down to the ring;
    outside_device: an nfet right of the ring;
    bare_side: the ring's left side without its licons and mcons;
    unimplanted: a diffusion with neither nsdm nor psdm inside the ring;
    ptap_in_well: a p+ tap drawn inside the n-well block;
    empty_well: a second n-well with nothing in it;
    contact_gap: the ring's right side has its second contact pair this far above the
    first one's top edge (edge to edge, um), the rest 0.5 um apart above it;
    pdiff_x1: the pfet's p-diffusion stretched right to this x in the n-well block, so
    that its far edge lies pdiff_x1 - 1.0 um from the n+ tap;
    inner_ring: a block with a closed ring of its own round an nfet (a cell of its own),
    placed at this (x, y): inside the ring at (2.0, 2.0), its rings' metal1 joined
    to the ring's bottom side; its ring is 3 x 2.6 um.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    # the ring: bottom, top, left, right, with a row of contacts along each side
    ring = {"tap": (TAP, PSDM), "li1": (LI,), "met1": (MET1,)}
    sides = [(0, 0, 12, 0.6), (0, 7.4, 12, 8), (0, 0.6, 0.6, 7.4), (11.4, 0.6, 12, 4.2), (11.4, 4.2, 12, 7.4)]
    for name, specs in ring.items():
        for x0, y0, x1, y1 in sides:
            if name in gap and y0 == GAP_Y:
                y0 += 0.005
            for spec in specs:
                _rect(layout, top, spec, x0, y0, x1, y1)
    for i in range(23):
        for x, y in ((0.5 + 0.5 * i, 0.3), (0.5 + 0.5 * i, 7.7)):
            _cut(layout, top, LICON, x, y)
            _cut(layout, top, MCON, x, y)
    right = [1.0 + 0.5 * i for i in range(13)]
    if contact_gap is not None:
        second = 1.0 + 0.17 + contact_gap
        right = [1.0] + [second + 0.5 * k for k in range(13) if second + 0.5 * k <= 7.0]
    for i in range(13):
        if bare_side:
            continue
        _cut(layout, top, LICON, 0.3, 1.0 + 0.5 * i)
        _cut(layout, top, MCON, 0.3, 1.0 + 0.5 * i)
    for y in right:
        _cut(layout, top, LICON, 11.7, y)
        _cut(layout, top, MCON, 11.7, y)
    top.shapes(layout.layer(*MET1_LABEL)).insert(db.DText("VSS", db.DTrans(db.DVector(6.0, 0.3))))

    # an nfet near the ring's bottom, a p+ strap up left with its rail to the ring
    _device(layout, top, NSDM, 3.0, 1.0, 5.0, ndiff_top)
    _tap(layout, top, PSDM, 1.2, 5.5, 1.7, 6.8, (5.9, 6.4))
    if strap_joined:
        _rect(layout, top, MET1, 1.2, 6.8, 1.7, 7.7)
    if outside_device:
        _device(layout, top, NSDM, 13.0, 3.0, 13.8, 4.0)
    if shorted:
        _rect(layout, top, MET1, 7.0, 0.3, 7.5, 2.0)
    if unimplanted:
        _rect(layout, top, DIFF, 2.0, 3.0, 2.6, 3.6)
    if empty_well:
        _rect(layout, top, NWELL, 2.0, 3.8, 3.0, 4.8)
    if bare_well:
        _rect(layout, top, NWELL, 5.6, 3.0, 6.4, 5.0)
        _device(layout, top, PSDM, 5.8, 3.5, 6.2, 4.5)

    if inner_ring is not None:
        inner = layout.create_cell("inner_ring_block")
        for x0, y0, x1, y1 in ((0, 0, 3.0, 0.5), (0, 2.1, 3.0, 2.6), (0, 0.5, 0.5, 2.1), (2.5, 0.5, 3.0, 2.1)):
            for spec in (TAP, PSDM, LI, MET1):
                _rect(layout, inner, spec, x0, y0, x1, y1)
        for x, y in ((0.5, 0.25), (1.5, 0.25), (2.5, 0.25), (0.5, 2.35), (1.5, 2.35), (2.5, 2.35),
                     (0.25, 1.3), (2.75, 1.3)):
            _cut(layout, inner, LICON, x, y)
            _cut(layout, inner, MCON, x, y)
        _device(layout, inner, NSDM, 1.0, 0.9, 2.0, 1.7)
        ix, iy = inner_ring
        top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(ix, iy))))
        _rect(layout, top, MET1, ix + 2.5, 0.3, ix + 3.0, iy + 0.5)

    # the n-well block, placed at (6.5, 1.5)
    block = layout.create_cell("nwell_block")
    _rect(layout, block, NWELL, 0, 0, 4.5, 5.0)
    _tap(layout, block, NSDM, 0.5, 0.5, 1.0, 4.5, [1.0 + 0.5 * i for i in range(7)])
    block.shapes(layout.layer(*MET1_LABEL)).insert(db.DText("VDD", db.DTrans(db.DVector(0.75, 2.5))))
    if pdiff_x1 is not None:
        _device(layout, block, PSDM, 1.5, 1.5, pdiff_x1, 2.5)
    elif pdiff_far:
        _device(layout, block, PSDM, 3.3, 1.5, 4.1, 2.5)
    else:
        _device(layout, block, PSDM, 1.5, 1.5, 2.5, 2.5)
    if ptap_in_well:
        _tap(layout, block, PSDM, 3.5, 3.5, 4.0, 4.3, (3.9,))
    if vdd_island:
        _rect(layout, block, MET1, 3.0, 4.0, 4.0, 4.5)
        block.shapes(layout.layer(*MET1_LABEL)).insert(db.DText("VDD", db.DTrans(db.DVector(3.5, 4.25))))
    top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(6.5, 1.5))))

    layout.write(str(target))
    return target


def empty_cell(target):
    """A GDS whose only cell holds no shapes."""
    layout = db.Layout()
    layout.create_cell(CELL)
    layout.write(str(target))
    return target


def garbled(target):
    """Bytes that are no GDS."""
    target.write_bytes(b"\x00\x06\x00\x02this is not a GDS stream\n" * 4)
    return target
