"""MOS generators: GDS, SPICE and ports from one parameter set, and every refusal."""

import tomllib
from pathlib import Path

import gdstk
import pytest

from spotbiaslib.cells import LIBRARY, primitives, widest
from spotbiaslib.checks.rings import check_record
from spotbiaslib.primitives import ParameterError, nfet_iso, pfet_ring
from spotbiaslib.tech import layer_map


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    cells = list(primitives())
    for primitive in cells:
        primitive.write(folder)
    return folder, cells


@pytest.fixture(scope="module")
def mos(built):
    folder, cells = built
    return folder, [c for c in cells if c.name.startswith(("spot_nfet_iso_", "spot_pfet_ring_"))]


def subckt_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name}")


def test_at_least_eight_cells_cover_four_models():
    models = {model for model, _, _, _ in LIBRARY}
    assert len(LIBRARY) >= 8
    assert models == {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"}
    for model in models:
        lengths = [l for name, _, l, _ in LIBRARY if name == model]
        assert min(lengths) <= 0.35 and max(lengths) >= 0.5
    assert {model for model, _, _, fingers in LIBRARY if fingers > 1} == models


def test_signoff_lists_every_built_cell(built):
    _, cells = built
    config = tomllib.loads(Path("signoff/primitives.toml").read_text())
    assert config["library"]["cells"] == [primitive.name for primitive in cells]


def test_gds_written_and_readable(built):
    folder, cells = built
    for primitive in cells:
        library = gdstk.read_gds(str(folder / "gds" / f"{primitive.name}.gds"))
        tops = library.top_level()
        assert [top.name for top in tops] == [primitive.name]
        assert tops[0].polygons


def test_spice_ports_equal_labelled_ports(mos):
    folder, cells = mos
    met1_label = layer_map()("met1", "label")
    for primitive in cells:
        text = (folder / "spice" / f"{primitive.name}.spice").read_text()
        library = gdstk.read_gds(str(folder / "gds" / f"{primitive.name}.gds"))
        labels = [label.text for label in library.top_level()[0].labels
                  if (label.layer, label.texttype) == met1_label]
        assert subckt_ports(text, primitive.name) == primitive.ports
        assert sorted(labels) == sorted(primitive.ports)


def test_one_kit_device_per_finger(mos):
    _, cells = mos
    for primitive in cells:
        devices = [line for line in primitive.spice.splitlines() if line.startswith("X")]
        assert len(devices) == primitive.params["fingers"]
        assert all(f"sky130_fd_pr__{primitive.params['model']} " in line for line in devices)
        assert all(" m=" not in line for line in devices)


def test_recorded_rings_are_closed(mos):
    folder, cells = mos
    for primitive in cells:
        expected = 2 if primitive.name.startswith("spot_nfet_iso") else 1
        assert len(primitive.rings) == expected
        assert check_record(folder / "rings" / f"{primitive.name}.json") == []


@pytest.mark.parametrize("generator, kwargs, message", [
    (nfet_iso, dict(w=0.40), r"w = 0.4 um is below 0.42 um .*difftap.2"),
    (nfet_iso, dict(model="nfet_01v8_lvt", w=0.36), r"below 0.42 um \(nfet_01v8_lvt"),
    (pfet_ring, dict(model="pfet_01v8_lvt", l=0.30), r"l = 0.3 um is below 0.35 um"),
    (nfet_iso, dict(l=0.145), r"below 0.15 um .*poly.1a"),
    (pfet_ring, dict(fingers=0), r"fingers must be a whole number of at least 1"),
    (pfet_ring, dict(fingers=1.5), r"fingers must be a whole number"),
    (nfet_iso, dict(w=1.003), r"off the 0.005 um grid"),
    (pfet_ring, dict(l=0.1525), r"off the 0.005 um grid"),
    (nfet_iso, dict(model="nfet_g5v0d10v5"), r"unknown model 'nfet_g5v0d10v5'"),
    (nfet_iso, dict(model="pfet_01v8"), r"pfet_01v8 is not a nfet"),
    (pfet_ring, dict(model="nfet_01v8_lvt"), r"nfet_01v8_lvt is not a pfet"),
    (nfet_iso, dict(w="1.0"), r"w must be a number"),
    (nfet_iso, dict(l=120.0), r"past the kit's model bins"),
])
def test_refusals_name_the_limit(generator, kwargs, message):
    with pytest.raises(ParameterError, match=message):
        generator(**kwargs)


@pytest.mark.parametrize("generator, model, rule_name", [
    (nfet_iso, "nfet_01v8", "LU.2.1"), (nfet_iso, "nfet_01v8_lvt", "LU.2.1"),
    (pfet_ring, "pfet_01v8", "LU.3"), (pfet_ring, "pfet_01v8_lvt", "LU.3")])
def test_latchup_reach_refused_one_grid_step_past_the_widest(generator, model, rule_name):
    # 16 fingers of 8 um: the farthest diffusion is half a finger width from the top and
    # bottom sides of the ring
    w = widest(model, 8.0, 16)
    assert 27.0 < w < 29.0
    generator(model=model, w=w, l=8.0, fingers=16)
    with pytest.raises(ParameterError, match=rf"past 15.0 um \({rule_name}, latch-up\)"):
        generator(model=model, w=round(w + 0.005, 3), l=8.0, fingers=16)


@pytest.mark.parametrize("kwargs", [
    dict(model="nfet_01v8", w=29.905, l=16.855, fingers=23),
    dict(model="nfet_01v8_lvt", w=29.11, l=7.47, fingers=9)])
def test_sizes_of_the_first_review_draw_refused(kwargs):
    with pytest.raises(ParameterError, match=r"LU.2.1"):
        nfet_iso(**kwargs)


def test_one_long_finger_takes_the_largest_bin():
    # with one finger every diffusion lies near the left and right sides of the ring
    assert widest("nfet_01v8_lvt", 10.0, 1) == 100.0
    assert widest("pfet_01v8_lvt", 10.0, 1) == 100.0


@pytest.mark.parametrize("generator", [nfet_iso, pfet_ring])
def test_names_one_grid_step_apart_differ(generator):
    model = "nfet_01v8" if generator is nfet_iso else "pfet_01v8"
    assert generator(model=model, w=6.115).name != generator(model=model, w=6.12).name
    assert generator(model=model, l=0.45).name != generator(model=model, l=0.455).name


def test_names_are_exact_on_the_grid():
    names = {nfet_iso(w=round(0.42 + 0.005 * k, 3)).name for k in range(400)}
    assert len(names) == 400
    assert nfet_iso(w=6.115, l=0.15).name == "spot_nfet_iso_01v8_w6p115_l0p15_f1"
    assert pfet_ring(w=1.0, l=0.5).name == "spot_pfet_ring_01v8_w1p00_l0p50_f1"


def test_smallest_legal_sizes_build():
    assert nfet_iso(model="nfet_01v8_lvt", w=0.42, l=0.15).ports == ["d", "g", "s", "b", "w"]
    assert pfet_ring(model="pfet_01v8_lvt", w=0.42, l=0.35).ports == ["d", "g", "s", "b"]


@pytest.mark.parametrize("layer", ["dnwell", "nwell"])
def test_isolation_well_removed_fails_ring_check(tmp_path, layer):
    # DRC and LVS both pass an nfet_iso whose deep n-well is gone, so the ring record holds it
    primitive = nfet_iso(model="nfet_01v8", w=1.0, l=0.15)
    number = layer_map()(layer)
    primitive.cell.remove(*[p for p in primitive.cell.polygons
                            if (p.layer, p.datatype) == number])
    primitive.cell.add(gdstk.rectangle((50, 50), (60, 60), layer=number[0], datatype=number[1]))
    primitive.write(tmp_path)
    faults = check_record(tmp_path / "rings" / f"{primitive.name}.json")
    assert faults and all(f"band {layer}: gap" in fault for fault in faults)
