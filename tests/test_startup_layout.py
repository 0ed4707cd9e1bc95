"""Start-up cell layout: ports, devices read back from the GDS, rings, well records, refusals."""

import importlib
import json
from collections import Counter

import gdstk
import klayout.db as db
import pytest

import spotbiaslib.sizing.startup as table
from spotbiaslib.blocks import startup
from spotbiaslib.blocks.__main__ import build
from spotbiaslib.checks.rings import check_record
from spotbiaslib.primitives.drawing import ParameterError
from spotbiaslib.primitives.island import island, junctions
from spotbiaslib.sizing.relations import SizingError
from spotbiaslib.sizing.stage import Size
from spotbiaslib.tech import layer_map
from test_stage_layout import capm_sizes, drawn_devices, read, region, stacked

CELL = table.STARTUP
# the package exports the function under the module's name
generator = importlib.import_module("spotbiaslib.blocks.startup")

# every role other than in the table, fingers and the other threshold included
SECOND_SIZES = {
    "unit_n": Size("nfet_01v8", 2.0, 0.15, 2),
    "unit_p": Size("pfet_01v8_lvt", 1.5, 0.75, 3),
    "clamp_n": Size("nfet_01v8", 0.42, 0.6),
    "clamp_p": Size("pfet_01v8", 0.5, 1.5),
    "follower": Size("pfet_01v8_lvt", 2.5, 0.5),
    "selector": Size("nfet_01v8", 1.0, 0.3),
    "x_pick": Size("pfet_01v8", 0.5, 0.5, 2),
    "x_feed": Size("pfet_01v8_lvt", 1.0, 0.35),
    "x_selector": Size("nfet_01v8", 0.5, 0.15),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    primitive = startup()
    primitive.write(folder, spice=False)
    return folder, primitive


def met3_labels(folder):
    """Every met3 label of the top cell by text, as (x, y), each checked to lie on met3."""
    layout = read(folder, CELL)
    metal = region(layout, "met3")
    index = layout.find_layer(*layer_map()("met3", "label"))
    found = {}
    for shape in layout.top_cell().shapes(index).each():
        text = shape.text
        point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert not (point & metal).is_empty(), f"label {text.string} is off met3"
        found.setdefault(text.string, []).append((text.x * layout.dbu, text.y * layout.dbu))
    return found


def table_devices(sizes):
    expected = Counter()
    for device in table.DEVICES:
        size = sizes[device.role]
        expected[(size.model, size.w, size.l)] += size.fingers
    return expected


def device_lines(spice):
    return sorted(line.split(None, 1)[1] for line in spice.splitlines() if line.startswith("X"))


def left_edge(folder):
    cell = gdstk.read_gds(str(folder / "gds" / f"{CELL}.gds")).top_level()[0]
    return cell.bounding_box()[0][0]


# ports and labels

def test_every_port_is_one_met3_label_at_the_left_edge(built):
    folder, primitive = built
    assert primitive.ports == table.PORTS
    labels = met3_labels(folder)
    edge = left_edge(folder)
    for port in table.PORTS:
        assert len(labels.get(port, [])) == 1, f"port {port}: {labels.get(port)}"
        assert labels[port][0][0] - edge < 1.0, port


def test_inner_nets_are_labelled_on_met3(built):
    folder, _ = built
    labels = met3_labels(folder)
    assert all(len(labels.get(net, [])) == 1 for net in table.INNER), labels


# devices and connections

def test_drawn_devices_equal_the_device_table(built):
    folder, _ = built
    layout = read(folder, CELL)
    assert drawn_devices(layout) == table_devices(table.SIZES)
    side = table.CAP_SIDE
    assert capm_sizes(layout) == [(side, side)] * len(table.CAPACITORS)


def test_own_netlist_lists_the_schematic_device_by_device(built):
    _, primitive = built
    assert device_lines(primitive.spice) == device_lines(table.schematic())


def test_drawing_reads_no_connectivity_of_the_table(monkeypatch):
    before = startup().spice
    for name in ("DEVICES", "CAPACITORS", "WELLS", "REASONS", "schematic", "size_rows"):
        monkeypatch.setattr(table, name, None)
    assert startup().spice == before


def test_cell_follows_a_second_set_of_sizes(tmp_path):
    sizes = SECOND_SIZES
    assert all(sizes[role] != table.SIZES[role] for role in table.SIZES)
    for side in (16.0, 4.0):
        primitive = startup(sizes=sizes, cap_side=side)
        primitive.write(tmp_path, spice=False)
        layout = read(tmp_path, CELL)
        assert drawn_devices(layout) == table_devices(sizes)
        assert capm_sizes(layout) == [(side, side)] * 4
        assert device_lines(primitive.spice) == device_lines(table.schematic(sizes, side))
        assert check_record(tmp_path / "rings" / f"{CELL}.json") == []
        labels = met3_labels(tmp_path)
        assert all(labels[port][0][0] - left_edge(tmp_path) < 1.0 for port in table.PORTS)


# rings

def test_rings_of_both_islands_are_recorded_and_closed(built):
    folder, primitive = built
    names = [ring["name"] for ring in primitive.rings]
    assert names == [f"{ring}_{unit}" for unit in ("negative", "positive")
                     for ring in ("pwell_tap", "nwell_tap", "guard", "substrate_tap")]
    assert check_record(folder / "rings" / f"{CELL}.json") == []


def test_gap_in_the_positive_guard_ring_fails_the_ring_check(tmp_path):
    primitive = startup()
    guard = next(ring for ring in primitive.rings if ring["name"] == "guard_positive")
    x0, y0, x1, _ = next(band for band in guard["bands"] if band["name"] == "tap")["outer"]
    number = layer_map()("tap")
    cut = gdstk.rectangle(((x0 + x1) / 2, y0 - 1), ((x0 + x1) / 2 + 0.3, y0 + 1))
    taps = [p for p in primitive.cell.polygons if (p.layer, p.datatype) == number]
    primitive.cell.remove(*taps)
    primitive.cell.add(*gdstk.boolean(taps, cut, "not", layer=number[0], datatype=number[1]))
    primitive.write(tmp_path, spice=False)
    faults = check_record(tmp_path / "rings" / f"{CELL}.json")
    assert faults and all("ring guard_positive, band tap: gap" in fault for fault in faults)


# well records

def test_well_records_of_the_three_blocks(tmp_path):
    (tmp_path / "wells").mkdir()
    (tmp_path / "wells" / "spot_cp_renamed.json").write_text("{}\n")
    assert build(tmp_path) == ["spot_cp_stage", "spot_cp_stage_bypass", CELL]
    records = {path.stem: json.loads(path.read_text())
               for path in (tmp_path / "wells").glob("*.json")}
    assert sorted(records) == ["spot_cp_stage", "spot_cp_stage_bypass", CELL]
    assert (tmp_path / "wells" / f"{CELL}.json").read_text() == (
        '{"cell": "spot_cp_startup", "wells": ['
        '{"kind": "p-well", "anode": "pw", "cathode": "ws", '
        '"name": "p-well pw to deep n-well ws"}, '
        '{"kind": "substrate", "anode": "VSS", "cathode": "ws", '
        '"name": "deep n-well ws to substrate"}]}\n')
    for cell in ("spot_cp_stage", "spot_cp_stage_bypass"):
        assert records[cell] == {"cell": cell, "wells": [
            {"kind": "p-well", "anode": "vn", "cathode": "w",
             "name": "p-well vn to deep n-well w"},
            {"kind": "substrate", "anode": "VSS", "cathode": "w",
             "name": "deep n-well w to substrate"}]}


def test_drawn_well_junctions_equal_the_table():
    assert [(well["anode"], well["cathode"], well["name"]) for well in startup().wells] == \
        table.WELLS


def test_well_records_follow_the_nets_drawn(monkeypatch):
    monkeypatch.setattr(generator, "NEGATIVE_WELLS",
                        {"pwell": "VSS", "dnwell": "ws", "substrate": "VSS"})
    primitive = startup()
    assert [(well["anode"], well["cathode"]) for well in primitive.wells] == [
        ("pw", "ws"), ("VSS", "ws"), ("VSS", "ws")]
    bodies = {line.split()[0][1:]: line.split()[4] for line in primitive.spice.splitlines()
              if line.startswith("XM")}
    negative = [name for name, *_ in generator.NEGATIVE_NFETS]
    assert {bodies[name] for name in negative} == {"VSS"}
    assert {bodies[name] for name, *_ in generator.POSITIVE_NFETS} == {"pw"}


def test_junctions_put_p_wells_first_in_either_order():
    drawing, nrow, prow = stacked(0.0)
    low = island(drawing, nrow, prow, "low", {"pwell": "a", "dnwell": "w", "substrate": "VSS"})
    drawing, nrow, prow = stacked(0.0)
    high = island(drawing, nrow, prow, "high", {"pwell": "b", "dnwell": "w", "substrate": "VSS"})
    for islands, pwells in (([low, high], ["a", "b"]), ([high, low], ["b", "a"])):
        found = junctions(islands)
        assert [junction["kind"] for junction in found] == ["p-well", "p-well", "substrate"]
        assert [junction["anode"] for junction in found[:2]] == pwells


def test_island_without_nets_records_no_junctions():
    drawing, nrow, prow = stacked(0.0)
    assert island(drawing, nrow, prow, "test").junctions == []


@pytest.mark.parametrize("nets", [{"pwell": "a", "nwell": "w", "substrate": "VSS"},
                                  {"pwell": "a", "dnwell": "w"}])
def test_island_refuses_nets_of_unknown_wells(nets):
    drawing, nrow, prow = stacked(0.0)
    with pytest.raises(ParameterError, match="pwell, dnwell and substrate"):
        island(drawing, nrow, prow, "test", nets)


# sizes

def test_every_role_has_a_reason():
    rows = table.size_rows()
    assert [row[0] for row in rows] == list(table.SIZES)
    assert all(row[5] for row in rows)


def test_role_without_a_reason_refused():
    sizes = dict(table.SIZES)
    sizes["spare"] = Size("nfet_01v8", 1.0, 0.15)
    with pytest.raises(SizingError, match="roles without a size or a reason: spare"):
        table.size_rows(sizes)


# refusals

@pytest.mark.parametrize("role, size, message", [
    ("unit_n", Size("pfet_01v8", 1.0, 0.15), r"pfet_01v8 is not a nfet"),
    ("follower", Size("pfet_01v8_lvt", 1.0, 0.30), r"below 0.35 um"),
    ("clamp_p", Size("pfet_01v8", 0.42, 1.003), r"off the 0.005 um grid"),
    ("selector", Size("nfet_01v8_lvt", 30.0, 0.5, 12), r"past 15.0 um \(LU.2.1, latch-up\)"),
])
def test_sizes_the_generator_cannot_draw_are_refused(role, size, message):
    sizes = dict(table.SIZES)
    sizes[role] = size
    with pytest.raises(ParameterError, match=message):
        startup(sizes=sizes)


def test_missing_role_refused():
    sizes = dict(table.SIZES)
    del sizes["clamp_n"]
    with pytest.raises(ParameterError, match="Mcn1: no size for the role 'clamp_n'"):
        startup(sizes=sizes)


@pytest.mark.parametrize("side, message", [(1.995, "below 2.0 um"), (30.005, "above 30.0 um"),
                                           ("12", "must be a number")])
def test_capacitor_side_outside_the_kit_refused(side, message):
    with pytest.raises(ParameterError, match=message):
        startup(cap_side=side)
