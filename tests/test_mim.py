"""MIM arrays: ports and labels, one device per unit, groups, refusals, spacing and hand value."""

import itertools
import tomllib
from pathlib import Path

import gdstk
import pytest

from spotbiaslib.cells import MIM_LIBRARY, MIM_UNIT_1PF, primitives
from spotbiaslib.primitives import ParameterError, mim_array
from conftest import MIM_MODEL, MIM_RC
from spotbiaslib.primitives.mim import (HAND_TOLERANCE, MODEL, STUB, group_pattern,
                                        hand_capacitance, kit_parameters)
from spotbiaslib.tech import layer_map
from spotbiaslib.tech.models import ModelError
from spotbiaslib.tech.rules import rule


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    mims = [primitive for primitive in primitives() if primitive.name.startswith("spot_mim_array")]
    for primitive in mims:
        primitive.write(folder)
    return folder, mims


def shapes(library_cell, layer):
    number = layer_map()(layer)
    return [polygon.bounding_box() for polygon in library_cell.polygons
            if (polygon.layer, polygon.datatype) == number]


def top_cell(folder, primitive):
    return gdstk.read_gds(str(folder / "gds" / f"{primitive.name}.gds")).top_level()[0]


def test_library_holds_the_five_arrays(cells):
    _, mims = cells
    assert [p.name for p in mims] == [
        "spot_mim_array_w22p195_l22p195_r1c1_g0",
        "spot_mim_array_w22p195_l22p195_r2c2_g0110",
        "spot_mim_array_w2p00_l2p00_r2c2_g0000",
        "spot_mim_array_w4p00_l6p00_r3c3_g010101010",
        "spot_mim_array_w8p00_l8p08_r3c2_g010110"]
    assert len(MIM_LIBRARY) == len(mims)


def test_ports_equal_labels(cells):
    folder, mims = cells
    met4, met3 = layer_map()("met4", "label"), layer_map()("met3", "label")
    for primitive in mims:
        top = top_cell(folder, primitive)
        tops = sorted(label.text for label in top.labels if (label.layer, label.texttype) == met4)
        bottoms = [label.text for label in top.labels if (label.layer, label.texttype) == met3]
        groups = sorted(set(primitive.params["groups"]))
        assert tops == [f"t{group}" for group in groups]
        assert bottoms == ["b"]
        assert primitive.ports == tops + ["b"]
        header = next(line for line in primitive.spice.splitlines() if line.startswith(".subckt"))
        assert header.split()[2:] == primitive.ports


def test_labels_sit_on_their_metal(cells):
    folder, mims = cells
    for primitive in mims:
        top = top_cell(folder, primitive)
        for label in top.labels:
            layer = "met4" if label.text.startswith("t") else "met3"
            x, y = label.origin
            assert any(x0 <= x <= x1 and y0 <= y <= y1
                       for (x0, y0), (x1, y1) in shapes(top, layer)), (primitive.name, label.text)


def test_one_kit_device_per_unit(cells):
    _, mims = cells
    for primitive in mims:
        params = primitive.params
        devices = [line.split() for line in primitive.spice.splitlines() if line.startswith("X")]
        assert len(devices) == params["rows"] * params["columns"]
        for words, group in zip(devices, params["groups"]):
            assert words[1:4] == [f"t{group}", "b", MODEL]
            assert words[4:] == [f"w={params['w']:g}", f"l={params['l']:g}"]


def test_one_capm_of_w_by_l_per_unit(cells):
    folder, mims = cells
    for primitive in mims:
        params = primitive.params
        capms = shapes(top_cell(folder, primitive), "capm")
        assert len(capms) == params["rows"] * params["columns"]
        for (x0, y0), (x1, y1) in capms:
            assert x1 - x0 == pytest.approx(params["w"], abs=1e-6)
            assert y1 - y0 == pytest.approx(params["l"], abs=1e-6)


def _gap(a, b):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    dx = max(bx0 - ax1, ax0 - bx1, 0.0)
    dy = max(by0 - ay1, ay0 - by1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def test_units_keep_the_full_capm_spacing(cells):
    folder, mims = cells
    for primitive in mims:
        capms = shapes(top_cell(folder, primitive), "capm")
        if len(capms) < 2:
            continue
        closest = min(_gap(a, b) for a, b in itertools.combinations(capms, 2))
        assert closest >= rule("capm.2a") - 1e-6
        if primitive.params["rows"] > 1:
            # rows are drawn at exactly capm.2a, so a cut in that spacing is a DRC fault
            assert closest == pytest.approx(rule("capm.2a"), abs=1e-6)


def test_stubs_stay_narrower_than_a_wide_plate(cells):
    # a stub 3 um or taller joins its plate's wide metal, and Magic's met4.5a then fails two
    # stubs of one group in adjacent rows, as a random draw showed
    folder, mims = cells
    for primitive in mims:
        top = top_cell(folder, primitive)
        capms = shapes(top, "capm")
        met4 = shapes(top, "met4")
        plates = [box for box in met4 if any(capm[0][0] <= box[0][0] and box[1][0] <= capm[1][0]
                                             and capm[0][1] <= box[0][1] and box[1][1] <= capm[1][1]
                                             for capm in capms)]
        stubs = [box for box in met4 if box not in plates
                 and any(abs(box[1][0] - plate[0][0]) < 1e-6 or abs(box[0][0] - plate[1][0]) < 1e-6
                         for plate in plates)]
        assert len(stubs) == (len(plates) if len(plates) > 1 else 0)
        assert all(y1 - y0 <= STUB + 1e-6 < 3.0 for (_, y0), (_, y1) in stubs)


def test_bottom_plate_encloses_every_capm(cells):
    folder, mims = cells
    for primitive in mims:
        top = top_cell(folder, primitive)
        (mx0, my0), (mx1, my1) = shapes(top, "met3")[0]
        assert len(shapes(top, "met3")) == 1
        for (x0, y0), (x1, y1) in shapes(top, "capm"):
            assert min(x0 - mx0, y0 - my0, mx1 - x1, my1 - y1) >= rule("capm.3") - 1e-6


# groups

def test_two_groups_interleave_as_a_checkerboard():
    assert group_pattern(2, 2, 2) == [0, 1, 1, 0]
    assert group_pattern(3, 3, 2) == [0, 1, 0, 1, 0, 1, 0, 1, 0]
    assert group_pattern(1, 4, 2) == [0, 1, 0, 1]
    assert group_pattern(2, 3, 1) == [0] * 6


def test_group_list_is_kept_in_order():
    primitive = mim_array(w=2.0, l=2.0, rows=1, columns=4, groups=[0, 0, 1, 1])
    assert primitive.params["groups"] == [0, 0, 1, 1]
    assert primitive.name == "spot_mim_array_w2p00_l2p00_r1c4_g0011"
    devices = [line.split()[1] for line in primitive.spice.splitlines() if line.startswith("X")]
    assert devices == ["t0", "t0", "t1", "t1"]
    other = mim_array(w=2.0, l=2.0, rows=1, columns=4, groups=[1, 1, 0, 0])
    assert other.name != primitive.name


def test_single_unit_has_no_routing():
    primitive = mim_array(w=MIM_UNIT_1PF, l=MIM_UNIT_1PF)
    assert primitive.ports == ["t0", "b"]
    assert len(shapes(primitive.cell, "met4")) == 1


# refusals

@pytest.mark.parametrize("kwargs, message", [
    (dict(w=1.995), r"w = 1.995 um is below 2.0 um, the kit's smallest .*capm.1"),
    (dict(l=1.995), r"l = 1.995 um is below 2.0 um"),
    (dict(w=30.005), r"w = 30.005 um is above 30.0 um, the kit's largest"),
    (dict(l=30.005), r"l = 30.005 um is above 30.0 um"),
    (dict(w=2.003), r"off the 0.005 um grid"),
    (dict(l="2.0"), r"l must be a number"),
    (dict(rows=0), r"rows must be a whole number of at least 1"),
    (dict(columns=1.5), r"columns must be a whole number"),
    (dict(rows=True), r"rows must be a whole number"),
    (dict(rows=2, columns=2, groups=3), r"groups = 3 must lie between 1 and 2 .*met4 joins"),
    (dict(groups=0), r"groups = 0 must lie between 1 and 1"),
    (dict(groups=2), r"groups = 2 must lie between 1 and 1"),
    (dict(rows=2, groups=[0, 1, 1]), r"groups lists 3 units, the array has 2"),
    (dict(rows=2, groups=[0, 2]), r"from 0 without a gap"),
    (dict(rows=2, groups=[1, 1]), r"from 0 without a gap"),
    (dict(rows=2, groups=[0, 1.0]), r"whole numbers"),
    (dict(rows=3, groups=[0, 1, 2]), r"3 groups, met4 joins at most 2"),
    (dict(groups="01"), r"whole number or a list"),
])
def test_refusals_name_the_limit(kwargs, message):
    with pytest.raises(ParameterError, match=message):
        mim_array(**kwargs)


def test_range_ends_build():
    assert mim_array(w=2.0, l=30.0).ports == ["t0", "b"]
    assert mim_array(w=30.0, l=2.0, rows=1, columns=2, groups=2).ports == ["t0", "t1", "b"]
    assert rule("capm.1") <= 2.0


# hand value

def test_unit_is_the_grid_side_nearest_1pf():
    error = {side: abs(hand_capacitance(side, side) - 1e-12)
             for side in (MIM_UNIT_1PF - 0.005, MIM_UNIT_1PF, MIM_UNIT_1PF + 0.005)}
    assert min(error, key=error.get) == MIM_UNIT_1PF
    assert round(hand_capacitance(MIM_UNIT_1PF, MIM_UNIT_1PF) * 1e12, 2) == 1.00


def test_hand_value_of_the_kit():
    assert kit_parameters("tt") == pytest.approx(
        {"camimc": 2.0e-15, "cpmimc": 0.19e-15, "m3_dw": -0.025e-6, "tol_m3": 0.0})
    # 2 fF/um2 on 22.17 um squared and 0.19 fF/um on its perimeter
    assert hand_capacitance(22.195, 22.195) == pytest.approx(983.0178e-15 + 16.8492e-15, rel=1e-6)
    assert hand_capacitance(4.0, 6.0) == pytest.approx(hand_capacitance(6.0, 4.0))
    assert hand_capacitance(4.0, 6.0) < hand_capacitance(6.0, 6.0)


def test_hand_value_has_no_corner_term():
    tt = hand_capacitance(MIM_UNIT_1PF, MIM_UNIT_1PF, "tt")
    assert hand_capacitance(MIM_UNIT_1PF, MIM_UNIT_1PF, "ss") == tt
    assert hand_capacitance(MIM_UNIT_1PF, MIM_UNIT_1PF, "ff") == tt


@pytest.mark.parametrize("row, units", [("char_mim_c_unit_hand", 1), ("char_mim_c_pair_hand", 2)])
def test_toml_rows_hold_the_hand_value(row, units):
    config = tomllib.loads(Path("signoff/primitives.toml").read_text())
    spec = next(spec for spec in config["spec"] if spec["name"] == row)
    hand = units * hand_capacitance(MIM_UNIT_1PF, MIM_UNIT_1PF) * 1e12
    assert spec["corners"] == ["tt"] and spec["unit"] == "pF"
    assert spec["min"] == pytest.approx(hand * (1 - HAND_TOLERANCE), abs=1e-4)
    assert spec["max"] == pytest.approx(hand * (1 + HAND_TOLERANCE), abs=1e-4)
    # tight enough to catch a factor of two either way
    assert spec["max"] < 2 * spec["min"] and spec["min"] > hand / 2


# the kit's formula and parameters, checked on model files made here

@pytest.mark.parametrize("replace, message", [
    (dict(rc="* no parameters\n"), r"m3_dw is not set"),
    (dict(rc=MIM_RC + ".param m3_dw = 0.025u\n"), r"m3_dw is set to different values"),
    (dict(mim=MIM_MODEL.replace("*2'", "*4'")), r"cperim is .*expected"),
    (dict(mim=MIM_MODEL.replace(".param carea", "* .param carea")), r"carea is None"),
])
def test_other_formula_or_parameters_fail(mim_models, replace, message):
    with pytest.raises(ModelError, match=message):
        hand_capacitance(22.195, 22.195, pdk_root=mim_models(**replace))


def test_parameters_set_twice_alike_read(mim_models):
    root = mim_models(rc=MIM_RC + ".param m3_dw = -0.025u\n")
    assert hand_capacitance(22.195, 22.195, pdk_root=root) == \
        pytest.approx(hand_capacitance(22.195, 22.195), rel=1e-12)
