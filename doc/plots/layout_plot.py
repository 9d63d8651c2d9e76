# ============================================================================
# layout_plot.py  Plot of a drawn SKY130 cell with a banner
# ============================================================================
# $PYTHON_EXE doc/plots/layout_plot.py build/core/haudo_core.gds doc/plots/haudo_core_layout.png
# $PYTHON_EXE doc/plots/layout_plot.py build/bias/haudo_bias.gds doc/plots/haudo_bias_layout.png 700
# $PYTHON_EXE doc/plots/layout_plot.py build/fine/haudo_fine_bank.gds doc/plots/haudo_fine_bank_layout.png

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1100

# ---------------------------------------------------------------- layers
# GDS layer, datatype, fill colour, frame colour, dither pattern
LAYERS = [
    (64, 20, 0xc8c890, 0xa0a060, 1),    # nwell, frame only
    (65, 20, 0x30a030, 0x208020, 0),    # diff
    (65, 44, 0x70c070, 0x40a040, 0),    # tap
    (66, 20, 0xd03030, 0xa02020, 0),    # poly
    (67, 20, 0x9060c0, 0x7040a0, 5),    # li1
    (68, 20, 0x3060e0, 0x2040c0, 5),    # met1
    (69, 20, 0xc040c0, 0xa020a0, 9),    # met2
    (70, 20, 0x20a0a0, 0x108080, 9),    # met3
    (89, 44, 0xf08000, 0xc06000, 13),   # capm
    (71, 20, 0x707070, 0x404040, 4),    # met4
    (72, 20, 0xd0b000, 0xa08000, 8),    # met5
    (255, 0, 0x000000, 0x000000, 0),    # banner
]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]

# ---------------------------------------------------------------- banner lines
CONTENTS = {
    "haudo_core": "pair (top), coarse bank 4 x 4, plate drivers (bottom left)",
    "haudo_fine_bank": "8 x 8 units, vdp from the left, vdn from the right, core side up",
    "haudo_bias": "decoupling (top), mirror and start-up, replica, trim row, rail (bottom)",
}


def banner(layout, top, lines):
    """Writes the banner as text polygons above the cell, as wide as the cell."""
    box = top.dbbox()
    generator = db.TextGenerator.default_generator()
    longest = max(len(line) for line in lines)
    # the default font is 0.6 wide for 0.8 high, plus spacing
    height = box.width() / (longest * 0.9)
    layer = layout.layer(255, 0)
    y = box.top + 0.8 * height
    for line in reversed(lines):
        text = generator.text(line, layout.dbu, height / generator.dheight())
        shift = db.Trans(int(box.left / layout.dbu), int(y / layout.dbu))
        top.shapes(layer).insert(text.transformed(shift))
        y += 1.5 * height


def drop_inner_labels(layout, top):
    """Keeps the port and net labels, drops the probe names of instances."""
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        inner = [s for s in shapes.each() if s.is_text() and s.text_string.startswith("x")]
        for shape in inner:
            shapes.erase(shape)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_plot.py CELL.gds OUT.png [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else WIDTH

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        sys.exit("layout_plot.py: %s has no top cell" % gds)
    if top.name not in CONTENTS:
        sys.exit("layout_plot.py: no banner for %s" % top.name)
    box = top.dbbox()
    drop_inner_labels(layout, top)
    banner(layout, top, [
        "%s, drawn in Magic from the SKY130 device generators" % top.name,
        "%.1f x %.1f um: %s" % (box.width(), box.height(), CONTENTS[top.name]),
    ])

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.8")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for number, datatype, fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (number, datatype, index + 1)
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    for number, datatype in LABELS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (number, datatype, index + 1)
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    full = top.dbbox()
    margin = 0.01 * full.width()
    full = full.enlarged(margin, margin)
    height = int(width * full.height() / full.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, full, False)


if __name__ == "__main__":
    main()
