#!/usr/bin/env python3
"""Picture of a cell's layout from its GDS, with an optional magnified detail beside it, and its size."""

import argparse

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, stipple (KLayout's built-in patterns), drawn in this order
STYLE = [
    ((64, 20), 0x9ec8f0, 2),   # nwell
    ((65, 20), 0x3aa845, 0),   # diff
    ((65, 44), 0x1d7a6b, 0),   # tap
    ((66, 20), 0xd8302c, 0),   # poly
    ((66, 44), 0x202020, 0),   # licon
    ((67, 20), 0xa35ad6, 9),   # li1
    ((67, 44), 0x404040, 0),   # mcon
    ((68, 20), 0x2f6fe0, 5),   # met1
    ((68, 44), 0xf0a020, 0),   # via
    ((69, 20), 0xe060b0, 4),   # met2
    ((69, 44), 0x806000, 0),   # via2
    ((70, 20), 0x30c8c8, 6),   # met3
    ((70, 44), 0x505050, 0),   # via3
    ((71, 20), 0xf0d040, 12),  # met4
]
GAP = 2.0


def scene(gds, cell_name, detail, zoom):
    """A layout holding the cell and, to its right, the detail box clipped out and magnified."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    extent = cell.dbbox()
    picture = layout.create_cell("picture")
    picture.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    if detail:
        clipped = layout.cell(layout.clip(cell.cell_index(), detail.to_itype(layout.dbu)))
        # bottom of the magnified detail level with the bottom of the cell
        place = db.DCplxTrans(zoom, 0, False, extent.right + GAP - zoom * detail.left,
                              extent.bottom - zoom * detail.bottom)
        picture.insert(db.DCellInstArray(clipped.cell_index(), place))
    return layout, picture, extent


def render(layout, picture, output, height_pixels):
    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(picture.cell_index(), index)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour, stipple in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    area = picture.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(area)
    width_pixels = max(64, round(height_pixels * area.width() / area.height()))
    view.save_image(output, width_pixels, height_pixels)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--cell", default="", help="default: the top cell")
    parser.add_argument("--height", type=int, default=1200, help="picture height in pixels")
    parser.add_argument("--detail", help="x1,y1,x2,y2 in um, a part to show magnified beside the cell")
    parser.add_argument("--zoom", type=float, default=4.0, help="magnification of the detail")
    parser.add_argument("--bits", type=int, default=16, help="bits in the cell, for the area per bit")
    arguments = parser.parse_args()

    detail = db.DBox(*map(float, arguments.detail.split(","))) if arguments.detail else None
    layout, picture, extent = scene(arguments.gds, arguments.cell, detail, arguments.zoom)
    render(layout, picture, arguments.output, arguments.height)
    area = extent.width() * extent.height()
    print(f"width_um = {extent.width():.3f}")
    print(f"height_um = {extent.height():.3f}")
    print(f"area_um2 = {area:.2f}")
    print(f"area_per_bit_um2 = {area / arguments.bits:.2f}")


if __name__ == "__main__":
    main()
