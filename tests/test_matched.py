"""Mirror and common-centroid pair generators, and the Pelgrom hand value of the pair offset."""

import math
import tomllib
from pathlib import Path

import gdstk
import pytest

from spotbiaslib.cells import MIRRORS, PAIRS
from spotbiaslib.checks.pelgrom import pair_offset_sigma, vth_sigma
from spotbiaslib.checks.rings import check_record
from spotbiaslib.primitives import ParameterError, ccpair, mirror
from spotbiaslib.primitives.matched import DUMMY, _column_nets, centroid_row, mirror_fingers
from spotbiaslib.tech import layer_map
from spotbiaslib.tech.models import ModelError


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matched")
    built = [mirror(**params) for params in MIRRORS] + [ccpair(**params) for params in PAIRS]
    for primitive in built:
        primitive.write(folder)
    return folder, built


def shapes(primitive, layer):
    number = layer_map()(layer)
    return [p for p in primitive.cell.polygons if (p.layer, p.datatype) == number]


def gates(primitive):
    """Centres of the drawn gates (poly over diffusion), row by row from the bottom, left to right."""
    overlap = gdstk.boolean(shapes(primitive, "poly"), shapes(primitive, "diff"), "and")
    centres = sorted((round(y, 4), round(x, 4)) for x, y in
                     (((b[0][0] + b[1][0]) / 2, (b[0][1] + b[1][1]) / 2)
                      for b in (p.bounding_box() for p in overlap)))
    rows = {}
    for y, x in centres:
        rows.setdefault(y, []).append((x, y))
    return [rows[y] for y in sorted(rows)]


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def test_ports_equal_labels_and_subckt(cells):
    _, built = cells
    label = layer_map()("met1", "label")
    for primitive in built:
        labels = [l.text for l in primitive.cell.labels if (l.layer, l.texttype) == label]
        assert sorted(labels) == sorted(primitive.ports)
        header = next(line for line in primitive.spice.splitlines() if line.startswith(".subckt"))
        assert header.split()[2:] == primitive.ports
        body = "w" in primitive.ports
        assert body == primitive.params["model"].startswith("nfet")


def test_one_kit_device_per_finger_including_dummies(cells):
    _, built = cells
    for primitive in built:
        sequence = [device for row in primitive.params["rows"] for device in row]
        devices = [line for line in primitive.spice.splitlines() if line.startswith("X")]
        assert len(devices) == len(sequence) == sum(len(row) for row in gates(primitive))
        assert all(" m=" not in line for line in devices)
        assert all(f"sky130_fd_pr__{primitive.params['model']} " in line for line in devices)
        dummies = [line for line in devices if line.split()[1:4] == ["s", "s", "s"]]
        assert len(dummies) == sequence.count(DUMMY) == 2 * primitive.params["dummies"] * len(
            primitive.params["rows"])
        for row in primitive.params["rows"]:
            dummies = primitive.params["dummies"]
            assert row[:dummies] == row[-dummies:] == [DUMMY] * dummies


def test_mirror_netlist_ratio_and_diode():
    primitive = mirror(model="nfet_01v8", w=1.0, l=2.0, ratio=4)
    devices = [line.split() for line in primitive.spice.splitlines() if line.startswith("X")]
    assert sum(1 for d in devices if d[1:4] == ["in", "in", "s"]) == 2
    assert sum(1 for d in devices if d[1:4] == ["out", "in", "s"]) == 8
    assert primitive.params["rows"] == [[DUMMY] + ["O"] * 4 + ["R"] * 2 + ["O"] * 4 + [DUMMY]]


@pytest.mark.parametrize("pair", [("A", "B"), ("R", "O")])
def test_centroids_equal_in_the_drawing(cells, pair):
    _, built = cells
    checked = 0
    for primitive in built:
        rows = primitive.params["rows"]
        drawn = gates(primitive)
        if not any(pair[0] in row for row in rows):
            continue
        assert [len(row) for row in drawn] == [len(row) for row in rows]
        points = {device: [point for row, places in zip(rows, drawn)
                           for device_at, point in zip(row, places) if device_at == device]
                  for device in pair}
        first, second = (centroid(points[device]) for device in pair)
        assert first == pytest.approx(second, abs=1e-4), primitive.name
        checked += 1
    assert checked >= 4


def test_two_rows_swap_the_devices():
    rows = ccpair(fingers=8, pattern="2d").params["rows"]
    swap = {"A": "B", "B": "A", DUMMY: DUMMY}
    assert rows[1] == [swap[device] for device in rows[0]]
    assert rows[0].count("A") == rows[1].count("A") == 4


def test_centroid_row_needs_one_even_count():
    assert centroid_row({"R": 1, "O": 4}) == ["O", "O", "R", "O", "O"]
    assert centroid_row({"R": 2, "O": 2}) == ["O", "R", "R", "O"]
    assert centroid_row({"O": 3, "R": 1}) is None
    assert centroid_row({"R": 1, "O": 3}) is None


def test_columns_refuse_a_drain_shared_by_two_devices():
    devices = {"A": ("ga", "da"), "B": ("gb", "db")}
    assert _column_nets([DUMMY, "A", "A", DUMMY], devices) == ["s", "s", "da", "s", "s"]
    with pytest.raises(ParameterError, match="finger B cannot follow a drain column of da"):
        _column_nets([DUMMY, "A", "B", DUMMY], devices)
    with pytest.raises(ParameterError, match="finger dummy cannot follow a drain column of da"):
        _column_nets([DUMMY, "A", DUMMY], devices)
    with pytest.raises(ParameterError, match="does not end on a source column"):
        _column_nets([DUMMY, "A"], devices)


@pytest.mark.parametrize("ratio, fingers", [(1, (4, 4)), (2, (2, 4)), (3, (4, 12)), (4, (2, 8)),
                                            ((2, 4), (2, 4)), ((4, 8), (4, 8))])
def test_mirror_ratio_to_fingers(ratio, fingers):
    assert mirror_fingers(ratio) == fingers


def test_rings_pass_the_ring_check(cells):
    folder, built = cells
    for primitive in built:
        assert len(primitive.rings) == (2 if "w" in primitive.ports else 1)
        assert check_record(folder / "rings" / f"{primitive.name}.json") == []


def test_ring_box_holds_every_diffusion(cells):
    _, built = cells
    for primitive in built:
        diffs = [p.bounding_box() for p in shapes(primitive, "diff")]
        assert len(diffs) == len(primitive.params["rows"])
        for ring in primitive.rings:
            x0, y0, x1, y1 = ring["encloses"]
            for (a, b), (c, d) in diffs:
                assert x0 - 1e-6 <= a and c <= x1 + 1e-6 and y0 - 1e-6 <= b and d <= y1 + 1e-6


@pytest.mark.parametrize("generator, kwargs, message", [
    (ccpair, dict(fingers=6), r"fingers must be a multiple of 4"),
    (ccpair, dict(fingers=2, pattern="2d"), r"fingers must be a multiple of 4"),
    (ccpair, dict(fingers=4.0), r"fingers must be a multiple of 4"),
    (ccpair, dict(pattern="ABAB"), r"pattern must be one of ABBA, 2d"),
    (ccpair, dict(dummies=0), r"dummies must be a whole number of at least 1"),
    (mirror, dict(dummies=True), r"dummies must be a whole number"),
    (mirror, dict(ratio=0), r"ratio must be at least 1"),
    (mirror, dict(ratio=2.5), r"ratio must be an integer k or a pair"),
    (mirror, dict(ratio=(3, 4)), r"even number of at least 2"),
    (mirror, dict(ratio=(2, 6)), r"no row symmetric about the reference .*use \(4, 12\)"),
    (mirror, dict(model="pfet_02v8"), r"unknown model 'pfet_02v8'"),
    (mirror, dict(w=0.415), r"w = 0.415 um is below 0.42 um .*difftap.2"),
    (ccpair, dict(model="pfet_01v8_lvt", l=0.345), r"below 0.35 um"),
    (ccpair, dict(l=1.0025), r"off the 0.005 um grid"),
    (mirror, dict(l=101.0), r"past the kit's model bins"),
])
def test_refusals_name_the_limit(generator, kwargs, message):
    with pytest.raises(ParameterError, match=message):
        generator(**kwargs)


@pytest.mark.parametrize("generator, model, rule_name", [
    (mirror, "nfet_01v8", "LU.2.1"), (mirror, "pfet_01v8", "LU.3"),
    (ccpair, "nfet_01v8_lvt", "LU.2.1"), (ccpair, "pfet_01v8_lvt", "LU.3")])
def test_latchup_reach_refused_one_grid_step_past_the_widest(generator, model, rule_name):
    # 32 fingers a side of 1 um spread the row far beyond the reach, so the top and bottom
    # sides of the ring set the widest w
    kwargs = dict(ratio=16) if generator is mirror else dict(fingers=32)
    low, high = 400, 20000
    while high - low > 1:
        middle = (low + high) // 2
        try:
            generator(model=model, w=round(middle * 0.005, 3), l=1.0, **kwargs)
            low = middle
        except ParameterError:
            high = middle
    assert 5.0 < low * 0.005 < 35.0
    with pytest.raises(ParameterError, match=rf"past 15.0 um \({rule_name}, latch-up\)"):
        generator(model=model, w=round(high * 0.005, 3), l=1.0, **kwargs)


def test_names_are_exact_and_distinct():
    assert mirror(w=1.0, l=2.0, ratio=4).name == "spot_mirror_nfet01v8_w1p00_l2p00_ref2_out8_d1"
    assert ccpair(model="pfet_01v8_lvt", w=0.42, l=0.35).name == \
        "spot_ccpair_pfet01v8lvt_w0p42_l0p35_f4_abba_d1"
    assert mirror(w=1.0).name != mirror(w=1.005).name
    assert ccpair(pattern="2d").name != ccpair().name
    assert mirror(dummies=2).name != mirror().name


# Pelgrom hand value from the kit's continuous models

def test_hand_value_of_the_nfet_pair_from_the_kit():
    # nfet_01v8 scales its draw by the size factor of its delvto line
    scale = (0.008 * 8 / 1.0 + 0.992) * (0.035 * 7 / 2.0 + 0.965) * (0.001 * 56 / 2.0 + 0.999)
    assert vth_sigma("nfet_01v8", 2.0, 1.0) == pytest.approx(3.356e-3 / math.sqrt(2) * scale,
                                                           rel=1e-9)
    assert pair_offset_sigma("nfet_01v8", 2.0, 1.0, 4) == pytest.approx(1.979e-3, abs=1e-6)


def test_hand_value_of_the_pfet_draw_is_not_scaled():
    assert vth_sigma("pfet_01v8", 2.0, 1.0) == pytest.approx(5.856e-3 / math.sqrt(2), rel=1e-9)
    assert vth_sigma("nfet_01v8_lvt", 1.0, 4.0) == pytest.approx(5.456e-3 / 2.0, rel=1e-9)


def test_pelgrom_row_band_is_the_hand_value_over_and_times_one_and_a_half():
    config = tomllib.loads(Path("signoff/primitives.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "char_ccpair_offset_pelgrom")
    assert row["figure"] == "ccpair.offset_n_abba_40u"
    assert (row["samples"], row["statistic"]) == (40, "sigma")
    hand = 1000 * pair_offset_sigma("nfet_01v8", 2.0, 1.0, 4)
    assert row["min"] == pytest.approx(hand / 1.5, abs=0.001)
    assert row["max"] == pytest.approx(hand * 1.5, abs=0.001)
    # a factor of 2 either way falls outside the band
    assert hand / 2 < row["min"] and 2 * hand > row["max"]


# the draws of delvto, checked on model files made here

def test_two_draws_add_in_quadrature(fet_models):
    root = fet_models(delvto="swx_vth+3e-3*AGAUSS(0,1.0,1)")
    assert vth_sigma("nfet_01v8", 1.0, 1.0, root) == pytest.approx(5e-3, rel=1e-9)


def test_a_parameter_read_twice_draws_once(fet_models):
    root = fet_models(delvto="(swx_vth+swx_vth)/2")
    assert vth_sigma("nfet_01v8", 1.0, 1.0, root) == pytest.approx(4e-3, rel=1e-9)


@pytest.mark.parametrize("kwargs, message", [
    (dict(delvto="0.01*sw_vth0_n"), r"swx_vth carries a mismatch draw outside delvto"),
    (dict(swx="sw_vth0_n"), r"delvto carries no mismatch draw"),
    (dict(delvto="swx_vth*(1+sw_vth0_n)"), r"depends on a corner shift"),
    (dict(toxe="4e-9*(1+0.003*AGAUSS(0,1.0,1))"), r"toxe carries a mismatch draw outside delvto"),
    (dict(toxe="4e-9} vth0 = '0.5+0.003*AGAUSS(0,1.0,1)' x = {1"),
     r"vth0 carries a mismatch draw outside delvto"),
    (dict(toxe="4e-9}\nrx d s 'AGAUSS(0,1.0,1)' x = {1"), r"unreadable mismatch statement"),
    (dict(delvto="swx_vth+GAUSS(0,0.01,1)"), r"gauss\(\) is a process draw"),
])
def test_unusable_draw_fails(fet_models, kwargs, message):
    with pytest.raises(ModelError, match=message):
        vth_sigma("nfet_01v8", 1.0, 1.0, fet_models(**kwargs))


def test_pair_needs_whole_fingers():
    with pytest.raises(ModelError, match=r"fingers must be a whole number"):
        pair_offset_sigma("nfet_01v8", 1.0, 1.0, 0)
