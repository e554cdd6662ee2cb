"""Draws a GDS's top cell to a small PNG."""
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

# main sky130 layers, bottom up: (name, layer, datatype, colour, KLayout fill pattern)
LAYERS = [
    ("nwell", 64, 20, 0x909090, 1),
    ("diff", 65, 20, 0x2e9e3e, 0),
    ("tap", 65, 44, 0x8fd19e, 0),
    ("poly", 66, 20, 0xd62728, 0),
    ("li1", 67, 20, 0x9467bd, 2),
    ("met1", 68, 20, 0x1f77b4, 0),
    ("met2", 69, 20, 0xe377c2, 0),
    ("met3", 70, 20, 0x17becf, 9),
    ("capm", 89, 44, 0xbcbd22, 1),
    ("met4", 71, 20, 0xff7f0e, 5),
]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{gds}: no top cell")
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{gds}: top cell {top.name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    margin = 0.03 * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    height = max(1, round(WIDTH * frame.height() / frame.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, frame, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
