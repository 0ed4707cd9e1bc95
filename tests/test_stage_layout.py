"""Stage layouts: ports, devices read back from the GDS, rings, refusals, and the shared pieces."""

from collections import Counter
from dataclasses import replace

import gdstk
import klayout.db as db
import pytest

import spotbiaslib.sizing.stage as table
from spotbiaslib.blocks import stage
from spotbiaslib.blocks.routing import STUB, Channel, Router
from spotbiaslib.checks.rings import check_record
from spotbiaslib.primitives.drawing import Box, Drawing, ParameterError
from spotbiaslib.primitives.island import (Row, Terminal, guard_tap, island, island_gap,
                                           pwell_hole)
from spotbiaslib.primitives.mos import MosParams, draw_mos
from spotbiaslib.tech import layer_map
from spotbiaslib.tech.rules import GRID, rule, snap

VARIANTS = (table.STAGE, table.BYPASS)
METALS = ("met1", "met2", "met3", "met4")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    cells = {variant: stage(variant) for variant in VARIANTS}
    for primitive in cells.values():
        primitive.write(folder, spice=False)
    return folder, cells


def read(folder, name):
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    return layout


def region(layout, name):
    number = layer_map()(name)
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def drawn_devices(layout):
    """(model, w, l) of every gate in the GDS: poly over diff, typed by implant and lvtn."""
    um = layout.dbu
    gates = region(layout, "poly") & region(layout, "diff")
    nsdm, psdm, lvtn = (region(layout, name) for name in ("nsdm", "psdm", "lvtn"))
    found = []
    for gate in gates.each():
        single = db.Region(gate)
        kind = ("nfet" if not (single & nsdm).is_empty()
                else "pfet" if not (single & psdm).is_empty() else "?")
        model = f"{kind}_01v8" + ("_lvt" if not (single & lvtn).is_empty() else "")
        box = gate.bbox()
        found.append((model, round(box.height() * um, 3), round(box.width() * um, 3)))
    return Counter(found)


def table_devices(variant, sizes):
    expected = Counter()
    for device in table.devices(variant):
        size = sizes[device.role]
        expected[(size.model, size.w, size.l)] += size.fingers
    return expected


def capm_sizes(layout):
    um = layout.dbu
    return sorted((round(p.bbox().width() * um, 3), round(p.bbox().height() * um, 3))
                  for p in region(layout, "capm").each())


# ports

@pytest.mark.parametrize("variant", VARIANTS)
def test_every_port_is_one_label_on_metal_in_the_top_cell(built, variant):
    folder, cells = built
    primitive = cells[variant]
    assert primitive.ports == table.ports(variant)
    layout = read(folder, variant)
    labels = {}
    for name in METALS:
        index = layout.find_layer(*layer_map()(name, "label"))
        if index is None:
            continue
        metal = region(layout, name)
        for shape in layout.top_cell().shapes(index).each():
            text = shape.text
            point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not (point & metal).is_empty(), f"label {text.string} is off {name}"
            labels.setdefault(text.string, []).append(name)
    for port in primitive.ports:
        assert len(labels.get(port, [])) == 1, f"port {port}: {labels.get(port)}"
        assert labels[port][0] in ("met3", "met4")


@pytest.mark.parametrize("variant", VARIANTS)
def test_port_labels_lie_at_the_cell_edge(built, variant):
    folder, cells = built
    cell = gdstk.read_gds(str(folder / "gds" / f"{variant}.gds")).top_level()[0]
    (x0, _), (x1, _) = cell.bounding_box()
    for label in cell.labels:
        if label.text in cells[variant].ports:
            assert label.origin[0] - x0 < 1.0 or x1 - label.origin[0] < 1.0, label.text


# devices, read back from the GDS

@pytest.mark.parametrize("variant", VARIANTS)
def test_drawn_devices_equal_the_device_table(built, variant):
    folder, _ = built
    layout = read(folder, variant)
    assert drawn_devices(layout) == table_devices(variant, table.SIZES)
    side = table.CFLY_SIDE
    assert capm_sizes(layout) == [(side, side)] * len(table.CAPACITORS)


@pytest.mark.parametrize("variant", VARIANTS)
def test_own_netlist_lists_the_table_device_by_device(built, variant):
    _, cells = built
    drawn = sorted(line.split(None, 1)[1] for line in cells[variant].spice.splitlines()
                   if line.startswith("X"))
    listed = sorted(line.split(None, 1)[1] for line in table.schematic(variant).splitlines()
                    if line.startswith("X"))
    assert drawn == listed


def test_drawing_reads_no_connectivity_of_the_table(monkeypatch):
    before = stage(table.BYPASS).spice
    monkeypatch.setattr(table, "DEVICES", [])
    monkeypatch.setattr(table, "CAPACITORS", [])
    monkeypatch.setattr(table, "schematic", None)
    assert stage(table.BYPASS).spice == before


def test_cell_follows_a_changed_size(tmp_path):
    sizes = dict(table.SIZES)
    sizes["doubler_p"] = replace(sizes["doubler_p"], w=3.5, fingers=4)
    sizes["switch_n"] = replace(sizes["switch_n"], model="nfet_01v8", l=0.3)
    primitive = stage(table.STAGE, sizes=sizes, cfly_side=20.0)
    primitive.write(tmp_path, spice=False)
    layout = read(tmp_path, table.STAGE)
    assert drawn_devices(layout) == table_devices(table.STAGE, sizes)
    assert capm_sizes(layout) == [(20.0, 20.0)] * 2
    assert check_record(tmp_path / "rings" / f"{table.STAGE}.json") == []


# rings

@pytest.mark.parametrize("variant", VARIANTS)
def test_rings_are_recorded_and_closed(built, variant):
    folder, cells = built
    names = [ring["name"] for ring in cells[variant].rings]
    assert names == ["pwell_tap", "nwell_tap", "guard", "substrate_tap"]
    assert check_record(folder / "rings" / f"{variant}.json") == []


def test_gap_in_the_guard_ring_fails_the_ring_check(tmp_path):
    primitive = stage(table.STAGE)
    guard = next(ring for ring in primitive.rings if ring["name"] == "guard")
    x0, y0, x1, _ = next(band for band in guard["bands"] if band["name"] == "tap")["outer"]
    middle = snap((x0 + x1) / 2)
    number = layer_map()("tap")
    cut = gdstk.rectangle((middle, y0 - 1), (middle + 0.3, y0 + 1))
    for polygon in [p for p in primitive.cell.polygons if (p.layer, p.datatype) == number]:
        primitive.cell.remove(polygon)
        primitive.cell.add(*gdstk.boolean(polygon, cut, "not", layer=number[0],
                                          datatype=number[1]))
    primitive.write(tmp_path, spice=False)
    faults = check_record(tmp_path / "rings" / f"{table.STAGE}.json")
    assert faults and all("ring guard, band tap: gap" in fault for fault in faults)


@pytest.mark.parametrize("layer", ["dnwell", "nwell"])
def test_island_well_removed_fails_ring_check(tmp_path, layer):
    primitive = stage(table.STAGE)
    number = layer_map()(layer)
    primitive.cell.remove(*[p for p in primitive.cell.polygons
                            if (p.layer, p.datatype) == number])
    primitive.cell.add(gdstk.rectangle((-50, -50), (-40, -40), layer=number[0],
                                       datatype=number[1]))
    primitive.write(tmp_path, spice=False)
    faults = check_record(tmp_path / "rings" / f"{table.STAGE}.json")
    assert faults and all(f"band {layer}: gap" in fault for fault in faults)


# refusals

def widest_accepted(role, low, high, **fixed):
    """Largest w on the grid, between low and high, at which the stage is drawn."""
    def accepted(steps):
        sizes = dict(table.SIZES)
        sizes[role] = replace(sizes[role], w=snap(steps * GRID), **fixed)
        try:
            stage(table.BYPASS, sizes=sizes)
        except ParameterError:
            return False
        return True
    low, high = round(low / GRID), round(high / GRID)
    assert accepted(low) and not accepted(high)
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if accepted(middle) else (low, middle)
    return snap(low * GRID)


@pytest.mark.parametrize("role, fingers, rule_name", [
    ("doubler_p", 12, "LU.3"), ("bypass", 16, "LU.2.1")])
def test_latchup_reach_refused_one_grid_step_past_the_widest(role, fingers, rule_name):
    w = widest_accepted(role, 5.0, 60.0, fingers=fingers)
    sizes = dict(table.SIZES)
    sizes[role] = replace(sizes[role], w=w, fingers=fingers)
    stage(table.BYPASS, sizes=sizes)
    sizes[role] = replace(sizes[role], w=snap(w + GRID))
    with pytest.raises(ParameterError, match=rf"past 15.0 um \({rule_name}, latch-up\)"):
        stage(table.BYPASS, sizes=sizes)


@pytest.mark.parametrize("role, size, message", [
    ("doubler_n", table.Size("pfet_01v8", 2.0, 0.15), r"pfet_01v8 is not a nfet"),
    ("well", table.Size("pfet_01v8_lvt", 1.0, 0.30), r"below 0.35 um"),
    ("switch_p", table.Size("pfet_01v8_lvt", 1.003, 0.35), r"off the 0.005 um grid"),
])
def test_sizes_the_kit_cannot_build_are_refused(role, size, message):
    sizes = dict(table.SIZES)
    sizes[role] = size
    with pytest.raises(ParameterError, match=message):
        stage(table.STAGE, sizes=sizes)


@pytest.mark.parametrize("variant", ["spot_cp_stage_nokit", ""])
def test_unknown_variant_refused(variant):
    with pytest.raises(ParameterError, match="no stage variant"):
        stage(variant)


# shared pieces

def test_core_without_labels_and_moved():
    drawing = Drawing("core")
    core = draw_mos(drawing, MosParams("nfet_01v8", 1.0, 0.15), "nsdm", labels=None)
    assert drawing.cell.labels == []
    moved = core.moved(1.0, -2.0)
    assert (moved.diff.x0, moved.diff.y0) == (core.diff.x0 + 1.0, core.diff.y0 - 2.0)
    assert moved.gate.width == pytest.approx(core.gate.width)


def test_place_copies_polygons_moved_and_leaves_labels():
    source = Drawing("source")
    source.rect("met1", Box(0.0, 0.0, 1.0, 1.0))
    source.label("met1", "a", (0.5, 0.5))
    target = Drawing("target")
    target.place(source.cell, 2.0, 3.0)
    assert target.cell.labels == []
    (x0, y0), (x1, y1) = target.cell.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((2.0, 3.0, 3.0, 4.0))


def test_write_without_spice(tmp_path):
    primitive = stage(table.STAGE)
    primitive.write(tmp_path, spice=False)
    assert (tmp_path / "gds" / f"{table.STAGE}.gds").is_file()
    assert not (tmp_path / "spice" / f"{table.STAGE}.spice").exists()


def row(body, nets_list, w=1.0):
    model = "nfet_01v8" if body == "n" else "pfet_01v8"
    return Row([(f"M{i}", MosParams(model, w, 0.15), nets) for i, nets in enumerate(nets_list)],
               body)


def test_row_gives_each_device_three_terminals_on_the_grid():
    nets = [{"d": "a", "g": "b", "s": "c"}, {"d": "c", "g": "a", "s": "b"}]
    shared = row("n", nets)
    assert [(t.net, t.up) for t in shared.terminals] == [
        ("b", True), ("a", True), ("c", False), ("a", True), ("c", True), ("b", False)]
    for terminal in shared.terminals:
        assert snap(terminal.x) == terminal.x and snap(terminal.y) == terminal.y
    left, right = shared.devices
    assert right.core.extent.x0 > left.core.extent.x1
    base = left.core.diff.y0
    shared.place(Drawing("placed"), 1.0, 2.0)
    assert shared.devices[0].core.diff.y0 == pytest.approx(base + 2.0)


def test_row_refuses_a_model_of_the_other_type():
    with pytest.raises(ParameterError, match="is not a pfet"):
        Row([("M0", MosParams("nfet_01v8", 1.0, 0.15), {"d": "a", "g": "b", "s": "c"})], "p")


def stacked(extra):
    """An nfet row and a pfet row whose rings stand island_gap() + extra apart."""
    nets = [{"d": "a", "g": "b", "s": "c"}]
    nrow, prow = row("n", nets), row("p", nets)
    drawing = Drawing("island")
    nrow.place(drawing, 0.0, 0.0)
    _, ntap = pwell_hole(nrow)
    prow.place(drawing, 0.0, snap(ntap.y1 + island_gap() + extra - guard_tap(prow).y0))
    return drawing, nrow, prow


def test_island_draws_four_rings_at_the_least_gap():
    drawing, nrow, prow = stacked(0.0)
    wells = island(drawing, nrow, prow, "test")
    assert [ring["name"] for ring in wells.rings] == ["pwell_tap", "nwell_tap", "guard",
                                                      "substrate_tap"]
    assert wells.dnwell.y1 >= guard_tap(prow).y1
    assert wells.nwell.x0 == pytest.approx(wells.dnwell.x0 - rule("nwell.5"))


def test_island_refuses_rows_one_grid_step_too_close():
    drawing, nrow, prow = stacked(-GRID)
    with pytest.raises(ParameterError, match=r"nsd.2"):
        island(drawing, nrow, prow, "test")


@pytest.mark.parametrize("space, refused", [(rule("m2.2"), False), (rule("m2.2") - GRID, True)])
def test_router_refuses_stubs_of_two_nets_closer_than_m2_2(space, refused):
    channel = Channel(["a", "b"], 0.0, upward=True)
    channel.connect(Terminal("a", 0.0, -1.0, True))
    channel.connect(Terminal("b", snap(STUB + space), -1.0, True))
    router = Router(Drawing("router"), [channel])
    if refused:
        with pytest.raises(ParameterError, match="m2.2"):
            router.draw_stubs()
    else:
        router.draw_stubs()


def test_stubs_of_one_net_may_touch_and_order_of_nets_does_not_matter():
    for first, second in (("a", "b"), ("b", "a")):
        channel = Channel([first, second], 0.0, upward=True)
        channel.connect(Terminal("a", 0.0, -1.0, True))
        channel.connect(Terminal("a", 0.1, -1.0, True))
        channel.connect(Terminal("b", 2.0, -1.0, True))
        Router(Drawing("router"), [channel]).draw_stubs()


def test_channel_refuses_a_net_it_has_no_track_for():
    with pytest.raises(ParameterError, match="no track"):
        Channel(["a"], 0.0, upward=False).connect(Terminal("z", 0.0, 0.0, False))


def test_track_without_stub_or_riser_refused():
    router = Router(Drawing("router"), [Channel(["a"], 0.0, upward=True)])
    with pytest.raises(ParameterError, match="neither stub nor riser"):
        router.draw_tracks({}, -5.0, [])
