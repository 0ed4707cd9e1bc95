"""Layout of the pump stage cells spot_cp_stage and spot_cp_stage_bypass."""

from spotbiaslib.blocks.routing import TRACK, TRACK_PITCH, Channel, Router
from spotbiaslib.primitives.drawing import Box, Drawing, ParameterError, Primitive
from spotbiaslib.primitives.island import (Row, guard_tap, island, island_gap, junctions,
                                           pwell_hole, ring_terminal)
from spotbiaslib.primitives.mim import mim_array
from spotbiaslib.primitives.mos import MosParams
from spotbiaslib.sizing.stage import BYPASS, CFLY_SIDE, SIZES, STAGE
from spotbiaslib.tech.rules import rule, snap, snap_up

VARIANTS = (STAGE, BYPASS)

# drawn connectivity: device, size role, drain, gate, source; nfet bodies are vn, pfet bodies w
NFETS = [
    ("Mn22", "doubler_n", "x2", "x1", "vn"),
    ("Mn21", "doubler_n", "x1", "x2", "vn"),
    ("Mn23", "switch_n", "vp", "vpol", "vin"),
    ("Mn24", "switch_n", "vout", "vpol", "vn"),
]
BYPASS_NFETS = [
    ("Mb", "bypass", "vout", "bgate", "vin"),
    ("Mh", "bypass", "vp", "bgate", "vin"),
    ("Mv", "bypass", "vn", "bgate", "vin"),
    ("Mx1", "hold", "x1", "bgate", "vn"),
    ("Mx2", "hold", "x2", "bgate", "vn"),
]
PFETS = [
    ("Mp22", "doubler_p", "x2", "x1", "vp"),
    ("Mp21", "doubler_p", "x1", "x2", "vp"),
    ("Mp23", "switch_p", "vout", "vpol", "vp"),
    ("Mp24", "switch_p", "vin", "vpol", "vn"),
    ("Mw1", "well_drive", "w", "two_back", "vp"),
    ("Mw2", "well", "w", "vout", "wprev"),
    ("Mw3", "well_vin", "w", "w", "vin"),
]
# the node two stage swings below vp in positive mode: vpol in stages 1 and 2, bgate in 3 and 4
TWO_BACK = {STAGE: "vpol", BYPASS: "bgate"}
# flying capacitors: name, top plate, bottom plate, placed above (True) or below the island
FLYING = [("C21", "x1", "fp", True), ("C22", "x2", "fn", False)]
# nets of the island's wells
WELL_NETS = {"pwell": "vn", "dnwell": "w", "substrate": "VSS"}

PORTS = ["vin", "vout", "vpol", "fp", "fn", "wprev", "w", "VSS"]
LABELLED_INNER = ["vp", "vn", "x1", "x2"]

RISER_GAP = 0.60            # substrate ring to the first riser
EDGE_GAP = 0.40             # last riser to the cell's left edge
TOP_PLATE_REACH = 0.60      # via3 of an x node, left of its riser
TOP_PLATE_STRAP = 0.50      # met4 from a top plate to its x node


def row_devices(table, sizes):
    """Row entries of a connection table (name, size role, drain, gate, source)."""
    listed = []
    for name, role, drain, gate, source in table:
        if role not in sizes:
            raise ParameterError(f"{name}: no size for the role {role!r}")
        size = sizes[role]
        listed.append((name, MosParams(size.model, size.w, size.l, size.fingers),
                       {"d": drain, "g": gate, "s": source}))
    return listed


def _rows(variant, sizes):
    if variant not in VARIANTS:
        raise ParameterError(f"no stage variant {variant!r}, known: {', '.join(VARIANTS)}")
    nfets = NFETS + (BYPASS_NFETS if variant == BYPASS else [])
    pfets = [(name, role, drain, TWO_BACK[variant] if gate == "two_back" else gate, source)
             for name, role, drain, gate, source in PFETS]
    return Row(row_devices(nfets, sizes), "n"), Row(row_devices(pfets, sizes), "p")


def place_pfets(drawing, nrow, prow, drains_n, sources_p):
    """Lift the pfet row until its source channel clears the nfet drain channel and its guard
    ring clears the p-well's n+ ring."""
    lowest_source = prow.bottom_landing(up=False)
    probe = Channel(sources_p, lowest_source, upward=False)
    by_channel = drains_n.high + TRACK_PITCH - probe.low
    _, ntap = pwell_hole(nrow)
    by_wells = ntap.y1 + island_gap() - guard_tap(prow).y0
    prow.place(drawing, 0.0, snap_up(max(by_channel, by_wells)))


def row_nets(row, up):
    return [terminal.net for terminal in row.terminals if terminal.up == up]


def source_nets(nrow, nets):
    """Nets of the channel below the nfet row: its sources, then the nets of the rings."""
    return row_nets(nrow, False) + [nets["pwell"], nets["dnwell"], nets["substrate"]]


def island_channels(drawing, nrow, prow, nets, name):
    """The channels below and above each row of a placed nfet row and its pfet row, lowest
    first, and the island on nets with each ring tied to its net's track."""
    sources_n = Channel(source_nets(nrow, nets), nrow.bottom_landing(False), upward=False)
    drains_n = Channel(row_nets(nrow, True), nrow.top_landing(True), upward=True)
    sources_p = row_nets(prow, False)
    place_pfets(drawing, nrow, prow, drains_n, sources_p)
    sources_p = Channel(sources_p, prow.bottom_landing(False), upward=False)
    drains_p = Channel(row_nets(prow, True) + [nets["dnwell"]], prow.top_landing(True),
                       upward=True)

    # rings, each tied to its net's track
    wells = island(drawing, nrow, prow, name, nets)
    for ring, channel in (("pwell_tap", sources_n), ("nwell_tap", sources_n),
                          ("substrate_tap", sources_n), ("guard", drains_p)):
        up = channel is drains_p
        channel.connect(ring_terminal(drawing, wells.metals[ring], wells.net(ring), up))
    for row, below, above in ((nrow, sources_n, drains_n), (prow, sources_p, drains_p)):
        for terminal in row.terminals:
            (above if terminal.up else below).connect(terminal)
    return [sources_n, drains_n, sources_p, drains_p], wells


def capacitor(drawing, side, x0, y_edge, above):
    """One mim_array unit with its met3 plate's left edge at x0 and its near edge at y_edge;
    returns the met3 bottom plate and met4 top plate."""
    unit = mim_array(w=side, l=side)
    met3 = drawing.number("met3")
    met4 = drawing.number("met4")

    def box(layer):
        (a, b), (c, d) = next(p for p in unit.cell.polygons
                              if (p.layer, p.datatype) == layer).bounding_box()
        return Box(a, b, c, d)
    plate, top = box(met3), box(met4)
    dx = snap(x0 - plate.x0)
    dy = snap(y_edge - plate.y0) if above else snap(y_edge - plate.y1)
    drawing.place(unit.cell, dx, dy)
    return plate.moved(dx, dy), top.moved(dx, dy)


def stage(variant=STAGE, sizes=None, cfly_side=None):
    """One pump stage, drawn from the sizes by role and the flying capacitor's side.

    The nfet row sits in an isolated p-well with the pfet row above it in one deep n-well
    island, inside a substrate ring. Each terminal drops a stub to its net's track in the
    channel next to its row, risers left of the island join the channels, and C22 below and
    C21 above are strapped to their x nodes in met4."""
    sizes = SIZES if sizes is None else sizes
    side = CFLY_SIDE if cfly_side is None else cfly_side
    nrow, prow = _rows(variant, sizes)
    drawing = Drawing(variant)

    # rows, channels and the island
    nrow.place(drawing, 0.0, 0.0)
    channels, wells = island_channels(drawing, nrow, prow, WELL_NETS, variant)

    # stubs, risers left of the substrate ring, tracks; ports run to the left edge
    router = Router(drawing, channels)
    router.draw_stubs()
    ports = PORTS + (["bgate"] if variant == BYPASS else [])
    outer = wells.metals["substrate_tap"]
    risers, edge, tracks = draw_routes(drawing, router, outer, ["x1", "x2"], ports)
    label_tracks(drawing, tracks, edge, ports, LABELLED_INNER)

    # flying capacitors, each met3 plate capm.2b from every track
    low = min(box.y0 for box in tracks.values())
    high = max(box.y1 for box in tracks.values())
    for name, node, plate_net, above in FLYING:
        y_edge = snap(high + rule("capm.2b")) if above else snap(low - rule("capm.2b"))
        plate, top = capacitor(drawing, side, edge, y_edge, above)
        drawing.label("met3", plate_net, (plate.x0 + TRACK, plate.center[1]))
        _top_plate_strap(drawing, tracks, channels, risers[node], node, top, above)

    record = _record(variant, nrow, prow, side)
    return Primitive(variant, drawing.cell, netlist(variant, record, ports, __name__), ports,
                     wells.rings, record, junctions([wells]))


def draw_routes(drawing, router, outer, first, ports):
    """Risers left of the substrate ring metal outer, the nets in first nearest, then the
    tracks, those of the ports from the cell's left edge; returns risers, edge and tracks."""
    risers = router.draw_risers(snap(outer.x0 - RISER_GAP), first=first)
    edge = snap(min(list(risers.values()) + [outer.x0]) - EDGE_GAP)
    return risers, edge, router.draw_tracks(risers, edge, ports)


def label_tracks(drawing, tracks, edge, ports, inner):
    """Ports labelled at the left edge, inner nets at the right end of their lowest track."""
    for (index, net), box in tracks.items():
        if box.x0 == edge and net in ports:
            drawing.label("met3", net, (edge + TRACK / 2, box.center[1]))
    for net in inner:
        index = min(index for index, name in tracks if name == net)
        box = tracks[index, net]
        drawing.label("met3", net, (box.x1 - TRACK / 2, box.center[1]))


def nearest_track(tracks, channels, node, above):
    """Track box and centre line of node's track nearest a capacitor above or below."""
    index = max(i for i, net in tracks if net == node) if above else \
        min(i for i, net in tracks if net == node)
    return tracks[index, node], channels[index].tracks[node]


def _top_plate_strap(drawing, tracks, channels, riser, node, top, above):
    """met4 from a top plate to a via3 on the x node's track nearest the capacitor, just left of
    its riser, which that track is lengthened to reach."""
    track, y = nearest_track(tracks, channels, node, above)
    x = snap(max(riser - TOP_PLATE_REACH, top.x0 + TOP_PLATE_STRAP / 2))
    plate_strap(drawing, track, y, x, top, above)


def plate_strap(drawing, track, y, x, top, above):
    """via3 at x on a track, which is lengthened to reach it, and met4 from it to a top plate."""
    half_via = rule("via3.1") / 2
    x0 = snap(x - half_via - rule("via3.5"))
    x1 = snap(x + half_via + rule("via3.5"))
    if x0 < track.x0:
        drawing.rect("met3", Box(x0, track.y0, track.x0 + TRACK, track.y1))
    elif x1 > track.x1:
        drawing.rect("met3", Box(track.x1 - TRACK, track.y0, x1, track.y1))
    drawing.rect("via3", Box(x - half_via, y - half_via, x + half_via, y + half_via))
    reach = half_via + rule("via3.5")
    if above:
        strap = Box(x - TOP_PLATE_STRAP / 2, y - reach, x + TOP_PLATE_STRAP / 2, top.y0 + TRACK)
    else:
        strap = Box(x - TOP_PLATE_STRAP / 2, top.y1 - TRACK, x + TOP_PLATE_STRAP / 2, y + reach)
    drawing.rect("met4", strap)


def row_records(row, body):
    """Drawn devices of a row with their nets, body included."""
    records = []
    for device in row.devices:
        params = device.params
        records.append({"name": device.name, "model": params.model, "w": params.w,
                        "l": params.l, "fingers": params.fingers, "drain": device.nets["d"],
                        "gate": device.nets["g"], "source": device.nets["s"], "body": body})
    return records


def _record(variant, nrow, prow, side):
    devices = row_records(nrow, "vn") + row_records(prow, "w")
    capacitors = [{"name": name, "top": top, "bottom": bottom, "w": side, "l": side}
                  for name, top, bottom, _ in FLYING]
    return {"variant": variant, "devices": devices, "capacitors": capacitors}


def netlist(name, record, ports, module):
    """SPICE subcircuit of a block as drawn, one kit device line for each finger."""
    lines = [f"* {name}: as drawn by {module}", f".subckt {name} {' '.join(ports)}"]
    for device in record["devices"]:
        for finger in range(device["fingers"]):
            suffix = f"_{finger}" if device["fingers"] > 1 else ""
            lines.append(f"X{device['name']}{suffix} {device['drain']} {device['gate']} "
                         f"{device['source']} {device['body']} sky130_fd_pr__{device['model']} "
                         f"w={device['w']:g} l={device['l']:g}")
    for capacitor in record["capacitors"]:
        lines.append(f"X{capacitor['name']} {capacitor['top']} {capacitor['bottom']} "
                     f"sky130_fd_pr__cap_mim_m3_1 w={capacitor['w']:g} l={capacitor['l']:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
