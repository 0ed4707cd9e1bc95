"""Ring mutants of tests/cases/ring_mutants.toml: each built cell, one ring side changed, checked."""

import tomllib
from pathlib import Path

import gdstk
import pytest

from spotbiaslib.checks.rings import check_record
from spotbiaslib.primitives import nfet_iso, pfet_ring, xhpo_ladder

CASES = tomllib.loads((Path(__file__).parent / "cases" / "ring_mutants.toml").read_text())["case"]
GENERATORS = {"nfet_iso": nfet_iso, "pfet_ring": pfet_ring, "xhpo_ladder": xhpo_ladder}


def within(polygon, box):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0 >= box[0] - 1e-6 and y0 >= box[1] - 1e-6 and x1 <= box[2] + 1e-6 and y1 <= box[3] + 1e-6


def remove_contacts(cell, contact, side, remove):
    row = next(r for r in contact["rows"] if r["side"] == side)["box"]
    number = (contact["layer"], contact["datatype"])
    cuts = [p for p in cell.polygons if (p.layer, p.datatype) == number and within(p, row)]
    horizontal = row[2] - row[0] >= row[3] - row[1]
    cuts.sort(key=lambda p: p.bounding_box()[0][0 if horizontal else 1])
    if remove != "all":
        middle = len(cuts) // 2
        cuts = cuts[middle:middle + remove]
        assert len(cuts) == remove, "row too short for the case"
    cell.remove(*cuts)


def subtract(cell, number, box):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == number]
    cell.remove(*shapes)
    cell.add(*gdstk.boolean(shapes, gdstk.rectangle(box[:2], box[2:]), "not",
                            layer=number[0], datatype=number[1]))


def notch(cell, band, side, depth, length):
    x0, y0, x1, y1 = band["outer"]
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    box = {"left": (x0 - 0.01, cy - length / 2, x0 + depth, cy + length / 2),
           "right": (x1 - depth, cy - length / 2, x1 + 0.01, cy + length / 2),
           "bottom": (cx - length / 2, y0 - 0.01, cx + length / 2, y0 + depth),
           "top": (cx - length / 2, y1 - depth, cx + length / 2, y1 + 0.01)}[side]
    subtract(cell, (band["layer"], band["datatype"]), box)


def cut_box(cell, contact, side, box):
    x0, y0 = next(r for r in contact["rows"] if r["side"] == side)["box"][:2]
    subtract(cell, (contact["layer"], contact["datatype"]),
             (x0 + box[0], y0 + box[1], x0 + box[2], y0 + box[3]))


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_ring_mutant(tmp_path, case):
    params = dict(case["cell"])
    primitive = GENERATORS[params.pop("generator")](**params)
    ring = next(r for r in primitive.rings if r["name"] == case["ring"])
    if case["cut"] == "contacts":
        contact = next(c for c in ring["contacts"] if c["name"] == case["layer"])
        remove_contacts(primitive.cell, contact, case["side"], case["remove"])
    elif case["cut"] == "box":
        contact = next(c for c in ring["contacts"] if c["name"] == case["layer"])
        cut_box(primitive.cell, contact, case["side"], case["box"])
    else:
        band = next(b for b in ring["bands"] if b["name"] == case["layer"])
        notch(primitive.cell, band, case["side"], case["depth"], case["length"])
    primitive.write(tmp_path)
    faults = check_record(tmp_path / "rings" / f"{primitive.name}.json")
    if case["expect"] == "pass":
        assert faults == []
    else:
        named = f"contacts {case['layer']} {case['side']}" if case["cut"] in ("contacts", "box") \
            else f"band {case['layer']}: gap"
        assert faults and all(named in fault for fault in faults), faults


def cut_boxes(cell, contact):
    number = (contact["layer"], contact["datatype"])
    return {tuple(round(v, 3) for corner in p.bounding_box() for v in corner)
            for p in cell.polygons if (p.layer, p.datatype) == number}


def test_box_cut(tmp_path):
    primitive = pfet_ring(model="pfet_01v8", w=2.0, l=0.5, fingers=4)
    ring = primitive.rings[0]
    contact = next(c for c in ring["contacts"] if c["name"] == "licon1")
    before = cut_boxes(primitive.cell, contact)

    # the left row starts at y = -0.395, so this box holds its fourth and fifth licons whole
    cut_box(primitive.cell, contact, "left", [-0.01, 0.875, 0.18, 1.555])
    after = cut_boxes(primitive.cell, contact)
    assert after < before
    assert sorted(before - after) == [(-0.81, 0.625, -0.64, 0.795), (-0.81, 0.965, -0.64, 1.135)]

    primitive.write(tmp_path)
    faults = check_record(tmp_path / "rings" / f"{primitive.name}.json")
    assert len(faults) == 1 and "contacts licon1 left: gap of 0.85 um" in faults[0], faults
