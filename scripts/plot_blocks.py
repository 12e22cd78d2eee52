#!/usr/bin/env python3
"""Picture of the drawn blocks side by side at one scale, with each block's size."""

import argparse

import klayout.db as db

from plot_layout import render

GAP = 4.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--height", type=int, default=900, help="picture height in pixels")
    arguments = parser.parse_args()

    layout = db.Layout()
    picture = layout.create_cell("blocks")
    x = 0.0
    total = 0.0
    for path in arguments.gds:
        part = db.Layout()
        part.read(path)
        top = part.top_cell()
        box = top.dbbox()
        cell = layout.create_cell(top.name)
        cell.copy_tree(top)
        picture.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.top))))
        area = box.width() * box.height()
        total += area
        print(f"{top.name}: {box.width():.3f} x {box.height():.3f} um, {area:.1f} um2")
        x += box.width() + GAP
    print(f"sum of the drawn blocks: {total:.1f} um2")
    render(layout, picture, arguments.output, arguments.height)


if __name__ == "__main__":
    main()
