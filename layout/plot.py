"""PNG view of a drawn cell: plot.py CELL OUT [GDS]."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE = 900

# layer, datatype, colour, stipple (0 solid, 1 hollow, others hatched)
STYLE = [
    (64, 20, 0xd8e8d0, 0),
    (65, 20, 0x40a040, 0),
    (65, 44, 0x70c070, 0),
    (66, 20, 0xd03030, 0),
    (86, 20, 0xf0d0d0, 1),
    (67, 20, 0x5080e0, 9),
    (68, 20, 0x8040c0, 5),
    (68, 44, 0x202020, 0),
    (69, 20, 0xe09020, 6),
    (70, 20, 0x30a0a0, 7),
    (89, 44, 0xc03080, 1),
    (71, 20, 0x606060, 8),
]


def main(cell, out, gds=None):
    gds = Path(gds or f"build/layout/{cell}.gds")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, datatype, colour, stipple in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = int(SIZE * box.height() / box.width()) if box.width() else SIZE
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), SIZE, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:])
