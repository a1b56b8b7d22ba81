"""Broken copies of the built 16x16 array for the tests of checks/ring_taps.py."""
import klayout.db as db

CELL = "grotile_array_16x16_b10"
VIA1 = (68, 44)
ROW_HEIGHT = 4.14
ORIGIN = 2.1  # the array's lower left corner inside the block: stub, ring and gap


def _load(source):
    layout = db.Layout()
    layout.read(str(source))
    return layout, layout.cell(CELL)


def rail_joins_cut(source, target, rail=9):
    """The via1s between one VSS rail (the one at ORIGIN + rail rows) and every strap's
    met2 removed, so that rail and its strap taps meet VSS only through the substrate."""
    layout, top = _load(source)
    top.flatten(True)
    y = ORIGIN + rail * ROW_HEIGHT
    band = db.Region(db.DBox(-1e3, y - 0.4, 1e3, y + 0.4).to_itype(layout.dbu))
    shapes = top.shapes(layout.find_layer(*VIA1))
    removed = 0
    for shape in list(shapes.each()):
        if not (band & db.Region(shape.polygon)).is_empty():
            shapes.erase(shape)
            removed += 1
    if not removed:
        raise ValueError(f"no via1 on the rail at y {y}")
    layout.write(str(target))
    return removed


def strap_column_removed(source, target, strap=4):
    """Every instance of one strap column (xt_r*_s{strap}) deleted, leaving its gap."""
    layout, top = _load(source)
    tap = layout.cell("grotile_tap").cell_index()
    columns = sorted({round(inst.dbbox().left, 3) for inst in top.each_inst() if inst.cell_index == tap})
    x = columns[strap]
    doomed = [inst for inst in top.each_inst() if inst.cell_index == tap and round(inst.dbbox().left, 3) == x]
    for inst in doomed:
        inst.delete()
    layout.write(str(target))
    return len(doomed)
