"""Broken copies of the built strap and filler for the tests of checks/tap_ties.py."""
import klayout.db as db

CELL = "grotile_tap"
NWELL, TAP, MET1, MET1_LABEL, MET1_PIN = (64, 20), (65, 44), (68, 20), (68, 5), (68, 16)
LABEL_LAYERS = [(67, 5), (67, 16), (68, 5), (68, 16), (69, 5), (69, 16)]


def _load(source):
    layout = db.Layout()
    layout.read(str(source))
    return layout, layout.top_cell()


def _save(layout, target):
    layout.write(str(target))
    return target


def without_tap(source, target, in_well):
    """Delete the n+ tap (in_well) or the p+ tap (not in_well) and their contacts."""
    layout, top = _load(source)
    wells = db.Region(top.shapes(layout.find_layer(*NWELL)))
    taps = top.shapes(layout.find_layer(*TAP))
    for shape in list(taps.each()):
        inside = not (db.Region(shape.polygon) & wells).is_empty()
        if inside == in_well:
            taps.erase(shape)
    return _save(layout, target)


def with_ptap(source, target):
    """A p+ tap with its implant in the corner of the cell."""
    layout, top = _load(source)
    top.shapes(layout.layer(*TAP)).insert(db.DBox(0.1, 4.5, 0.4, 4.8))
    top.shapes(layout.layer(94, 20)).insert(db.DBox(0.0, 4.4, 0.5, 4.9))
    return _save(layout, target)


def shorted(source, target):
    """A metal1 bridge from the wordline to the VDD rail."""
    layout, top = _load(source)
    top.shapes(layout.find_layer(*MET1)).insert(db.DBox(0.05, 0.9, 0.2, 3.9))
    return _save(layout, target)


def label_dropped(source, target, name):
    """The port's label removed from every text and pin layer."""
    layout, top = _load(source)
    for spec in LABEL_LAYERS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        shapes = top.shapes(index)
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == name:
                shapes.erase(shape)
    return _save(layout, target)


def open_port(source, target):
    """A second WL label on a piece of metal1 that touches nothing."""
    layout, top = _load(source)
    top.shapes(layout.find_layer(*MET1)).insert(db.DBox(0.3, 2.2, 0.6, 2.4))
    top.shapes(layout.find_layer(*MET1_LABEL)).insert(db.DText("WL", db.DTrans(db.DVector(0.45, 2.3))))
    return _save(layout, target)


def garbled(target):
    """Bytes that are no GDS."""
    target.write_bytes(b"\x00\x06\x00\x02this is not a GDS stream\n" * 4)
    return target
