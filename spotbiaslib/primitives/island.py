"""Rows of MOS cores that share their rings, and the deep n-well island of a pump stage."""

from dataclasses import dataclass, field

from spotbiaslib.primitives.drawing import RING_METAL, TAP_WIDTH, Box, Drawing, ParameterError
from spotbiaslib.primitives.mos import MosParams, draw_mos, guard_ring, isolated_rings, ring_inner
from spotbiaslib.tech.rules import rule, snap, snap_up

# via1 landing on a strap or pad: narrow across the stub, long along it
VIA_PAD_WIDTH = snap(rule("via.1a") + 2 * rule("via.4a"))
VIA_PAD_LENGTH = snap(rule("via.1a") + 2 * rule("via.5a"))
# space between the cores of a row, wide enough for the lvtn, npc and nsdm/psdm spacings
DEVICE_GAP = 0.80
# a ring's via sits on its left side this far above the bottom (or below the top) of its metal
RING_VIA_INSET = 0.40


@dataclass
class Terminal:
    """A via1 on met1 that a stub in met2 leaves upwards or downwards."""
    net: str
    x: float
    y: float
    up: bool

    def moved(self, dx, dy):
        return Terminal(self.net, snap(self.x + dx), snap(self.y + dy), self.up)


@dataclass
class RowDevice:
    name: str
    params: MosParams
    nets: dict          # drain, gate and source net by "d", "g" and "s"
    core: object


def _via(drawing, x, y):
    half = rule("via.1a") / 2
    drawing.rect("via", Box(x - half, y - half, x + half, y + half))


class Row:
    """MOS cores side by side on one baseline, each terminal with its via1 landing.

    The gate leaves upwards from a landing on the left of its pad, the drain upwards from
    the middle of its strap, the source downwards from the middle of its strap. The row is
    drawn at the origin in a scratch cell and copied into a drawing by place()."""

    def __init__(self, devices, body, gap=DEVICE_GAP):
        self.body = body
        self.implant = "nsdm" if body == "n" else "psdm"
        self.scratch = Drawing("row")
        self.devices, self.terminals, landings = [], [], []
        x = 0.0
        for name, params, nets in devices:
            params.check(body)
            device = Drawing(name)
            core = draw_mos(device, params, self.implant, labels=None)
            dx = snap_up(x - (core.extent.x0 - (VIA_PAD_LENGTH - core.gate.width)))
            self.scratch.place(device.cell, dx, 0.0)
            core = core.moved(dx, 0.0)
            self.devices.append(RowDevice(name, params, dict(nets), core))

            # landings: gate pad widened to the left, drain and source on their straps
            gate = Box(core.gate.x1 - VIA_PAD_LENGTH, core.gate.y0, core.gate.x1, core.gate.y1)
            middle = snap((core.drain.x0 + core.drain.x1) / 2)
            drain = Box(middle - VIA_PAD_WIDTH / 2, core.drain.y0, middle + VIA_PAD_WIDTH / 2,
                        core.drain.y0 + VIA_PAD_LENGTH)
            middle = snap((core.source.x0 + core.source.x1) / 2)
            source = Box(middle - VIA_PAD_WIDTH / 2, core.source.y1 - VIA_PAD_LENGTH,
                         middle + VIA_PAD_WIDTH / 2, core.source.y1)
            for pin, box, up in (("g", gate, True), ("d", drain, True), ("s", source, False)):
                box = self.scratch.rect("met1", box)
                x_via, y_via = snap(box.center[0]), snap(box.center[1])
                _via(self.scratch, x_via, y_via)
                self.terminals.append(Terminal(nets[pin], x_via, y_via, up))
                landings.append(box)
            extent = core.extent
            for box in landings[-3:]:
                extent = extent.union(box)
            x = extent.x1 + gap

        self.extent = landings[0]
        for device in self.devices:
            self.extent = self.extent.union(device.core.extent)
        for box in landings:
            self.extent = self.extent.union(box)
        self.diff = self.devices[0].core.diff
        for device in self.devices[1:]:
            self.diff = self.diff.union(device.core.diff)
        self.inner = ring_inner(self.diff, self.extent)
        self.landings = landings

    @property
    def diffs(self):
        return [device.core.diff for device in self.devices]

    def place(self, drawing, dx, dy):
        """Copy the row into drawing, moved by (dx, dy); every box of the row moves with it."""
        dx, dy = snap(dx), snap(dy)
        drawing.place(self.scratch.cell, dx, dy)
        for device in self.devices:
            device.core = device.core.moved(dx, dy)
        self.terminals = [terminal.moved(dx, dy) for terminal in self.terminals]
        self.landings = [box.moved(dx, dy) for box in self.landings]
        self.extent, self.diff, self.inner = (box.moved(dx, dy) for box in
                                              (self.extent, self.diff, self.inner))

    def bottom_landing(self, up):
        return min(box.y0 for box, terminal in zip(self.landings, self.terminals)
                   if terminal.up == up)

    def top_landing(self, up):
        return max(box.y1 for box, terminal in zip(self.landings, self.terminals)
                   if terminal.up == up)


def pwell_hole(row):
    """The n-well hole that isolated_rings draws around an nfet row, and its n+ ring's tap."""
    ptap = row.inner.grow(TAP_WIDTH)
    hole = ptap.grow(rule("difftap.11"))
    return hole, hole.grow(rule("difftap.10") + TAP_WIDTH)


def guard_tap(row):
    return row.inner.grow(TAP_WIDTH)


def island_gap():
    """Least space between the n+ ring of the p-well and the pfet guard ring: two nsdm bands
    apart by nsd.2."""
    return snap_up(rule("nsd.2") + 2 * rule("nsd.5a"))


# the well whose net each ring ties
RING_WELLS = {"pwell_tap": "pwell", "nwell_tap": "dnwell", "guard": "dnwell",
              "substrate_tap": "substrate"}


@dataclass
class Island:
    rings: list
    metals: dict        # ring metal by ring name
    hole: Box
    dnwell: Box
    nwell: Box
    nets: dict = field(default_factory=dict)     # net by well, empty when none was given

    def net(self, ring):
        """Net of a ring: the net given to the well it taps."""
        return self.nets[RING_WELLS[ring]]

    @property
    def junctions(self):
        """Well junctions of the island, anode first, as drawn on its nets."""
        if not self.nets:
            return []
        pwell, dnwell, substrate = (self.nets[well] for well in ("pwell", "dnwell", "substrate"))
        return [{"kind": "p-well", "anode": pwell, "cathode": dnwell,
                 "name": f"p-well {pwell} to deep n-well {dnwell}"},
                {"kind": "substrate", "anode": substrate, "cathode": dnwell,
                 "name": f"deep n-well {dnwell} to substrate"}]


def junctions(islands):
    """Well junctions of a cell: the p-wells first, each junction once."""
    found = [junction for island in islands for junction in island.junctions]
    ordered = ([junction for junction in found if junction["kind"] == "p-well"]
               + [junction for junction in found if junction["kind"] != "p-well"])
    unique = []
    for junction in ordered:
        if junction not in unique:
            unique.append(junction)
    return unique


def _metal(record):
    band = next(band for band in record["bands"] if band["name"] == "met1")
    return Box(*band["outer"])


def island(drawing, nrow, prow, name, nets=None):
    """The nfet row in an isolated p-well with its p+ ring (the row's body) and n+ ring, the
    pfet row in an n+ guard ring above it, one deep n-well under both, the n-well over all of
    it but the p-well, and a p+ substrate ring around the n-well.

    nets names the net of the "pwell", the "dnwell" and the "substrate"; the island then gives
    the net of each ring and records its well junctions. Refuses rows closer than the rings
    allow, and a diffusion past the latch-up reach of its ring. Returns the ring records
    (p-well tap, n-well tap, guard, substrate) and their metal."""
    nets = dict(nets or {})
    if nets and set(nets) != set(RING_WELLS.values()):
        raise ParameterError(f"island nets must name exactly pwell, dnwell and substrate, not "
                             f"{', '.join(sorted(nets))}")
    hole, ntap = pwell_hole(nrow)
    gtap = guard_tap(prow)
    if gtap.y0 - ntap.y1 < island_gap() - 1e-9:
        raise ParameterError(f"the pfet guard ring is {gtap.y0 - ntap.y1:.3f} um from the n+ ring "
                             f"of the p-well, below {island_gap()} um (nsd.2)")

    nfets = f"nfet row of {len(nrow.devices)}"
    pfets = f"pfet row of {len(prow.devices)}"
    pwell_tap, nwell_tap = isolated_rings(drawing, nrow.inner, nfets, nrow.diffs, nrow.diff,
                                          labels=False)
    (guard,) = guard_ring(drawing, prow.inner, pfets, prow.diffs, prow.diff, labels=False)

    # one deep n-well under both rows, the n-well over it but for the p-well hole
    dnwell = drawing.rect("dnwell", hole.grow(rule("nwell.6")).union(gtap))
    nwell = dnwell.grow(rule("nwell.5"))
    for box in (Box(nwell.x0, nwell.y0, nwell.x1, hole.y0),
                Box(nwell.x0, hole.y1, nwell.x1, nwell.y1),
                Box(nwell.x0, hole.y0, hole.x0, hole.y1),
                Box(hole.x1, hole.y0, nwell.x1, hole.y1)):
        drawing.rect("nwell", box)

    # substrate ring
    everything = nrow.diff.union(prow.diff)
    _, _, substrate = drawing.contact_ring(nwell.grow(rule("difftap.11")), "psdm", "substrate_tap",
                                           f"island of {name}", everything)
    rings = [pwell_tap, nwell_tap, guard, substrate]
    return Island(rings, {ring["name"]: _metal(ring) for ring in rings}, hole, dnwell, nwell,
                  nets)


def ring_terminal(drawing, metal, net, up):
    """A via1 on the left side of a ring's met1, near the bottom for a stub that leaves downwards
    and near the top for one that leaves upwards."""
    x = snap(metal.x0 + RING_METAL / 2)
    y = snap(metal.y1 - RING_VIA_INSET) if up else snap(metal.y0 + RING_VIA_INSET)
    _via(drawing, x, y)
    return Terminal(net, x, y, up)
