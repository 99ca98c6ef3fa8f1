# ============================================================================
# render.py   a small PNG of the drawn column for the datasheet
# ============================================================================
# Runs under KLayout's Python module ($PYTHON_EXE), which reads the GDS and
# draws the chosen layers in fixed colours, turned so that the column lies
# across the picture.
#
#   $PYTHON_EXE layout/render.py build/gds/column.gds doc/column_layout.png

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, stipple (0 solid, 1 hollow, others hatched), name
SHOWN = [
    (64, 20, 0xb0b0b0, 1, "nwell"),
    (65, 20, 0x3cb44b, 0, "diff"),
    (65, 44, 0x1b7a2e, 0, "tap"),
    (66, 20, 0xe6194b, 0, "poly"),
    (67, 20, 0x911eb4, 5, "li"),
    (68, 20, 0x4363d8, 5, "met1"),
    (69, 20, 0xf58231, 5, "met2"),
    (70, 20, 0x008080, 9, "met3"),
]

WIDTH_PX = 1800
HEIGHT_PX = 160


def rotated(source, folder):
    """A copy of the layout whose new top cell holds the old one turned by 90 degrees."""
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    turned = layout.create_cell(top.name + "_turned")
    turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))
    path = str(Path(folder) / "turned.gds")
    layout.write(path)
    return path


def main(argv):
    source, target = argv[1], argv[2]
    with tempfile.TemporaryDirectory() as folder:
        draw(rotated(source, folder), target)
    print(f"{target} written")


def draw(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.clear_layers()
    for layer, datatype, colour, stipple, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    main(sys.argv)
