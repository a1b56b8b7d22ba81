"""PNG of a built cell's GDS for the docs: render_layout.py GDS PNG [X0 Y0 X1 Y1]."""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layers shown, with a colour each: (layer, datatype, name, colour)
SHOWN = [
    (64, 20, "nwell", 0x9090ff), (65, 20, "diff", 0x00cc66), (65, 44, "tap", 0x88ff88),
    (75, 20, "hvi", 0xdddddd), (79, 20, "2k implant", 0xffc0c0), (66, 20, "poly", 0xff4444), (66, 44, "licon", 0x000000),
    (67, 20, "li1", 0xcc66ff), (67, 44, "mcon", 0x333333), (68, 20, "met1", 0x3399ff),
    (68, 44, "via1", 0x222222), (69, 20, "met2", 0xffaa00),
    (69, 44, "via2", 0x222222), (70, 20, "met3", 0x00aaaa),
]


def render(gds, png, width=900, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, name, colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in ("nwell", "hvi", "2k implant") else 2 if name.startswith("met") else 3
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.2, 0.2) if window is None else db.DBox(*window)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 7):
        sys.exit("usage: render_layout.py GDS PNG [X0 Y0 X1 Y1]")
    render(sys.argv[1], sys.argv[2], window=[float(v) for v in sys.argv[3:]] or None)
