"""res_xhigh_po ladder: straight segments in parallel columns, joined in met1, inside a p+ tap ring."""

import math
import re
from dataclasses import dataclass

from spotbiaslib.primitives.drawing import Box, Drawing, ParameterError, Primitive, label_ring
from spotbiaslib.primitives.mos import size_tag
from spotbiaslib.tech.models import (ModelError, Scope, global_params, kit_folder,
                                     split_assignments, subcircuit)
from spotbiaslib.tech.rules import XHPO_LMIN, XHPO_WIDTHS, on_grid, rule, snap, snap_up

# contact heads, in um
SLOT_WIDTH = rule("licon.1b")
SLOT_LENGTH = rule("licon.1c")
HEAD = snap(SLOT_LENGTH + rule("licon.8a"))       # poly beyond the resistor marker
HEAD_LI = snap(HEAD + rule("li.5"))               # li1 reaches 0.08 um into the marker, as xpc does
# Magic writes the head cuts 0.52 um apart across the width, above the 0.17 um of licon.2,
# and we draw them the same way
SLOT_SPACE = 0.52
SEGMENT_SPACE = rule("poly.2")

# tolerance of our own comparison of the extracted ladder with the hand value
HAND_TOLERANCE = 0.03


@dataclass
class LadderParams:
    width: float
    length: float
    segments: int
    taps: object = "all"

    def check(self):
        for name, value in (("width", self.width), ("length", self.length)):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ParameterError(f"{name} must be a number in um, not {value!r}")
        refuse_width(self.width)
        if not on_grid(self.length):
            raise ParameterError(f"length = {self.length} um is off the 0.005 um grid")
        if self.length < XHPO_LMIN - 1e-9:
            raise ParameterError(f"length = {self.length} um is below {XHPO_LMIN} um: the body "
                                 "between the heads, l - 0.16 um, must be 0.35 um long (P+ "
                                 "poly.1a, Magic's uhrpoly width)")
        if (not isinstance(self.segments, int) or isinstance(self.segments, bool)
                or self.segments < 1):
            raise ParameterError(f"segments must be a whole number of at least 1, "
                                 f"not {self.segments!r}")
        joints = self.tap_joints()
        if len(set(joints)) != len(joints):
            raise ParameterError(f"taps {self.taps!r} name a joint twice")

    def tap_joints(self):
        """The joints brought out, each counted in segments from end a."""
        if self.taps == "all":
            return list(range(1, self.segments))
        if isinstance(self.taps, (str, bytes)) or not hasattr(self.taps, "__iter__"):
            raise ParameterError(f"taps must be 'all' or a list of joints, not {self.taps!r}")
        joints = list(self.taps)
        for joint in joints:
            if not isinstance(joint, int) or isinstance(joint, bool):
                raise ParameterError(f"tap {joint!r} is not a whole number")
            if not 1 <= joint <= self.segments - 1:
                raise ParameterError(f"tap {joint} is out of range: a ladder of {self.segments} "
                                     f"segments has joints 1 to {self.segments - 1}")
        return sorted(joints)

    @property
    def model(self):
        return xhpo_model(self.width)


def refuse_width(width):
    if not any(abs(width - kit) < 1e-9 for kit in XHPO_WIDTHS):
        raise ParameterError(f"width = {width} um has no res_xhigh_po model in the kit "
                             f"(widths {', '.join(f'{w:g}' for w in XHPO_WIDTHS)} um)")


def xhpo_model(width):
    return f"sky130_fd_pr__res_xhigh_po_{size_tag(width)}"


def ladder_name(params):
    joints = params.tap_joints()
    name = f"spot_xhpo_ladder_w{size_tag(params.width)}_l{size_tag(params.length)}_s{params.segments}"
    if joints == list(range(1, params.segments)):
        return name
    return name + ("_t" + "_".join(str(j) for j in joints) if joints else "_notaps")


def _slots(drawing, x0, width, y0):
    """Resistor contacts of 0.19 x 2.0 um from y0, as many as fit across the head."""
    inner = width - 2 * rule("licon.8a")
    count = max(1, math.floor((inner + SLOT_SPACE) / (SLOT_WIDTH + SLOT_SPACE) + 1e-6))
    span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    x = snap(x0 + (width - span) / 2)
    for i in range(count):
        left = snap(x + i * (SLOT_WIDTH + SLOT_SPACE))
        drawing.rect("licon1", Box(left, y0, left + SLOT_WIDTH, y0 + SLOT_LENGTH))


def _draw_segments(drawing, params):
    """Poly bars in columns with their marker and contacted heads; returns the heads' met1 boxes."""
    w, l = params.width, params.length
    total = snap(2 * HEAD + l)
    pitch = snap(w + SEGMENT_SPACE)
    heads = []
    for k in range(params.segments):
        x0 = snap(k * pitch)
        drawing.rect("poly", Box(x0, 0.0, x0 + w, total))
        drawing.rect("poly", Box(x0, HEAD, x0 + w, HEAD + l), purpose="res")
        # each head's contacts run from 0.08 um inside the poly end up to the marker
        column = []
        for slot_y0, local in ((rule("licon.8a"), Box(x0, 0.0, x0 + w, HEAD_LI)),
                               (HEAD + l, Box(x0, total - HEAD_LI, x0 + w, total))):
            _slots(drawing, x0, w, slot_y0)
            drawing.rect("li1", local)
            drawing.mcons(local, rule("m1.5"), rule("m1.5"))
            column.append(drawing.rect("met1", local))
        heads.append(column)
    return heads, Box(0.0, 0.0, snap((params.segments - 1) * pitch + w), total)


def _implants(drawing, array):
    """npc and urpm over every bar and head; urpm kept at its minimum width."""
    drawing.rect("npc", array.grow(rule("rpm.5")))
    urpm = array.grow(rule("rpm.3"))
    extra_x = max(0.0, (rule("urpm.1a") - urpm.width) / 2)
    extra_y = max(0.0, (rule("urpm.1a") - urpm.height) / 2)
    urpm = urpm.grow(snap_up(extra_x), snap_up(extra_y))
    # the kit's layer file names urpm without a purpose
    drawing.rect("urpm", urpm, purpose=None)
    return urpm


def _netlist(name, params, ports, nodes):
    lines = [f"* {name}: {params.model}, l {params.length:g} um, {params.segments} "
             f"segment{'s' if params.segments > 1 else ''}",
             f".subckt {name} {' '.join(ports)}"]
    for k in range(params.segments):
        # the width is in the model's name, and the kit's subcircuit takes l alone
        lines.append(f"X{k + 1} {nodes[k]} {nodes[k + 1]} sub {params.model} l={params.length:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def xhpo_ladder(width=0.35, length=10.0, segments=4, taps="all", name=None):
    """Serpentine of res_xhigh_po segments: segment k's top head joins segment k+1 when k is
    even, its bottom head when k is odd."""
    params = LadderParams(width, length, segments, taps)
    params.check()
    name = name or ladder_name(params)
    drawing = Drawing(name)
    heads, array = _draw_segments(drawing, params)
    urpm = _implants(drawing, array)

    # joints in met1, labelled where brought out
    joints = params.tap_joints()
    nodes = ["a"] + [f"t{k}" if k in joints else f"j{k}" for k in range(1, segments)] + ["b"]
    for k in range(1, segments):
        end = 1 if k % 2 == 1 else 0
        left, right = heads[k - 1][end], heads[k][end]
        strap = drawing.rect("met1", Box(left.x0, left.y0, right.x1, left.y1))
        if k in joints:
            drawing.label("met1", f"t{k}", strap.center)
    drawing.label("met1", "a", heads[0][0].center)
    drawing.label("met1", "b", heads[-1][0 if (segments - 1) % 2 == 1 else 1].center)

    # substrate ring, clear of the resistor poly by poly.9 and of urpm
    inner = array.grow(rule("poly.9")).union(urpm)
    inner = Box(-snap_up(-inner.x0), -snap_up(-inner.y0), snap_up(inner.x1), snap_up(inner.y1))
    device = f"{params.model} x{segments}"
    tap, metal, ring = drawing.contact_ring(inner, "psdm", "sub_tap", device, array,
                                            device_layer="poly")
    # one psdm over the whole cell: the resistor needs it, and a patch of its own would sit
    # closer to the ring's psdm than their 0.38 um spacing
    drawing.rect("psdm", tap.grow(rule("psd.5a")))
    label_ring(drawing, "sub", metal)

    ports = ["a", "b"] + [f"t{k}" for k in joints] + ["sub"]
    spice = _netlist(name, params, ports, nodes)
    return Primitive(name, drawing.cell, spice, ports, [ring],
                     {"model": params.model, "width": width, "length": length,
                      "segments": segments, "taps": joints})


# hand value from the kit's models

def _series_resistors(device):
    """The resistor elements of a subcircuit, which must run in one chain between its first two
    ports; each with the parameter that sets its value (r = {NAME} or r = {NAME*(...)})."""
    elements = []
    for statement in device.body:
        words = statement.split()
        if not words[0].lower().startswith("r"):
            continue
        match = re.search(r"\br\s*=\s*\{\s*([A-Za-z_]\w*)\s*[*}]", statement)
        if len(words) < 4 or match is None:
            raise ModelError(f"{device.source}: resistor {words[0]} in {device.name} is not "
                             "r = {NAME} or r = {NAME*(...)}")
        elements.append((words[1].lower(), words[2].lower(), match.group(1).lower()))
    start, end = (port.lower() for port in device.ports[:2])
    node, chain, left = start, [], list(elements)
    while node != end:
        step = [e for e in left if node in e[:2]]
        if len(step) != 1:
            raise ModelError(f"{device.source}: the resistors of {device.name} do not run "
                             f"in one chain from {start} to {end} (at node {node})")
        left.remove(step[0])
        chain.append(step[0][2])
        node = step[0][1] if step[0][0] == node else step[0][0]
    if left or not chain:
        raise ModelError(f"{device.source}: {device.name} has resistors off its chain")
    return chain


# the files of the two model sets, from the kit's folder: what signoff simulates, and the
# older set under ngspice/
MODEL_FILES = {
    "combined": {"wrapper": "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice",
                 "model": "libs.tech/combined/continuous/models_resistors.spice",
                 "globals": ["libs.tech/combined/continuous/parameters_res_{corner}.spice",
                             "libs.tech/combined/continuous/parameters_fet_tt.spice",
                             "libs.tech/combined/continuous/models_global.spice"]},
    "ngspice": {"wrapper": "libs.ref/sky130_fd_pr/spice/{device}.model.spice",
                "model": "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice",
                "globals": ["libs.tech/ngspice/r+c/res_{corner_long}__cap_{corner_long}__lin.spice"]},
}
# deck parameters that signoff sets, at nominal
DECK_PARAMS = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0,
               "process_mc_factor": 1.0, "mismatch_factor": 1.0}
RESISTOR_CORNERS = {"nom": "typical", "high": "high", "low": "low"}


def segment_resistance(width, length, models="combined", corner="nom", pdk_root=None):
    """DC resistance of one res_xhigh_po in ohm at zero bias and the model's own temperature."""
    refuse_width(width)
    if models not in MODEL_FILES or corner not in RESISTOR_CORNERS:
        raise ModelError(f"unknown model set {models!r} or resistor corner {corner!r}")
    kit = kit_folder(pdk_root)
    files = MODEL_FILES[models]
    device = xhpo_model(width)
    names = {"device": device, "corner": corner, "corner_long": RESISTOR_CORNERS[corner]}
    shared = global_params([kit / path.format(**names) for path in files["globals"]])

    # the width's wrapper and the one model it instantiates
    wrapper = subcircuit(kit / files["wrapper"].format(**names), device)
    calls = [s for s in wrapper.body if s.lower().startswith("x")]
    if len(calls) != 1:
        raise ModelError(f"{wrapper.source}: {device} must instantiate one model, "
                         f"it has {len(calls)} instances")
    words, passed = split_assignments(calls[0], wrapper.source)
    model = subcircuit(kit / files["model"], words[-1])

    # instance values override a subcircuit's defaults and its own .param of the same name
    outer = Scope({**wrapper.params, "l": float(length), "mult": 1.0}, shared, DECK_PARAMS)
    values = {key: outer.evaluate(expression) for key, expression in passed.items()}
    inner = Scope({**model.params, **values}, shared, DECK_PARAMS)
    return sum(inner(name) for name in _series_resistors(model))


def hand_resistance(width, length, segments, models="combined", corner="nom", pdk_root=None):
    """Resistance of a ladder of equal segments in ohm, from the kit's model files."""
    return segments * segment_resistance(width, length, models, corner, pdk_root)
