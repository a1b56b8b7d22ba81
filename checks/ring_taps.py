"""Own layout check of an array's guard ring and well taps (KLayout).

Reads CELL of a GDS and everything below it, flattened, and checks:
  - ring open: the p+ tap, merged, holds exactly one polygon with exactly one
    hole that encloses every other polygon with a hole (the rings of blocks placed
    inside); that hole encloses every gate (poly & diff); the li1 and the metal1
    over that ring each close around the hole too;
  - tap missing: every n-diffusion lies within the tap distance (Euclidean) of a
    p+ tap, the ring included, and every p-diffusion within it of an n+ tap in
    the same n-well;
  - VSS open / VDD open: traced through contacts and metal only (no substrate, no
    well), the VSS labels lie on one net that holds every p+ tap piece, and the VDD
    labels on one net that holds every n+ tap piece;
  - ring contacts missing: every stretch of the ring lies within 1 um of a licon and
    of an mcon; unclassified diffusion: every diffusion and tap is n+ or p+;
    misplaced tap: p+ taps stand outside the n-wells, n+ taps inside; tap missing
    also when an n-well holds no n+ tap.
Run: $PYTHON_EXE checks/ring_taps.py GDS CELL [--tap-distance UM] (default 15 um).
Exit 0 and a line 'ring and taps ok' when all hold; otherwise each failure on its
own line and exit 1; 'ring taps: cannot run' and exit 1 when the input can't be
read; exit 2 on bad arguments.
"""
import argparse
import math
import sys

import klayout.db as db

from layout import (DIFF, LI, LICON, MCON, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2,
                    CheckError, labelled_nets, read_cell)
from layout import region as layer_region

TAP_DISTANCE = 15.0
CIRCLE_POINTS = 64
CONTACT_REACH = 1.0  # um: no stretch of the ring farther than this from its licons and its mcons


def circle(radius):
    """A polygon inside the circle of the radius (dbu), exact on the axes."""
    points = []
    for i in range(CIRCLE_POINTS):
        angle = 2 * math.pi * i / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def closed_around(region, opening):
    """True when a polygon of the region has a hole that holds the opening."""
    for polygon in region.each_merged():
        for h in range(polygon.holes()):
            if (opening - db.Region(db.Polygon(list(polygon.each_point_hole(h))))).is_empty():
                return True
    return False


def check(gds, cell, distance):
    """A list of failures and the ok line's summary."""
    layout, top = read_cell(gds, cell)
    scale = layout.dbu

    def region(spec):
        return layer_region(layout, top, spec)

    def first(pieces):
        """The lower left corner of the leftmost, then lowest, piece."""
        box = min((p.bbox() for p in pieces.each_merged()), key=lambda b: (b.left, b.bottom))
        return f"({box.left * scale:.3f}, {box.bottom * scale:.3f})"

    taps, diff, wells = region(TAP), region(DIFF), region(NWELL)
    ptap, ntap = (taps & region(PSDM)).merged(), (taps & region(NSDM)).merged()
    ndiff, pdiff = (diff & region(NSDM)) - taps, (diff & region(PSDM)) - taps
    gates = (region(POLY) & diff).merged()
    faults = []

    # every diffusion and tap is n+ or p+, and each tap stands in the well it ties
    bare = ((diff + taps) - region(NSDM) - region(PSDM)).merged()
    if not bare.is_empty():
        faults.append(f"unclassified diffusion: {bare.count()} pieces of diffusion or tap with neither n+ nor p+ "
                      f"implant, the first at {first(bare)}")
    misplaced = ((ptap & wells) + (ntap - wells)).merged()
    if not misplaced.is_empty():
        faults.append(f"misplaced tap: {misplaced.count()} tap pieces tie no well or substrate (a p+ tap in an "
                      f"n-well or an n+ tap outside one), the first at {first(misplaced)}")

    # ring open: one ring, round every other ring (those of blocks placed inside)
    rings = [p for p in ptap.each() if p.holes() > 0]

    def opening_of(polygon):
        return db.Region(db.Polygon(list(polygon.each_point_hole(0))))

    outer = [r for r in rings if r.holes() == 1
             and all(o is r or (db.Region(o) - opening_of(r)).is_empty() for o in rings)]
    if len(outer) != 1:
        holes = sum(p.holes() for p in rings)
        faults.append(f"ring open: the p+ tap forms no single closed ring "
                      f"({ptap.count()} polygons, {len(rings)} with holes, {holes} holes)")
    else:
        ring = db.Region(outer[0])
        opening = opening_of(outer[0])
        outside = gates.not_inside(opening)
        if not outside.is_empty():
            faults.append(f"ring open: {outside.count()} devices lie outside the ring's opening, "
                          f"the first at {first(outside)}")
        for name, metal in (("li1", region(LI)), ("met1", region(MET1))):
            if not closed_around(metal & ring, opening):
                faults.append(f"ring open: the ring's {name} is not closed")
        # the ring is contacted all round: no stretch of it farther than CONTACT_REACH from a licon and an mcon
        for name, cuts in (("licon", region(LICON)), ("mcon", region(MCON))):
            reach = (cuts & ring).sized(round(CONTACT_REACH / scale))
            loose = (ring - reach).merged()
            if not loose.is_empty():
                faults.append(f"ring contacts missing: {loose.count()} stretches of the ring lie farther than "
                              f"{CONTACT_REACH:g} um from a {name}, the first at {first(loose)}")

    # tap missing
    pen = circle(round(distance / scale))
    nreach = db.Region()
    for well in wells.each_merged():
        box = well.bbox()
        well = db.Region(well)
        own = ntap & well
        if own.is_empty():
            faults.append(f"tap missing: the n-well at ({box.left * scale:.3f}, {box.bottom * scale:.3f}) holds no n+ tap")
        else:
            nreach += own.minkowski_sum(pen) & well
    substrate_taps = ptap - wells
    preach = substrate_taps.minkowski_sum(pen) if not substrate_taps.is_empty() else db.Region()
    for kind, pieces, reach, tap in (("n-diffusion", ndiff, preach, "a p+ tap"),
                                     ("p-diffusion", pdiff, nreach, "an n+ tap in its n-well")):
        far = (pieces - reach).merged()
        if not far.is_empty():
            faults.append(f"tap missing: {far.count()} {kind} pieces farther than {distance:g} um "
                          f"from {tap}, the first at {first(far)}")

    # VSS open, VDD open: contacts and metal only
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    tracer.threads = 1
    shapes = {"ptap": ptap, "ntap": ntap, "licon": region(LICON), "li": region(LI), "mcon": region(MCON),
              "met1": region(MET1), "via1": region(VIA1), "met2": region(MET2), "via2": region(VIA2),
              "met3": region(MET3)}
    for name, shape in shapes.items():
        tracer.register(shape, name)
        tracer.connect(shape)
    for a, b in [("ptap", "licon"), ("ntap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                 ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3")]:
        tracer.connect(shapes[a], shapes[b])
    tracer.extract_netlist()

    labels = labelled_nets(layout, top, tracer, {name: shapes[name] for name in ("li", "met1", "met2", "met3")},
                           ("VSS", "VDD"))

    nets = {}
    vdd_note = "every n+ tap on VDD"
    for port, tap, kind in (("VSS", ptap, "p+"), ("VDD", ntap, "n+")):
        found = labels.get(port, [])
        if not found:
            if port == "VDD" and tap.is_empty():
                vdd_note = "VDD: no n+ tap and no VDD label, nothing to judge"
            else:
                faults.append(f"{port} open: no {port} label")
            continue
        if any(net is None for net in found):
            faults.append(f"{port} open: {sum(net is None for net in found)} {port} labels lie on no metal")
            continue
        ids = {net.cluster_id for net in found}
        if len(ids) > 1:
            faults.append(f"{port} open: the {len(found)} {port} labels lie on {len(ids)} nets")
            continue
        nets[port] = found[0]
        loose = tap - tracer.shapes_of_net(found[0], tap, True)
        if not loose.is_empty():
            faults.append(f"{port} open: {loose.merged().count()} {kind} tap pieces of {tap.count()} are not on "
                          f"the {port} labels' net, the first at {first(loose)}")
    if len(nets) == 2 and nets["VSS"].cluster_id == nets["VDD"].cluster_id:
        faults.append("VSS and VDD are shorted")

    inner = f" ({len(rings) - 1} inner rings)" if len(rings) > 1 else ""
    summary = (f"{cell}: one ring{inner} around {gates.count()} devices, {ptap.count()} p+ and {ntap.count()} n+ "
               f"tap pieces within {distance:g} um of every diffusion, every p+ tap on VSS, {vdd_note}")
    return faults, summary


def tap_distance(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a distance > 0")
    return value


def main(argv):
    parser = argparse.ArgumentParser(prog="ring_taps.py", description="Check an array's guard ring and well taps.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--tap-distance", type=tap_distance, default=TAP_DISTANCE, metavar="UM")
    args = parser.parse_args(argv[1:])
    try:
        faults, summary = check(args.gds, args.cell, args.tap_distance)
    except CheckError as error:
        print(f"ring taps: cannot run: {error}")
        return 1
    for fault in faults:
        print(fault)
    if not faults:
        print(f"ring and taps ok: {summary}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
