# ----------------------------------------------------------------------
# test_extblock.py    Tests of the EXTBlock adder of the ladder unit
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "design", "ladder_row"))

import extblock


def write_unit(path, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rppd_drawn")
    for (layer, datatype), box in layers.items():
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(path)


def read_back(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    index = layout.find_layer(*extblock.EXTBLOCK)
    cover = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    return top.name, cover.merged().area(), cover.bbox()


def test_cover_is_psd_and_salblock(tmp_path):
    source, target = str(tmp_path / "in.gds"), str(tmp_path / "out.gds")
    write_unit(source, {extblock.PSD: (-7680, -1110, 7680, 1110),
                        extblock.SALBLOCK: (-7700, -500, 7700, 500)})

    assert extblock.main(source, target, "ladder_unit") == 0
    name, area, bbox = read_back(target)

    assert name == "ladder_unit"
    assert area == 15360 * 2220 + 2 * 20 * 1000
    assert bbox == db.Box(-7700, -1110, 7700, 1110)


def test_missing_layer_fails(tmp_path):
    source, target = str(tmp_path / "in.gds"), str(tmp_path / "out.gds")
    write_unit(source, {extblock.PSD: (-7680, -1110, 7680, 1110)})

    assert extblock.main(source, target, "ladder_unit") == 1
    assert not os.path.exists(target)
