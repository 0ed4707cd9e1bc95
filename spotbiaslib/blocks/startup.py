"""Layout of the start-up cell spot_cp_startup."""

from spotbiaslib.blocks.routing import TRACK, TRACK_PITCH, Channel, Router
from spotbiaslib.blocks.stage import (TOP_PLATE_REACH, TOP_PLATE_STRAP, capacitor, draw_routes,
                                      island_channels, label_tracks, nearest_track, netlist,
                                      plate_strap, row_devices, row_records, source_nets)
from spotbiaslib.primitives.drawing import Box, Drawing, Primitive
from spotbiaslib.primitives.island import Row, junctions, pwell_hole
from spotbiaslib.primitives.mim import check_size
from spotbiaslib.sizing.startup import CAP_SIDE, PORTS, SIZES, STARTUP
from spotbiaslib.tech.rules import rule, snap, snap_up

# drawn connectivity of each island: device, size role, drain, gate, source
# Mfn3 and Mfp3 touch no x node and sit in the other unit's pfet row, which gives the smallest
# cell with seven devices in each pfet row. Devices on x nodes come first in a row, nearest the
# risers, because the wiring of an x node lowers the swing of its unit.
POSITIVE_NFETS = [
    ("Mnp1", "unit_n", "xp1", "xp2", "VSS"),
    ("Mnp2", "unit_n", "xp2", "xp1", "VSS"),
]
POSITIVE_PFETS = [
    ("Mfp1", "x_pick", "mp", "xp2", "xp1"),
    ("Mfp2", "x_pick", "mp", "xp1", "xp2"),
    ("Mpp1", "unit_p", "xp1", "xp2", "VSTART"),
    ("Mpp2", "unit_p", "xp2", "xp1", "VSTART"),
    ("Mcp1", "clamp_p", "xp1", "VSTART", "VSS"),
    ("Mcp2", "clamp_p", "xp2", "VSTART", "VSS"),
    ("Mfn3", "x_feed", "ws", "VSTART", "mn"),
]
NEGATIVE_NFETS = [
    ("Msx1", "x_selector", "pw", "xn2", "xn1"),
    ("Msx2", "x_selector", "pw", "xn1", "xn2"),
    ("Mnn1", "unit_n", "xn1", "xn2", "VSTART"),
    ("Mnn2", "unit_n", "xn2", "xn1", "VSTART"),
    ("Mcn1", "clamp_n", "xn1", "VSTART", "VSS"),
    ("Mcn2", "clamp_n", "xn2", "VSTART", "VSS"),
    ("Ms1", "selector", "pw", "VSS", "VSTART"),
    ("Ms2", "selector", "pw", "VSTART", "VSS"),
]
NEGATIVE_PFETS = [
    ("Mfn1", "x_pick", "mn", "xn2", "xn1"),
    ("Mfn2", "x_pick", "mn", "xn1", "xn2"),
    ("Mpn1", "unit_p", "xn1", "xn2", "VSS"),
    ("Mpn2", "unit_p", "xn2", "xn1", "VSS"),
    ("Mfp3", "x_feed", "ws", "VSS", "mp"),
    ("Mf1", "follower", "ws", "VSS", "VSTART"),
    ("Mf2", "follower", "ws", "VSTART", "VSS"),
]

# wells of each island; nfet bodies are its p-well, pfet bodies its deep n-well
POSITIVE_WELLS = {"pwell": "pw", "dnwell": "ws", "substrate": "VSS"}
NEGATIVE_WELLS = {"pwell": "pw", "dnwell": "ws", "substrate": "VSS"}

# flying capacitors: name, top plate, bottom plate; the first of a pair sits at the left edge
ABOVE = [("Cp1", "xp1", "fpp"), ("Cp2", "xp2", "fnp")]
BELOW = [("Cn1", "xn1", "fpn"), ("Cn2", "xn2", "fnn")]

LABELLED_INNER = ["xp1", "xp2", "xn1", "xn2", "ws", "pw", "mn", "mp"]


class Unit:
    """The rows, channels and island of one unit, lowest channel first."""

    def __init__(self, drawing, nfets, pfets, wells, sizes, tag, floor=None):
        self.tag = tag
        self.nrow = Row(row_devices(nfets, sizes), "n")
        self.prow = Row(row_devices(pfets, sizes), "p")

        # the unit above keeps dnwell spacing and a free track pitch from the one below
        dy = 0.0
        if floor is not None:
            hole, _ = pwell_hole(self.nrow)
            by_dnwell = floor.dnwell.y1 + rule("dnwell.3") - (hole.y0 - rule("nwell.6"))
            probe = Channel(source_nets(self.nrow, wells), self.nrow.bottom_landing(False),
                            upward=False)
            by_channel = floor.top_track + TRACK_PITCH - probe.low
            dy = snap_up(max(by_dnwell, by_channel))
        self.nrow.place(drawing, 0.0, dy)
        self.channels, self.wells = island_channels(drawing, self.nrow, self.prow, wells,
                                                    f"{tag} unit")

    @property
    def dnwell(self):
        return self.wells.dnwell

    @property
    def top_track(self):
        return self.channels[-1].high

    def rings(self):
        """Ring records named after the unit, since both islands draw the same four rings."""
        return [dict(ring, name=f"{ring['name']}_{self.tag}") for ring in self.wells.rings]

    def records(self):
        return (row_records(self.nrow, self.wells.nets["pwell"])
                + row_records(self.prow, self.wells.nets["dnwell"]))


def startup(sizes=None, cap_side=None):
    """The start-up cell, drawn from the sizes by role and the capacitor side.

    The negative unit's island sits below the positive unit's, each a deep n-well on ws with
    its own substrate ring, and the upper one is lifted clear of the dnwell spacing and of the
    channels below. Risers left of both islands join the eight channels. Cp1 and Cp2 sit
    above, Cn1 and Cn2 below, side by side, and the plate of the right one of each pair
    reaches the left edge on a met3 strip between the tracks and the capacitors."""
    sizes = SIZES if sizes is None else sizes
    side = CAP_SIDE if cap_side is None else cap_side
    check_size(side, side, 1, 1)
    drawing = Drawing(STARTUP)

    # units, the negative one first
    negative = Unit(drawing, NEGATIVE_NFETS, NEGATIVE_PFETS, NEGATIVE_WELLS, sizes, "negative")
    positive = Unit(drawing, POSITIVE_NFETS, POSITIVE_PFETS, POSITIVE_WELLS, sizes, "positive",
                    floor=negative)
    channels = negative.channels + positive.channels

    # stubs, risers left of both substrate rings, tracks; ports run to the left edge
    router = Router(drawing, channels)
    router.draw_stubs()
    outer = min((unit.wells.metals["substrate_tap"] for unit in (negative, positive)),
                key=lambda box: box.x0)
    first = [node for _, node, _ in ABOVE + BELOW]
    risers, edge, tracks = draw_routes(drawing, router, outer, first, PORTS)
    label_tracks(drawing, tracks, edge, PORTS, LABELLED_INNER)

    # flying capacitors, their plates capm.2b from every track and from each other
    low = min(box.y0 for box in tracks.values())
    high = max(box.y1 for box in tracks.values())
    for pair, above in ((ABOVE, True), (BELOW, False)):
        _pair(drawing, pair, above, side, edge, tracks, channels, risers,
              high if above else low)

    devices = negative.records() + positive.records()
    capacitors = [{"name": name, "top": top, "bottom": bottom, "w": side, "l": side}
                  for name, top, bottom in ABOVE + BELOW]
    record = {"cell": STARTUP, "devices": devices, "capacitors": capacitors}
    return Primitive(STARTUP, drawing.cell, netlist(STARTUP, record, PORTS, __name__), PORTS,
                     negative.rings() + positive.rings(), record,
                     junctions([positive.wells, negative.wells]))


def _pair(drawing, pair, above, side, edge, tracks, channels, risers, bound):
    """Two capacitors side by side beyond bound, the strip of the right one's plate nearest the
    tracks, each top plate strapped in met4 to its node's nearest track."""
    sign = 1 if above else -1
    strip_near = snap(bound + sign * rule("capm.2b"))
    strip_far = snap(strip_near + sign * TRACK)
    y_edge = snap(strip_far + sign * rule("capm.2b"))
    (_, left_node, left_net), (_, right_node, right_net) = pair

    # left capacitor at the edge, right one capm.2b beyond its plate
    plate, top = capacitor(drawing, side, edge, y_edge, above)
    drawing.label("met3", left_net, (plate.x0 + TRACK, plate.center[1]))
    track, y = nearest_track(tracks, channels, left_node, above)
    x = snap(min(max(risers[left_node] - TOP_PLATE_REACH, top.x0 + TOP_PLATE_STRAP / 2),
                 top.x1 - TOP_PLATE_STRAP / 2))
    plate_strap(drawing, track, y, x, top, above)

    right, top = capacitor(drawing, side, snap(plate.x1 + rule("capm.2b")), y_edge, above)
    strip = drawing.rect("met3", Box(edge, min(strip_near, strip_far), right.x0 + TRACK,
                                     max(strip_near, strip_far)))
    drawing.rect("met3", Box(right.x0, min(strip.y0, right.y0), right.x1,
                             max(strip.y1, right.y1)))
    drawing.label("met3", right_net, (edge + TRACK / 2, strip.center[1]))
    track, y = nearest_track(tracks, channels, right_node, above)
    plate_strap(drawing, track, y, snap(top.x0 + TOP_PLATE_STRAP / 2), top, above)
