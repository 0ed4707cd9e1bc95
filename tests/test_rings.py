"""Tests of the ring continuity check on small GDS files drawn at test time."""

import json
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from spotbiaslib.checks.rings import RingInputError, check_record, main

CELL = "spot_pfet_ring_01v8_w1p00_l0p15_f1"
DIFF, TAP, LI1, MET1, LICON = (65, 20), (65, 44), (67, 20), (68, 20), (66, 44)
ENCLOSES = [0.0, 0.0, 1.2, 1.5]
GUARD = [("tap", TAP, [-1.0, -1.0, 2.2, 2.5], 0.41),
         ("li1", LI1, [-0.94, -0.94, 2.14, 2.44], 0.29),
         ("met1", MET1, [-0.94, -0.94, 2.14, 2.44], 0.29)]
WELL = [("tap", TAP, [-3.0, -3.0, 4.2, 4.5], 0.41)]
# one licon row on the bottom side of each ring's tap: eight 0.17 um cuts at a 0.34 um pitch
SIZE, PITCH = 0.17, 0.34
ROWS = {"guard": (-0.70, -0.88), "well": (-2.70, -2.88)}


def row_x(name, count=8):
    return [round(ROWS[name][0] + k * PITCH, 3) for k in range(count)]


def row_box(name, count=8):
    x0, y0 = ROWS[name]
    return [x0, y0, round(x0 + (count - 1) * PITCH + SIZE, 3), round(y0 + SIZE, 3)]


def band_rects(outer, width):
    x0, y0, x1, y1 = outer
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


def draw(path, rings=(GUARD,), shift=0.0, cuts=(), device=True, extra=(), skip=(), tops=1,
         licons=None):
    """Write a GDS: the device, its pads, a stray tap patch, the rings and the licon rows of both
    rings (x of each cut, row_x by default); cuts are (layer, box)."""
    shapes = {TAP: [(3.0, 0.0, 3.5, 0.5)], LI1: [(0.2, 0.2, 0.5, 0.5)], MET1: [(0.2, 0.2, 0.5, 0.5)]}
    licons = {"guard": row_x("guard"), "well": row_x("well"), **(licons or {})}
    shapes[LICON] = [(x, ROWS[name][1], round(x + SIZE, 3), round(ROWS[name][1] + SIZE, 3))
                     for name, xs in licons.items() for x in xs]
    if device:
        shapes[DIFF] = [tuple(ENCLOSES)]
    for ring in rings:
        for _, layer, outer, width in ring:
            shapes.setdefault(layer, []).extend(band_rects([v + shift for v in outer], width))
    for layer, box in extra:
        shapes.setdefault(layer, []).append(tuple(box))
    lib = gdstk.Library()
    cell = lib.new_cell(CELL)
    for layer, boxes in shapes.items():
        if layer in skip:
            continue
        polygons = [gdstk.rectangle(b[:2], b[2:], layer=layer[0], datatype=layer[1]) for b in boxes]
        for cut_layer, box in cuts:
            if cut_layer == layer:
                polygons = gdstk.boolean(polygons, gdstk.rectangle(box[:2], box[2:]), "not",
                                         layer=layer[0], datatype=layer[1])
        cell.add(*polygons)
    for n in range(1, tops):
        lib.new_cell(f"other{n}").add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    lib.write_gds(str(path))
    return path


def ring_entry(name, bands, encloses=ENCLOSES):
    return {"name": name, "device": "pfet_01v8 x1", "encloses": list(encloses),
            "device_layer": {"name": "diff", "layer": DIFF[0], "datatype": DIFF[1]},
            "bands": [{"name": n, "layer": l[0], "datatype": l[1], "outer": o, "width": w}
                      for n, l, o, w in bands],
            "contacts": [{"name": "licon1", "layer": LICON[0], "datatype": LICON[1], "size": SIZE,
                          "pitch": PITCH, "rows": [{"side": "bottom", "box": row_box(name)}]}]}


def write_record(tmp_path, gds, rings=None, name="rec.json"):
    rings = [ring_entry("guard", GUARD)] if rings is None else rings
    path = tmp_path / name
    path.write_text(json.dumps({"cell": CELL, "gds": str(gds), "rings": rings}))
    return path


def run(tmp_path, capsys, **gds_args):
    record = write_record(tmp_path, draw(tmp_path / "a.gds", **gds_args))
    code = main([str(record)])
    return code, capsys.readouterr().out


def test_clean_ring_passes(tmp_path, capsys):
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert f"ok   {CELL} ring guard: 3 bands closed, 1 contact rows whole" in out
    assert out.splitlines()[-1] == "1 passed, 0 failed"


def test_relative_gds_path_and_override(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    draw(tmp_path / "a.gds")
    assert check_record(write_record(tmp_path, "a.gds")) == []
    draw(tmp_path / "cut.gds", cuts=[(TAP, (1.2, -1.1, 1.5, 0))])
    assert check_record(write_record(tmp_path, "a.gds"), gds="cut.gds")


def test_cut_tap_band_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, cuts=[(TAP, (1.2, -1.1, 1.5, 0))])
    assert code == 1
    assert f"FAIL {CELL} ring guard: band tap: gap of 0.30 x 0.41 um at (1.20, -1.00)" in out
    assert out.splitlines()[-1] == "0 passed, 1 failed"


def test_gap_in_met1_only_fails(tmp_path):
    draw(tmp_path / "a.gds", cuts=[(MET1, (-1.0, 0.5, 0.0, 0.8))])
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds"))
    assert faults == [f"{CELL} ring guard, band met1: gap of 0.29 x 0.30 um at (-0.94, 0.50)"]


def test_deleted_ring_fails(tmp_path):
    draw(tmp_path / "a.gds", rings=())
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds"))
    assert len(faults) == 3 and all("gap" in f and "whole band" in f for f in faults)


def test_ring_elsewhere_than_recorded_fails(tmp_path):
    draw(tmp_path / "a.gds", shift=0.5)
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds"))
    named = {f.split(":")[0] for f in faults}
    assert named == {f"{CELL} ring guard, band {n}" for n in ("tap", "li1", "met1")}


def test_ring_strapped_to_device_passes(tmp_path):
    # a met1 strap from the ring onto the device ties the body, and the loop stays closed
    draw(tmp_path / "a.gds", extra=[(MET1, (-0.7, 0.6, 0.4, 0.9))])
    assert check_record(write_record(tmp_path, tmp_path / "a.gds")) == []


def test_record_encloses_outside_band_fails(tmp_path):
    draw(tmp_path / "a.gds")
    rings = [ring_entry("guard", GUARD, encloses=[0.0, 0.0, 1.2, 2.2])]
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds", rings))
    assert any("band tap: encloses box" in f and "inner box" in f for f in faults)


def test_no_device_fails(tmp_path):
    draw(tmp_path / "a.gds", device=False)
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds"))
    assert faults == [f"{CELL} ring guard, device pfet_01v8 x1: no diff (65/20) shapes inside "
                      "encloses box [0.00, 0.00, 1.20, 1.50]"]


@pytest.mark.parametrize("order", [("guard", "well"), ("well", "guard")])
def test_second_ring_cut_is_named(tmp_path, capsys, order):
    draw(tmp_path / "a.gds", rings=(GUARD, WELL), cuts=[(TAP, (-3.1, 0.5, -2.5, 0.6))])
    entries = {"guard": ring_entry("guard", GUARD), "well": ring_entry("well", WELL)}
    record = write_record(tmp_path, tmp_path / "a.gds", [entries[n] for n in order])
    faults = check_record(record)
    assert len(faults) == 1 and faults[0].startswith(f"{CELL} ring well, band tap: gap")
    assert main([str(record)]) == 1
    out = capsys.readouterr().out
    assert f"ok   {CELL} ring guard" in out and f"FAIL {CELL} ring well: band tap: gap" in out
    assert out.splitlines()[-1] == "1 passed, 1 failed"


def bad_record(tmp_path, kind):
    gds = draw(tmp_path / "a.gds")
    path = tmp_path / "rec.json"
    good = {"cell": CELL, "gds": str(gds), "rings": [ring_entry("guard", GUARD)]}
    if kind == "missing record":
        return tmp_path / "nothere.json"
    if kind == "garbled json":
        path.write_text('{"cell": "x", "rings": [')
    elif kind == "no rings":
        path.write_text(json.dumps(dict(good, rings=[])))
    elif kind == "rings key missing":
        path.write_text(json.dumps({"cell": CELL, "gds": str(gds)}))
    elif kind == "wrong type":
        good["rings"][0]["bands"][0]["width"] = "0.41"
        path.write_text(json.dumps(good))
    elif kind == "missing gds":
        path.write_text(json.dumps(dict(good, gds=str(tmp_path / "nothere.gds"))))
    elif kind == "garbled gds":
        (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 20)
        path.write_text(json.dumps(dict(good, gds=str(tmp_path / "bad.gds"))))
    elif kind == "two top cells":
        draw(tmp_path / "a.gds", tops=2)
        path.write_text(json.dumps(good))
    elif kind == "no top cell":
        gdstk.Library().write_gds(str(gds))
        path.write_text(json.dumps(good))
    elif kind == "other top cell":
        path.write_text(json.dumps(dict(good, cell="spot_other")))
    elif kind == "empty band layer":
        draw(tmp_path / "a.gds", skip=(MET1,))
        path.write_text(json.dumps(good))
    elif kind == "empty contact layer":
        draw(tmp_path / "a.gds", skip=(LICON,))
        path.write_text(json.dumps(good))
    elif kind == "contacts key missing":
        del good["rings"][0]["contacts"]
        path.write_text(json.dumps(good))
    elif kind == "no contact rows":
        good["rings"][0]["contacts"] = []
        path.write_text(json.dumps(good))
    elif kind == "row list empty":
        good["rings"][0]["contacts"][0]["rows"] = []
        path.write_text(json.dumps(good))
    elif kind == "pitch not above size":
        good["rings"][0]["contacts"][0]["pitch"] = SIZE
        path.write_text(json.dumps(good))
    elif kind == "row box garbled":
        good["rings"][0]["contacts"][0]["rows"][0]["box"] = [0.0, 0.0, "1", 0.17]
        path.write_text(json.dumps(good))
    return path


KINDS = ["missing record", "garbled json", "no rings", "rings key missing", "wrong type", "missing gds",
         "garbled gds", "no top cell", "two top cells", "other top cell", "empty band layer",
         "empty contact layer", "contacts key missing", "no contact rows", "row list empty",
         "pitch not above size", "row box garbled"]


@pytest.mark.parametrize("kind", KINDS)
def test_unusable_input_raises(tmp_path, kind):
    with pytest.raises(RingInputError):
        check_record(bad_record(tmp_path, kind))


@pytest.mark.parametrize("kind", KINDS)
def test_unusable_input_exits_2(tmp_path, capsys, kind):
    assert main([str(bad_record(tmp_path, kind))]) == 2
    out = capsys.readouterr().out
    assert "FAIL" in out and "input cannot be used" in out and " 0 failed" not in out


def test_no_record_files_exits_2():
    done = subprocess.run([sys.executable, "-m", "spotbiaslib.checks.rings"],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])
    assert done.returncode == 2
    assert "no ring records given" in done.stdout and "0 passed, 1 failed" in done.stdout


def test_one_grid_step_gap_fails(tmp_path):
    # the smallest cut the 5 nm grid can draw
    draw(tmp_path / "a.gds", cuts=[(TAP, (1.2, -1.1, 1.205, 0))])
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds"))
    assert faults == [f"{CELL} ring guard, band tap: gap of 0.005 x 0.41 um at (1.20, -1.00)"]


def test_ring_one_grid_step_narrower_than_recorded_fails(tmp_path):
    narrow = [("tap", TAP, [-1.0, -1.0, 2.2, 2.5], 0.405)] + GUARD[1:]
    draw(tmp_path / "a.gds", rings=(narrow,))
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds"))
    assert faults and all("band tap: gap" in fault for fault in faults)


@pytest.mark.parametrize("reach, clean", [(0.0, True), (0.005, False)])
def test_encloses_on_and_just_past_the_inner_edge(tmp_path, reach, clean):
    # the tap band's inner box is [-0.59, -0.59, 1.79, 2.09]; a device box on that edge is inside
    draw(tmp_path / "a.gds", extra=[(DIFF, (-0.59, -0.59, 1.79 + reach, 2.09))])
    bands = [("tap", TAP, [-1.0, -1.0, 2.2, 2.5], 0.41)]
    rings = [ring_entry("guard", bands, encloses=[-0.59, -0.59, 1.79 + reach, 2.09])]
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds", rings))
    assert (faults == []) == clean
    if not clean:
        assert "is not inside the band's inner box" in faults[0]


def contact_faults(tmp_path, xs, name="guard"):
    draw(tmp_path / "a.gds", licons={name: xs})
    return check_record(write_record(tmp_path, tmp_path / "a.gds"))


@pytest.mark.parametrize("missing", [[0], [3], [7], [2, 5]])
def test_single_missing_contacts_pass(tmp_path, missing):
    xs = [x for k, x in enumerate(row_x("guard")) if k not in missing]
    assert contact_faults(tmp_path, xs) == []


def test_two_adjacent_missing_contacts_fail(tmp_path):
    xs = [x for k, x in enumerate(row_x("guard")) if k not in (3, 4)]
    assert contact_faults(tmp_path, xs) == [
        f"{CELL} ring guard, contacts licon1 bottom: gap of 0.85 um without a contact from "
        "(0.15, -0.88), more than 2 pitches (0.68 um)"]


def test_row_without_contacts_fails(tmp_path):
    faults = contact_faults(tmp_path, [])
    assert faults == [f"{CELL} ring guard, contacts licon1 bottom: no contact in the row "
                      "[-0.70, -0.88, 1.85, -0.71]"]


@pytest.mark.parametrize("step, clean", [(0.0, True), (0.005, False)])
def test_inner_run_on_and_just_past_two_pitches(tmp_path, step, clean):
    # cuts at -0.70 and -0.36, then a run of 0.68 um (+ step) to the next cut
    xs = [-0.70, -0.36, round(-0.36 + SIZE + 2 * PITCH + step, 3)]
    xs += [round(xs[-1] + k * PITCH, 3) for k in range(1, 4) if xs[-1] + k * PITCH + SIZE <= 1.85]
    faults = contact_faults(tmp_path, xs)
    assert (faults == []) == clean
    if not clean:
        assert "gap of 0.685 um" in faults[0]


@pytest.mark.parametrize("step, clean", [(0.0, True), (0.005, False)])
def test_end_run_on_and_just_past_two_pitches(tmp_path, step, clean):
    # the row start counts as a cut edge one space before it: a first cut 0.51 um in is a
    # run of 0.68 um
    first = round(-0.70 + 0.51 + step, 3)
    xs = [first] + [round(first + k * PITCH, 3) for k in range(1, 6) if first + k * PITCH <= 1.68]
    faults = contact_faults(tmp_path, xs)
    assert (faults == []) == clean


def test_cut_partly_outside_the_row_does_not_count(tmp_path):
    draw(tmp_path / "a.gds", licons={"guard": [-0.70, -0.36, 1.34, 1.68]},
         extra=[(LICON, (0.0, -0.80, 0.17, -0.63))])
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds"))
    assert len(faults) == 1 and "gap of 1.53 um" in faults[0]


@pytest.mark.parametrize("keep", [[0, 4, 7], [0, 3, 7]])
def test_longest_run_is_named_in_either_order(tmp_path, keep):
    # runs of 3 and 2 missing cuts (1.19 and 0.85 um), the longer one first or second
    xs = [x for k, x in enumerate(row_x("guard")) if k in keep]
    faults = contact_faults(tmp_path, xs)
    assert len(faults) == 1 and "gap of 1.19 um" in faults[0]


def test_contact_gap_in_second_ring_is_named(tmp_path):
    draw(tmp_path / "a.gds", rings=(GUARD, WELL), licons={"well": row_x("well")[:3]})
    rings = [ring_entry("guard", GUARD), ring_entry("well", WELL)]
    faults = check_record(write_record(tmp_path, tmp_path / "a.gds", rings))
    assert len(faults) == 1 and faults[0].startswith(f"{CELL} ring well, contacts licon1 bottom: gap")
