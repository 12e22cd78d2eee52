#!/usr/bin/env python3
"""LEF abstract of one drawn cell, a MACRO of CLASS BLOCK read from its GDS."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING = 20
LABEL = 5
SPACING_UM = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def merged_metal(layout, cell, layer):
    index = layout.find_layer(layer, DRAWING)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def find_pins(layout, cell, metal):
    """Pin name to {layer: region} from the labels of the top cell alone."""
    pins, owner = {}, {}
    for layer, number in METALS.items():
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            found = metal[layer].interacting(db.Texts(text))
            if found.is_empty():
                x, y = text.trans.disp.x * layout.dbu, text.trans.disp.y * layout.dbu
                raise ValueError(f"label {text.string} at ({x:.3f}, {y:.3f}) lies on no {layer} shape")
            for polygon in found.each():
                other = owner.setdefault((layer, polygon), text.string)
                if other != text.string:
                    raise ValueError(f"labels {other} and {text.string} are on the same {layer} shape")
            pins.setdefault(text.string, {}).setdefault(layer, db.Region()).insert(found)
    return pins


def geometry(region, shift, dbu):
    """RECT lines for the boxes of a region, POLYGON lines for any other piece."""
    lines = []
    for piece in region.merged().moved(shift).decompose_convex_to_region(db.Polygon.PO_any).each():
        if piece.is_box():
            box = piece.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append("RECT " + " ".join(f"{value * dbu:.3f}" for value in corners) + " ;")
        else:
            points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in piece.each_point_hull())
            lines.append(f"POLYGON {points} ;")
    return lines


def abstract(layout, cell, power=("VDD",), ground=("VSS",), outputs=None, order=None):
    dbu = layout.dbu
    box = cell.bbox()
    shift = db.Vector(-box.left, -box.bottom)
    metal = {layer: merged_metal(layout, cell, number) for layer, number in METALS.items()}
    pins = find_pins(layout, cell, metal)

    # pin order
    names = sorted(pins, key=natural)
    if order:
        order = list(dict.fromkeys(order))
        missing = [name for name in order if name not in pins]
        if missing:
            raise ValueError(f"no label for {', '.join(missing)} of the port order")
        names = order + [name for name in names if name not in order]

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;", "  SYMMETRY X Y ;"]

    # pins
    power = {name.lower() for name in power}
    ground = {name.lower() for name in ground}
    for name in names:
        lines.append(f"  PIN {name}")
        if name.lower() in power | ground:
            use = "POWER" if name.lower() in power else "GROUND"
            lines += ["    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;"]
        else:
            direction = "OUTPUT" if outputs and re.fullmatch(outputs, name) else "INPUT"
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        for layer, region in pins[name].items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {line}" for line in geometry(region, shift, dbu)]
        lines += ["    END", f"  END {name}"]

    # The obstruction of a layer is the whole box less every pin grown by the layer's spacing, so the
    # LEF stays at a few RECTs a pin and pins are reached from the box edge. Growing is square at the
    # corners, where legal metal can come closer than that, so the drawn non-pin metal is added back.
    lines.append("  OBS")
    for layer, region in metal.items():
        if region.is_empty():
            continue
        taken = db.Region()
        for shapes in pins.values():
            taken += shapes.get(layer, db.Region())
        clearance = round(SPACING_UM[layer] / dbu)
        blocked = db.Region(box) - taken.sized(clearance) + (region - taken)
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {line}" for line in geometry(blocked, shift, dbu)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def names_of(text):
    if text and "," not in text and Path(text).is_file():
        text = Path(text).read_text()
    return [name for name in re.split(r"[\s,]+", text or "") if name]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--cell", help="cell to abstract, the only top cell if not given")
    parser.add_argument("--power", default="VDD", help="comma list of power pins, in any case")
    parser.add_argument("--ground", default="VSS", help="comma list of ground pins, in any case")
    parser.add_argument("--outputs", help="regular expression of the output pins")
    parser.add_argument("--order", help="pin order, a comma list or a file of names")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(str(arguments.gds))
    if arguments.cell:
        cell = layout.cell(arguments.cell)
        if cell is None:
            sys.exit(f"write_lef: {arguments.gds} has no cell {arguments.cell}")
    elif len(layout.top_cells()) == 1:
        cell = layout.top_cell()
    else:
        sys.exit(f"write_lef: {arguments.gds} has several top cells, name one with --cell")

    # Stream-out places the GDS by its own origin, so a cell whose box does not start there lands shifted.
    box = cell.dbbox()
    if box.left != 0 or box.bottom != 0:
        print(f"write_lef: warning: {cell.name} starts at ({box.left:.3f}, {box.bottom:.3f}), not at the origin",
              file=sys.stderr)

    try:
        text = abstract(layout, cell, names_of(arguments.power), names_of(arguments.ground),
                        arguments.outputs, names_of(arguments.order))
    except ValueError as error:
        sys.exit(f"write_lef: {cell.name}: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{text.count('  PIN ')} pins and {text.count('RECT ')} rectangles into {arguments.output}")


if __name__ == "__main__":
    main()
