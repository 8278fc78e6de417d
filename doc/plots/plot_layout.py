"""Render one cell of a GDS to a small PNG with the PDK's layer colours.

usage: $PYTHON_EXE doc/plots/plot_layout.py GDS CELL OUTPUT.png [TITLE]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 600
MARGIN = 0.04
TITLE_LAYER = (1000, 0)


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    return path if os.path.exists(path) else None


def add_title(layout, cell, text):
    # Text is drawn as polygons above the cell, because the image writer
    # renders label text at a fixed pixel size that is unreadable when scaled.
    box = cell.dbbox()
    generator = db.TextGenerator.default_generator()
    glyphs = generator.text(text, layout.dbu, 1.0)
    scale = min(0.06 * box.width() / generator.dheight(), box.width() / (glyphs.bbox().width() * layout.dbu))
    height = scale * generator.dheight()
    glyphs = generator.text(text, layout.dbu, scale)
    glyph_box = glyphs.bbox()
    dx = round(box.center().x / layout.dbu) - glyph_box.center().x
    dy = round((box.top + 0.5 * height) / layout.dbu) - glyph_box.bottom
    layer = layout.layer(*TITLE_LAYER)
    cell.shapes(layer).insert(glyphs.moved(dx, dy))


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gds, cell_name, output = argv[1:4]
    title = argv[4] if len(argv) == 5 else f"{cell_name} ({os.path.basename(gds)})"

    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(cell_name):
        print(f"error: no cell {cell_name} in {gds}", file=sys.stderr)
        return 1
    cell = layout.cell(cell_name)
    add_title(layout, cell, title)

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview().cell = cell
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties, True)
    else:
        view.add_missing_layers()

    # title in plain black
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) == TITLE_LAYER:
            node.fill_color = node.frame_color = 0x000000
            node.dither_pattern = 0
            node.visible = True
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    box = cell.dbbox()
    box = box.enlarged(MARGIN * box.width(), MARGIN * box.height())
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(output, WIDTH, height, 0, 1, 0, box, False)
    del index
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
