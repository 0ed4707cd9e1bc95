"""Technology reader: layer numbers from the kit's layer file, and clear refusals."""

import pytest

from spotbiaslib.tech import TechError, layer_map, rules
from spotbiaslib.tech.layers import LayerMap, parse_layer_properties


def test_kit_layers_read():
    layers = layer_map()
    assert layers("met1") == (68, 20)
    assert layers("met1", "label") == (68, 5)
    assert layers("dnwell") == (64, 18)
    assert layers("lvtn") == (125, 44)


def test_unknown_layer_names_itself():
    with pytest.raises(TechError, match="nolayer.drawing"):
        layer_map()("nolayer")


def test_empty_pdk_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(TechError, match="PDK_ROOT is not set"):
        layer_map()


def test_other_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(TechError, match="nokit"):
        layer_map()


def test_missing_layer_file_fails(tmp_path):
    with pytest.raises(TechError, match="not found"):
        layer_map(pdk_root=str(tmp_path))


def test_garbled_layer_file_fails(tmp_path):
    path = tmp_path / "sky130A.lyp"
    path.write_text("<layer-properties><properties><name>met1")
    with pytest.raises(TechError, match="cannot be parsed"):
        parse_layer_properties(path)


def test_layer_file_without_layers_fails(tmp_path):
    path = tmp_path / "sky130A.lyp"
    path.write_text("<layer-properties></layer-properties>")
    with pytest.raises(TechError, match="holds no layers"):
        parse_layer_properties(path)


def test_name_and_source_must_agree(tmp_path):
    path = tmp_path / "sky130A.lyp"
    path.write_text("<layer-properties><properties><name>met1.drawing - 68/20</name>"
                    "<source>69/20@1</source></properties></layer-properties>")
    with pytest.raises(TechError, match="disagrees"):
        parse_layer_properties(path)


def test_rules_by_name():
    assert rules.rule("licon.1") == 0.17
    with pytest.raises(TechError, match="no design rule named"):
        rules.rule("licon.99")


def test_grid():
    assert rules.on_grid(0.155) and not rules.on_grid(0.152)
    assert rules.snap_up(0.151) == 0.155 and rules.snap_up(0.15) == 0.15


def layer_file(tmp_path, *entries):
    path = tmp_path / "sky130A.lyp"
    path.write_text("<layer-properties>" + "".join(
        f"<properties><name>{name}</name><source>{source}</source></properties>"
        for name, source in entries) + "</layer-properties>")
    return LayerMap(parse_layer_properties(path), str(path))


def test_layer_without_purpose_is_found():
    assert layer_map()("urpm", None) == (79, 20)
    with pytest.raises(TechError, match="urpm.drawing is not in"):
        layer_map()("urpm")


def test_layer_without_purpose_from_a_file(tmp_path):
    layers = layer_file(tmp_path, ("poly.drawing - 66/20", "66/20@1"), ("urpm - 79/20", "79/20@1"))
    assert layers("urpm", None) == (79, 20)
    assert layers("poly") == (66, 20)
    with pytest.raises(TechError, match="layer poly is not in"):
        layers("poly", None)


def test_garbled_layer_without_purpose_fails(tmp_path):
    with pytest.raises(TechError, match="disagrees"):
        layer_file(tmp_path, ("urpm - 79/20", "79/21@1"))
    layers = layer_file(tmp_path, ("poly.drawing - 66/20", "66/20@1"), ("urpm - 79/2x", "79/20@1"))
    with pytest.raises(TechError, match="layer urpm is not in"):
        layers("urpm", None)


@pytest.mark.parametrize("first, second", [("235/0", "236/0"), ("236/0", "235/0")])
def test_name_with_two_numbers_fails(tmp_path, first, second):
    entries = [(f"boundary - {number}", f"{number}@1") for number in (first, second, first)]
    layers = layer_file(tmp_path, *entries)
    with pytest.raises(TechError, match="boundary has more than one number"):
        layers("boundary", None)
    with pytest.raises(TechError, match="boundary has more than one number"):
        layer_map()("boundary", None)
