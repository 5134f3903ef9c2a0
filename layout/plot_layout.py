# ------------------------------------------------------------------------------
# plot_layout.py
# Writes doc/layout.png, a picture of the drawn core, from build/gds/lna_core.gds
#
# Run from the project's root, after `make layout`:
#   $PYTHON_EXE layout/plot_layout.py      (or python3; both have the klayout module)
# The title gives the cell's area and its MIM area.
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "lna_core.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
CELL = "lna_core"
PX = 1200  # width of the picture

# layers shown, bottom up: (layer, datatype, colour, fill pattern index)
SHOWN = [
    ((31, 0), "NWell", 0x268c6c, 1),
    ((1, 0), "Activ", 0x00ff00, 5),
    ((5, 0), "GatPoly", 0xbf4026, 5),
    ((128, 0), "PolyRes", 0xff8000, 9),
    ((8, 0), "Metal1", 0x39bfff, 9),
    ((10, 0), "Metal2", 0xccccd9, 9),
    ((30, 0), "Metal3", 0xd80000, 9),
    ((50, 0), "Metal4", 0x93e837, 9),
    ((67, 0), "Metal5", 0xdcd146, 9),
    ((36, 0), "MIM", 0x268c6c, 3),
    ((126, 0), "TopMetal1", 0xffe6bf, 1),
]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot_layout.py: {GDS} is missing; run `make layout` first")
    layout = db.Layout()
    layout.read(GDS)
    cell = layout.cell(CELL)
    if cell is None:
        sys.exit(f"plot_layout.py: {GDS} has no cell {CELL}")
    box = cell.dbbox()
    area = box.width() * box.height()
    mim = db.Region(cell.begin_shapes_rec(layout.layer(36, 0))).merged().area() * layout.dbu ** 2

    # the title, drawn as polygons above the cell on a layer of its own
    text_layer = layout.layer(250, 0)
    glyphs = db.TextGenerator.default_generator().text(title_of(box, area, mim), layout.dbu, 1.0)
    aspect = glyphs.bbox().width() / glyphs.bbox().height()
    height_um = min(box.height() * 0.035, box.width() * 0.98 / aspect)
    scale = height_um / (glyphs.bbox().height() * layout.dbu)
    placed = glyphs.transformed(db.ICplxTrans(scale, 0, False, 0, 0))
    shift = db.Vector(int(box.left / layout.dbu), int((box.top + height_um * 0.6) / layout.dbu))
    cell.shapes(text_layer).insert(placed.moved(shift))
    frame = cell.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.set_config("cell-box-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for (number, datatype), name, colour, pattern in SHOWN + [((250, 0), "title", 0x000000, 0)]:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = name != "title"
        view.insert_layer(view.end_layers(), props)
    for number in (8, 10, 30, 50, 67, 126):  # the net labels
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/25@{index + 1}"
        props.fill_color = 0x000000
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(frame.enlarged(5, 5))
    height = int(PX * (frame.height() + 10) / (frame.width() + 10))
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image_with_options(PNG, PX, height, 1, 1, 0, db.DBox(), False)
    print(f"plot_layout.py: wrote {os.path.relpath(PNG, ROOT)} ({title_of(box, area, mim)})")


def title_of(box, area, mim):
    return f"lna_core  {box.width():.1f} x {box.height():.1f} um = {area:.0f} um2 ({area / 1e6:.4f} mm2), MIM {mim:.0f} um2"


if __name__ == "__main__":
    main()
