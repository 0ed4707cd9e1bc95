"""res_xhigh_po ladder: ports, devices, taps, refusals, ring record and the hand value."""

import tomllib
from pathlib import Path

import gdstk
import pytest

from spotbiaslib.cells import LADDERS
from spotbiaslib.checks.rings import check_record
from spotbiaslib.primitives import ParameterError, hand_resistance, xhpo_ladder
from spotbiaslib.primitives.resistor import HAND_TOLERANCE, MODEL_FILES, segment_resistance
from spotbiaslib.tech import layer_map
from spotbiaslib.tech.models import ModelError
from spotbiaslib.tech.rules import XHPO_LMIN, XHPO_WIDTHS

POR_LADDER = "spot_xhpo_ladder_w0p35_l67p82_s20"


def met1_labels(primitive):
    number = layer_map()("met1", "label")
    return {label.text: label.origin for label in primitive.cell.labels
            if (label.layer, label.texttype) == number}


def devices(primitive):
    return [line.split() for line in primitive.spice.splitlines() if line.startswith("X")]


@pytest.fixture(scope="module")
def ladders():
    return [xhpo_ladder(width=w, length=l, segments=s, taps=t) for w, l, s, t in LADDERS]


def test_ports_equal_labels_and_subckt(ladders):
    for primitive in ladders:
        header = next(line.split() for line in primitive.spice.splitlines()
                      if line.startswith(".subckt"))
        assert header[2:] == primitive.ports
        assert sorted(met1_labels(primitive)) == sorted(primitive.ports)


def test_one_kit_device_per_segment(ladders):
    for primitive in ladders:
        rows = devices(primitive)
        assert len(rows) == primitive.params["segments"]
        for row in rows:
            assert row[4] == primitive.params["model"]
            assert row[3] == "sub"
            assert row[5:] == [f"l={primitive.params['length']:g}"]


def test_segments_chain_from_a_to_b():
    primitive = xhpo_ladder(width=0.35, length=5.0, segments=6, taps=[2, 5])
    rows = devices(primitive)
    nodes = [rows[0][1]] + [row[2] for row in rows]
    assert nodes == ["a", "j1", "t2", "j3", "j4", "t5", "b"]
    assert [row[1] for row in rows[1:]] == nodes[1:-1]
    assert primitive.ports == ["a", "b", "t2", "t5", "sub"]


def test_taps_sit_on_the_joints_they_name():
    # joint k joins segment k-1 and segment k, at the top when k is odd
    primitive = xhpo_ladder(width=0.35, length=5.0, segments=5)
    labels = met1_labels(primitive)
    pitch = 0.35 + 0.21
    for k in range(1, 5):
        x, y = labels[f"t{k}"]
        assert (k - 1) * pitch < x < k * pitch + 0.35
        assert (y > 5.0) == (k % 2 == 1)
    assert labels["a"][1] < 5.0 and labels["b"][1] > 5.0
    assert xhpo_ladder(width=0.35, length=5.0, segments=4).ports == ["a", "b", "t1", "t2", "t3",
                                                                     "sub"]


def test_names_follow_the_taps():
    assert xhpo_ladder(0.35, 20.0, 10, [3, 5, 8]).name == "spot_xhpo_ladder_w0p35_l20p00_s10_t3_5_8"
    assert xhpo_ladder(0.35, 20.0, 10, [8, 3, 5]).name == "spot_xhpo_ladder_w0p35_l20p00_s10_t3_5_8"
    assert xhpo_ladder(0.35, 20.0, 3, [1, 2]).name == xhpo_ladder(0.35, 20.0, 3).name
    assert xhpo_ladder(0.35, 20.0, 3, []).name.endswith("_notaps")
    assert xhpo_ladder(0.35, 20.0, 3, []).ports == ["a", "b", "sub"]
    assert xhpo_ladder(0.35, 6.115, 2).name != xhpo_ladder(0.35, 6.12, 2).name


def test_one_segment_has_its_ends_only():
    primitive = xhpo_ladder(width=0.69, length=XHPO_LMIN, segments=1)
    assert primitive.ports == ["a", "b", "sub"]
    assert len(devices(primitive)) == 1


@pytest.mark.parametrize("kwargs, message", [
    (dict(width=0.5), r"width = 0.5 um has no res_xhigh_po model"),
    (dict(width=0.355), r"width = 0.355 um has no res_xhigh_po model"),
    (dict(width="0.35"), r"width must be a number"),
    (dict(length=XHPO_LMIN - 0.005), r"below 0.51 um: .*P\+ poly.1a"),
    (dict(length=10.0025), r"off the 0.005 um grid"),
    (dict(segments=0), r"segments must be a whole number of at least 1"),
    (dict(segments=2.0), r"segments must be a whole number"),
    (dict(segments=True), r"segments must be a whole number"),
    (dict(segments=4, taps=[0]), r"tap 0 is out of range: .* joints 1 to 3"),
    (dict(segments=4, taps=[4]), r"tap 4 is out of range"),
    (dict(segments=1, taps=[1]), r"tap 1 is out of range"),
    (dict(segments=4, taps=[2, 2]), r"name a joint twice"),
    (dict(segments=4, taps=[1.0]), r"tap 1.0 is not a whole number"),
    (dict(segments=4, taps="some"), r"taps must be 'all' or a list"),
])
def test_refusals_name_the_limit(kwargs, message):
    with pytest.raises(ParameterError, match=message):
        xhpo_ladder(**{"width": 0.35, "length": 10.0, "segments": 4, **kwargs})


def test_limits_themselves_build():
    for width in XHPO_WIDTHS:
        xhpo_ladder(width=width, length=XHPO_LMIN, segments=1)
    xhpo_ladder(width=0.35, length=10.0, segments=4, taps=[1, 3])


def boxes(cell, layer, purpose="drawing"):
    number = layer_map()(layer, purpose)
    return [tuple(round(v, 3) for corner in p.bounding_box() for v in corner)
            for p in cell.polygons if (p.layer, p.datatype) == number]


def inside(inner, outer):
    return (outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2]
            and inner[3] <= outer[3])


def test_every_head_has_its_contacts(ladders):
    # Magic takes a head as a contact from urpm and poly alone, so a head without licon passes
    # drc, lvs and the bench while the resistor is open; this test is what catches it
    for primitive in ladders:
        markers = boxes(primitive.cell, "poly", "res")
        licons = boxes(primitive.cell, "licon1")
        locals_ = boxes(primitive.cell, "li1")
        bars = boxes(primitive.cell, "poly")
        assert len(bars) == len(markers) == primitive.params["segments"]
        for bar, marker in zip(sorted(bars), sorted(markers)):
            for head in ((bar[0], bar[1], bar[2], marker[1]), (bar[0], marker[3], bar[2], bar[3])):
                slots = [cut for cut in licons if inside(cut, head)
                         and round(cut[2] - cut[0], 3) == 0.19 and round(cut[3] - cut[1], 3) == 2.0]
                assert slots, f"{primitive.name}: no resistor contact in the head {head}"
                assert all(any(inside(cut, local) for local in locals_) for cut in slots)


def test_ring_record_passes_and_a_cut_fails(tmp_path):
    primitive = xhpo_ladder(width=0.35, length=5.0, segments=3)
    primitive.write(tmp_path)
    record = tmp_path / "rings" / f"{primitive.name}.json"
    assert check_record(record) == []
    assert primitive.rings[0]["device_layer"]["name"] == "poly"

    # a 0.3 um gap through the left side of the tap ring
    tap = layer_map()("tap")
    outer = primitive.rings[0]["bands"][0]["outer"]
    middle = (outer[1] + outer[3]) / 2
    for polygon in [p for p in primitive.cell.polygons if (p.layer, p.datatype) == tap]:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(x0 - outer[0]) < 1e-6 and y1 - y0 > x1 - x0:
            primitive.cell.remove(polygon)
            primitive.cell.add(gdstk.rectangle((x0, y0), (x1, middle - 0.15), layer=tap[0],
                                               datatype=tap[1]),
                               gdstk.rectangle((x0, middle + 0.15), (x1, y1), layer=tap[0],
                                               datatype=tap[1]))
    primitive.write(tmp_path)
    assert any("band tap: gap" in fault for fault in check_record(record))


# hand value

def test_hand_value_of_the_simulated_models_by_hand():
    # the continuous model: rs (l - 0.0592)/weff' + 2 x 188.2/(weff' + 1.41),
    # weff' = w - 0.056 - 0.0672 (0.69 - w) below 0.69 um
    narrow = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    expected = 2000 * (67.82 - 0.0592) / narrow + 2 * 188.2 / (narrow + 1.41)
    assert segment_resistance(0.35, 67.82) == pytest.approx(expected, rel=1e-9)
    wide = 1.41 - 0.056
    expected = 2000 * (5.0 - 0.0592) / wide + 2 * 188.2 / (wide + 1.41)
    assert segment_resistance(1.41, 5.0) == pytest.approx(expected, rel=1e-9)


def test_hand_value_of_the_older_models_by_hand():
    # the base model under ngspice/: rsheet l / w plus one contact term for both heads
    contact = -46.62 / 0.35 ** 2 + 331.73 / 0.35 + 20.576
    assert segment_resistance(0.35, 10.0, models="ngspice") == pytest.approx(
        2000 * 10.0 / 0.35 + contact, rel=1e-9)


def test_resistor_corners_move_the_sheet():
    nominal = hand_resistance(0.35, 67.82, 20)
    assert hand_resistance(0.35, 67.82, 20, corner="high") > 1.14 * nominal
    assert hand_resistance(0.35, 67.82, 20, corner="low") < 0.86 * nominal
    assert hand_resistance(0.35, 67.82, 5) == pytest.approx(nominal / 4, rel=1e-12)


def test_por_ladder_is_ten_megohm():
    assert hand_resistance(0.35, 67.82, 20) == pytest.approx(10e6, rel=1e-3)


def test_toml_rows_hold_the_hand_values_now():
    config = tomllib.loads(Path("signoff/primitives.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for name, segments in (("char_ladder_r_end_hand", 20), ("char_ladder_r_tap5_hand", 5)):
        row = rows[name]
        hand = hand_resistance(0.35, 67.82, segments) / 1e6
        assert row["cell"] == POR_LADDER and row["corners"] == ["tt"] and row["unit"] == "MOhm"
        assert row["min"] == pytest.approx(hand * (1 - HAND_TOLERANCE), abs=2e-6)
        assert row["max"] == pytest.approx(hand * (1 + HAND_TOLERANCE), abs=2e-6)
        band = rows[name.removesuffix("_hand")]
        assert band["min"] < row["min"] and row["max"] < band["max"]


def test_tolerance_catches_a_lost_segment_and_a_width_step():
    hand = hand_resistance(0.35, 67.82, 20)
    assert hand_resistance(0.35, 67.82, 19) < hand * (1 - HAND_TOLERANCE)
    assert hand_resistance(0.35, 67.82, 21) > hand * (1 + HAND_TOLERANCE)
    assert hand_resistance(0.69, 67.82, 20) < hand * (1 - HAND_TOLERANCE)


def test_tap_row_tells_the_ends_apart():
    # a to t5 is 5 segments, b to t5 would be 15
    tap = hand_resistance(0.35, 67.82, 5)
    assert hand_resistance(0.35, 67.82, 15) > tap * (1 + HAND_TOLERANCE)


# model files the chain cannot be read from

RESISTOR = MODEL_FILES["combined"]["model"]


@pytest.mark.parametrize("path, old, new, message", [
    (RESISTOR, "rbody t1 t2 resbody", "rbodx t1 t3 resbody", r"do not run in one chain"),
    (RESISTOR, "rend2 t2 r1 reshead r = {rhead}", "rend2 t2 r1 reshead r = 1k",
     r"is not r = \{NAME\}"),
    (RESISTOR, "rend2 t2 r1 reshead r = {rhead}",
     "rend2 t2 r1 reshead r = {rhead}\nrx t2 r1 r = {rhead}", r"do not run in one chain"),
    (MODEL_FILES["combined"]["wrapper"], "x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35",
     "x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35\nx1 r0 r1 sub short", r"2 instances"),
])
def test_unusable_chain_fails(xhpo_models, path, old, new, message):
    with pytest.raises(ModelError, match=message):
        segment_resistance(0.35, 67.82, pdk_root=xhpo_models((path, old, new)))
