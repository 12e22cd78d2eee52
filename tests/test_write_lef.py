import re
import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "write_lef.py"
MET1, MET4 = (68, 20), (71, 20)
STRAY = db.DBox(5, 6, 9, 7)


def draw(path, labels):
    """A 20 x 10 um cell whose lower-left corner is at (-5, 2), with the given (text, layer, x, y) labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    inner = layout.create_cell("inner")
    met1, met4 = layout.layer(*MET1), layout.layer(*MET4)
    for box in (db.DBox(-5, 4, -2, 4.5), db.DBox(12, 8, 15, 8.5)):
        top.shapes(met1).insert(box)
    for box in (db.DBox(-5, 2, -3, 12), db.DBox(13, 2, 15, 12)):
        top.shapes(met4).insert(box)
    inner.shapes(met1).insert(STRAY)
    inner.shapes(layout.layer(68, 5)).insert(db.DText("hidden", db.DTrans(db.DVector(6, 6.5))))
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))
    for text, purpose, x, y in labels:
        top.shapes(layout.layer(purpose, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


LABELS = [("din", 68, -4, 4.25), ("dout", 68, 14, 8.25), ("VDD", 71, -4, 7), ("VSS", 71, 14, 7)]


def run(gds, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), "-o", str(gds.with_suffix(".lef")), *options],
                          capture_output=True, text=True)


def read_lef(text):
    """Size, pins as {name: (direction, use, [(layer, box)])} and the OBS as [(layer, box)]."""
    size = tuple(float(value) for value in re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    pins, obstructions, current, layer = {}, [], None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = pins[words[1]] = {"shapes": []}
        elif words[:1] in (["DIRECTION"], ["USE"]):
            current[words[0]] = words[1]
        elif words[:1] == ["OBS"]:
            current = {"shapes": obstructions}
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            current["shapes"].append((layer, db.DBox(*(float(value) for value in words[1:5]))))
    return size, pins, obstructions


def covered(box, layer, shapes):
    region = db.Region(box.to_itype(0.001))
    for shape_layer, shape in shapes:
        if shape_layer == layer:
            region -= db.Region(shape.to_itype(0.001))
    return region.is_empty()


def test_the_abstract_has_the_size_pins_and_obstructions(tmp_path):
    result = run(draw(tmp_path / "block.gds", LABELS), "--outputs", "dout.*", "--order", "VDD,VSS,din,dout")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "block.lef").read_text()
    assert text.startswith("VERSION 5.8 ;") and text.rstrip().endswith("END LIBRARY")
    size, pins, obstructions = read_lef(text)

    assert size == (20.0, 10.0)
    assert list(pins) == ["VDD", "VSS", "din", "dout"]
    assert pins["din"]["shapes"] == [("met1", db.DBox(0, 2, 3, 2.5))]
    assert pins["dout"]["shapes"] == [("met1", db.DBox(17, 6, 20, 6.5))]
    assert pins["VDD"]["shapes"] == [("met4", db.DBox(0, 0, 2, 10))]
    assert (pins["din"]["DIRECTION"], pins["din"]["USE"]) == ("INPUT", "SIGNAL")
    assert pins["dout"]["DIRECTION"] == "OUTPUT"
    assert (pins["VDD"]["USE"], pins["VSS"]["USE"]) == ("POWER", "GROUND")
    assert "hidden" not in pins

    assert covered(STRAY.moved(db.DVector(5, -2)), "met1", obstructions)
    assert {layer for layer, _ in obstructions} == {"met1", "met4"}
    clearance = {"met1": 0.14, "met4": 0.3}
    for pin in pins.values():
        for layer, shape in pin["shapes"]:
            keep_out = shape.enlarged(clearance[layer] - 0.001, clearance[layer] - 0.001)
            assert not any(layer == other and keep_out.overlaps(box) for other, box in obstructions)


def test_pins_are_sorted_naturally_without_an_order(tmp_path):
    labels = LABELS[2:] + [("d10", 68, -4, 4.25), ("d2", 68, 14, 8.25)]
    result = run(draw(tmp_path / "block.gds", labels))
    assert result.returncode == 0, result.stderr
    assert list(read_lef((tmp_path / "block.lef").read_text())[1]) == ["VDD", "VSS", "d2", "d10"]


def test_a_label_off_metal_fails(tmp_path):
    result = run(draw(tmp_path / "block.gds", LABELS + [("loose", 68, 0, 11)]))
    assert result.returncode != 0
    assert "loose" in result.stderr


def test_a_port_without_a_label_fails(tmp_path):
    result = run(draw(tmp_path / "block.gds", LABELS), "--order", "VDD,VSS,din,dout,enable")
    assert result.returncode != 0
    assert "enable" in result.stderr
