"""MOS primitives: nfet in an isolated p-well and pfet with an n+ guard ring."""

from dataclasses import dataclass

from spotbiaslib.primitives.drawing import (Box, Drawing, ParameterError, Primitive, label_ring,
                                           refuse_past_reach)
from spotbiaslib.tech.rules import MOS_LMAX, MOS_MODELS, MOS_WMAX, on_grid, rule, snap, snap_up

# device core, in um
DIFF_END = snap_up(rule("licon.11") + rule("licon.1") + rule("licon.5c"))
CONTACT_GAP = rule("licon.1") + 2 * rule("licon.11")
POLY_BAR_GAP = 0.17                      # diff to gate bar
BAR_CONTACT = 0.25                       # diff to gate bar contact, above licon.14
PAD = 0.30                               # met1 gate pad, square
STRAP = 0.29                             # met1 drain and source straps
SNAP_MARGIN = 0.02


@dataclass
class Core:
    """Boxes of a drawn device core: its diffusion, the box that holds every shape, the drain
    and source straps and the gate pad."""
    diff: Box
    extent: Box
    drain: Box
    source: Box
    gate: Box

    def moved(self, dx, dy):
        return Core(*(box.moved(dx, dy) for box in (self.diff, self.extent, self.drain,
                                                     self.source, self.gate)))


@dataclass
class MosParams:
    model: str
    w: float
    l: float
    fingers: int = 1

    def check(self, body):
        if self.model not in MOS_MODELS:
            raise ParameterError(f"unknown model {self.model!r}, known: {', '.join(MOS_MODELS)}")
        kind = MOS_MODELS[self.model]
        if kind["type"] != body:
            raise ParameterError(f"{self.model} is not a {body}fet")
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise ParameterError(f"fingers must be a whole number of at least 1, not {self.fingers!r}")
        for name, value in (("w", self.w), ("l", self.l)):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ParameterError(f"{name} must be a number in um, not {value!r}")
            if not on_grid(value):
                raise ParameterError(f"{name} = {value} um is off the 0.005 um grid")
        if self.w < kind["wmin"]:
            rule_name = "the model's smallest bin" if kind["lvt"] else "difftap.2"
            raise ParameterError(f"w = {self.w} um is below {kind['wmin']} um ({self.model}, "
                                 f"{rule_name})")
        if self.l < kind["lmin"]:
            rule_name = "the model's smallest bin" if kind["lmin"] > rule("poly.1a") else "poly.1a"
            raise ParameterError(f"l = {self.l} um is below {kind['lmin']} um ({self.model}, "
                                 f"{rule_name})")
        if self.w > MOS_WMAX or self.l > MOS_LMAX:
            raise ParameterError(f"w = {self.w} um, l = {self.l} um is past the kit's model bins "
                                 f"({MOS_WMAX} um)")

    @property
    def lvt(self):
        return MOS_MODELS[self.model]["lvt"]


def draw_diffusion(drawing, w, l, fingers, implant, lvt, y0=0.0):
    """One diffusion for a row of fingers, with its implant and, for the lvt models, lvtn."""
    diff = Box(0.0, y0, 2 * DIFF_END + fingers * l + (fingers - 1) * CONTACT_GAP, y0 + w)
    drawing.rect("diff", diff)
    drawing.rect(implant, diff.grow(rule(f"{implant[0]}sd.5a")))
    if lvt:
        drawing.rect("lvtn", diff.grow(rule("lvtn.4b")))
    return diff


def finger_gates(diff, l, fingers):
    pitch = l + CONTACT_GAP
    return [Box(diff.x0 + DIFF_END + i * pitch, diff.y0, diff.x0 + DIFF_END + i * pitch + l, diff.y1)
            for i in range(fingers)]


def gate_bar(drawing, gates, diff, below=False, contact=BAR_CONTACT):
    """Poly bar joining gates beside the diffusion, with its contact row.

    Returns the bar and the contact box; the caller draws npc over the contacts."""
    sign = -1 if below else 1
    edge = diff.y0 if below else diff.y1
    near = edge + sign * POLY_BAR_GAP
    contact_near = edge + sign * contact
    far = contact_near + sign * (rule("licon.1") + rule("licon.8a"))
    half = rule("licon.1") / 2 + rule("licon.8")
    middle = (gates[0].x0 + gates[-1].x1) / 2
    bar = Box(min(gates[0].x0, middle - half), min(near, far), max(gates[-1].x1, middle + half),
              max(near, far))
    contact_y0 = min(contact_near, contact_near + sign * rule("licon.1"))
    drawing.rect("poly", bar)
    row = Box(bar.x0, contact_y0, bar.x1, contact_y0 + rule("licon.1"))
    return bar, drawing.licons(row, rule("licon.8"), 0.0)


def contact_columns(drawing, diff, l, fingers):
    """Contacted source and drain columns, licons under li1 with mcons on top."""
    columns = []
    for i in range(fingers + 1):
        x0 = diff.x0 + DIFF_END - rule("licon.11") - rule("licon.1") + i * (l + CONTACT_GAP)
        stack = drawing.licons(Box(x0, diff.y0, x0 + rule("licon.1"), diff.y1), 0.0,
                               rule("licon.5a"))
        local = drawing.rect("li1", stack.grow(0.0, rule("li.5")))
        columns.append((local, drawing.mcons(local)))
    return columns


def draw_mos(drawing, params, implant, labels=("d", "g", "s")):
    """Fingers with contacted source and drain columns, a gate bar on top and met1 straps.

    Sources go down to a strap below the device, drains up to a strap above the gate bar,
    and the gate leaves on li1 to a met1 pad at the left. labels names the drain, gate and
    source on met1, or None for no labels. Returns the Core."""
    w, l, fingers = params.w, params.l, params.fingers
    diff = draw_diffusion(drawing, w, l, fingers, implant, params.lvt)

    # gate fingers and bar
    gates = finger_gates(diff, l, fingers)
    for gate in gates:
        drawing.rect("poly", Box(gate.x0, -rule("poly.8"), gate.x1, w + POLY_BAR_GAP))
    _, contacts = gate_bar(drawing, gates, diff)
    drawing.rect("npc", contacts.grow(rule("licon.15")))
    contact_y0 = contacts.y0

    # source and drain columns
    columns = contact_columns(drawing, diff, l, fingers)

    # gate pad on the left
    pad_x1 = columns[0][0].x0 - rule("m1.4") - rule("m1.2")
    pad = Box(pad_x1 - PAD, contact_y0 + rule("licon.1") / 2 - PAD / 2, pad_x1,
              contact_y0 + rule("licon.1") / 2 + PAD / 2)
    drawing.rect("met1", pad)
    drawing.mcons(pad, (PAD - rule("ct.1")) / 2, (PAD - rule("ct.1")) / 2)
    drawing.rect("li1", Box(pad.x0, contact_y0, contacts.x1 + rule("li.5"),
                            contact_y0 + rule("licon.1")))

    # straps, kept SNAP_MARGIN beyond m1.2 so that rounding to the grid cannot close the gap
    drain_y0 = pad.y1 + rule("m1.2") + SNAP_MARGIN
    source_y1 = min(cuts.y0 for _, cuts in columns) - rule("m1.5") - rule("m1.2") - SNAP_MARGIN
    straps = {}
    for net, parity in (("s", 0), ("d", 1)):
        mine = [(local, cuts) for i, (local, cuts) in enumerate(columns) if i % 2 == parity]
        x0 = mine[0][0].x0 - rule("m1.4")
        x1 = mine[-1][0].x1 + rule("m1.4")
        strap = (Box(x0, drain_y0, x1, drain_y0 + STRAP) if net == "d"
                 else Box(x0, source_y1 - STRAP, x1, source_y1))
        drawing.rect("met1", strap)
        for local, cuts in mine:
            y0 = strap.y0 if net == "s" else cuts.y0 - rule("m1.5")
            y1 = strap.y1 if net == "d" else cuts.y1 + rule("m1.5")
            drawing.rect("met1", Box(local.x0 - rule("m1.4"), y0, local.x1 + rule("m1.4"), y1))
        straps[net] = strap
    if labels:
        drain, gate, source = labels
        drawing.label("met1", drain, straps["d"].center)
        drawing.label("met1", source, straps["s"].center)
        drawing.label("met1", gate, pad.center)

    extent = Box(pad.x0, straps["s"].y0, diff.x1 + rule("m1.4"), straps["d"].y1)
    return Core(diff, extent, straps["d"], straps["s"], pad)


def ring_inner(diff, extent):
    """Inner tap edge of the first ring: clear of the device's metal, diffusion and implant."""
    tap_to_metal = (rule("licon.1") + 2 * rule("licon.7") - rule("ct.1") - 2 * rule("m1.5")) / 2
    inner = extent.grow(rule("li.3") - tap_to_metal).union(diff.grow(rule("difftap.3")))
    return Box(-snap_up(-inner.x0), -snap_up(-inner.y0), snap_up(inner.x1), snap_up(inner.y1))


def netlist(name, params, ports, body):
    lines = [f"* {name}: {params.model}, w {params.w} um, l {params.l} um, "
             f"{params.fingers} finger{'s' if params.fingers > 1 else ''}",
             f".subckt {name} {' '.join(ports)}"]
    for i in range(params.fingers):
        left, right = ("s", "d") if i % 2 == 0 else ("d", "s")
        lines.append(f"X{i} {right} g {left} {body} sky130_fd_pr__{params.model} "
                     f"w={params.w:g} l={params.l:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def size_tag(value):
    """A size on the 0.005 um grid as a name part, exact: 1.0 -> 1p00, 6.115 -> 6p115."""
    text = f"{snap(value):.3f}"
    return (text[:-1] if text.endswith("0") else text).replace(".", "p")


def cell_name(kind, params):
    model = params.model.split("_", 1)[1].replace("_", "")
    return f"spot_{kind}_{model}_w{size_tag(params.w)}_l{size_tag(params.l)}_f{params.fingers}"


def _device(kind, body, implant, model, w, l, fingers, name):
    """Checked parameters, the drawing with its device core, and the inner edge of its first ring."""
    params = MosParams(model, w, l, fingers)
    params.check(body)
    name = name or cell_name(kind, params)
    drawing = Drawing(name)
    core = draw_mos(drawing, params, implant)
    return params, drawing, core.diff, ring_inner(core.diff, core.extent), f"{model} x{fingers}"


def _reach_in(outer, diff):
    """Width of a band from the edge of outer in to the diffusion, on the grid."""
    reach = min(diff.x0 - outer.x0, diff.y0 - outer.y0, outer.x1 - diff.x1, outer.y1 - diff.y1)
    return -snap_up(-reach)


def _primitive(drawing, params, ports, rings):
    spice = netlist(drawing.cell.name, params, ports, "b")
    return Primitive(drawing.cell.name, drawing.cell, spice, ports, rings,
                     {"model": params.model, "w": params.w, "l": params.l,
                      "fingers": params.fingers})


def isolated_rings(drawing, inner, device, diffs, encloses, labels=True):
    """p+ tap ring b, then the n-well ring over the deep n-well edge with its n+ ring w.

    Refuses a diffusion past the latch-up reach of the p+ ring, labels b and w unless labels
    is false, and returns the two ring records."""
    ptap, pmetal, pring = drawing.contact_ring(inner, "psdm", "pwell_tap", device, encloses)
    refuse_past_reach(diffs, ptap, "lu.2.1")
    if labels:
        label_ring(drawing, "b", pmetal)

    # n-well ring and deep n-well
    hole = ptap.grow(rule("difftap.11"))
    ntap, nmetal, nring = drawing.contact_ring(hole.grow(rule("difftap.10")), "nsdm",
                                               "nwell_tap", device, encloses)
    nwell_width = snap(rule("nwell.6") + rule("nwell.5"))
    nring["bands"].append(drawing.band("nwell", hole.grow(nwell_width), nwell_width))
    deep = drawing.rect("dnwell", hole.grow(rule("nwell.6")))
    if labels:
        label_ring(drawing, "w", nmetal)

    # the deep n-well is recorded as a band from its edge to the diffusion, so that a missing
    # or shrunk deep n-well, which no other check sees, fails the ring check
    nring["bands"].append(drawing.record_band("dnwell", deep, _reach_in(deep, encloses)))
    return [pring, nring]


def guard_ring(drawing, inner, device, diffs, encloses, labels=True):
    """n+ guard ring in an n-well, the body tap b of a pfet; returns its ring record."""
    tap, metal, ring = drawing.contact_ring(inner, "nsdm", "guard", device, encloses)
    refuse_past_reach(diffs, tap, "lu.3")
    nwell = drawing.rect("nwell", tap.grow(rule("difftap.10")))
    # the n-well is recorded as a band from its edge to the diffusion, as the deep n-well is
    ring["bands"].append(drawing.record_band("nwell", nwell, _reach_in(nwell, encloses)))
    if labels:
        label_ring(drawing, "b", metal)
    return [ring]


def nfet_iso(model="nfet_01v8", w=1.0, l=0.15, fingers=1, name=None):
    """nfet in an isolated p-well: p+ tap ring, then the n-well ring over the deep n-well edge."""
    params, drawing, diff, inner, device = _device("nfet_iso", "n", "nsdm", model, w, l, fingers,
                                                   name)
    rings = isolated_rings(drawing, inner, device, [diff], diff)
    return _primitive(drawing, params, ["d", "g", "s", "b", "w"], rings)


def pfet_ring(model="pfet_01v8", w=1.0, l=0.15, fingers=1, name=None):
    """pfet in an n-well whose n+ guard ring is its body tap."""
    params, drawing, diff, inner, device = _device("pfet_ring", "p", "psdm", model, w, l, fingers,
                                                   name)
    rings = guard_ring(drawing, inner, device, [diff], diff)
    return _primitive(drawing, params, ["d", "g", "s", "b"], rings)
