# ============================================================================
# test_layout.py   quick checks on the drawn core before sign-off
# ============================================================================

import os
import re

from layout.core import CAP, COUNT, LAYER, ROWS, build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def core_ports():
    text = open(os.path.join(ROOT, "circuits", "core.sp")).read().replace("\n+", " ")
    return re.search(r"(?im)^\.subckt\s+gulpix_core\s+(.*)$", text)[1].split()


def shapes(cell, name):
    layer, datatype = LAYER[name]
    return [poly for poly in cell.polygons if poly.layer == layer and poly.datatype == datatype]


def size(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return round(x1 - x0, 3), round(y1 - y0, 3)


def test_every_port_is_labelled_once():
    drawing, _ = build()
    labels = [label.text for label in drawing.cell.labels]
    assert sorted(labels) == sorted(core_ports())


def test_cap_array_and_cm():
    drawing, _ = build()
    sides = [size(poly)[0] for poly in shapes(drawing.cell, "MIM")]
    assert sides.count(CAP["unit"]) == (ROWS + 2) * 5             # 48 units and a ring of dummies
    assert sides.count(CAP["cm"]) == 1


def test_unit_pfets_share_one_shape():
    drawing, _ = build()
    units = [poly for poly in shapes(drawing.cell, "Activ") if size(poly) == (2.18, 0.75)]
    assert len(units) == sum(COUNT.values())
