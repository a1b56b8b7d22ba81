"""What grotile's own layout checks share: sky130's GDS layers, reading a cell, and
finding the nets that labels lie on (KLayout)."""
from pathlib import Path

import klayout.db as db

# sky130 GDS layers (layer, datatype)
NWELL, DIFF, TAP, NSDM, PSDM, POLY = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20), (66, 20)
LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
# text and pin layers, with the wire layer each labels
LABELS = {(67, 5): "li", (67, 16): "li", (68, 5): "met1", (68, 16): "met1",
          (69, 5): "met2", (69, 16): "met2", (70, 5): "met3", (70, 16): "met3"}


class CheckError(Exception):
    """The check could not run: a missing or unreadable input."""


def read_cell(path, cell):
    """(layout, cell) of a GDS; CheckError for a missing file, a file that is no GDS,
    no such cell, or a cell with no shapes."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS ({error})") from None
    if not layout.has_cell(cell):
        raise CheckError(f"{path} holds no cell {cell}")
    top = layout.cell(cell)
    if top.bbox().empty():
        raise CheckError(f"the cell {cell} in {path} holds no shapes")
    return layout, top


def region(layout, top, spec):
    """The cell's shapes on a layer, through the hierarchy (empty if the layer is absent)."""
    index = layout.find_layer(*spec)
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def labelled_nets(layout, top, tracer, wires, names=None):
    """{label text: [net under each such label, or None]} for the labels on the text and
    pin layers whose wire layer is in wires ({name: registered region}); only the
    given names, when given."""
    found = {}
    for spec, metal in LABELS.items():
        index = layout.find_layer(*spec)
        if index is None or metal not in wires:
            continue
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and (names is None or shape.text.string in names):
                point = (iterator.trans() * shape.text.trans).disp
                net = tracer.probe_net(wires[metal], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
                found.setdefault(shape.text.string, []).append(net)
            iterator.next()
    return found
