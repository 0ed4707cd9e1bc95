"""res_xhigh_po ladder: straight segments in parallel columns, joined in met1, inside a p+ tap ring."""

import ast
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import gdstk

from spotbiaslib.primitives.drawing import Box, Drawing, ParameterError, Primitive
from spotbiaslib.primitives.mos import _label_ring, size_tag
from spotbiaslib.tech import TechError
from spotbiaslib.tech.layers import KIT, kit_layer_file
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


@lru_cache(maxsize=None)
def urpm_layer(path):
    """urpm's number from the kit's layer file, which names it without a purpose."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise TechError(f"layer file {path} cannot be read: {error}") from error
    for props in root.iter("properties"):
        match = re.match(r"^\s*urpm\s*-\s*(\d+)/(\d+)\s*$", props.findtext("name") or "")
        if match:
            return int(match.group(1)), int(match.group(2))
    raise TechError(f"layer urpm is not in {path}")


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
    number = urpm_layer(str(kit_layer_file()))
    x0, y0, x1, y1 = urpm.as_list()
    drawing.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number[0], datatype=number[1]))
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
    _label_ring(drawing, "sub", metal)

    ports = ["a", "b"] + [f"t{k}" for k in joints] + ["sub"]
    spice = _netlist(name, params, ports, nodes)
    return Primitive(name, drawing.cell, spice, ports, [ring],
                     {"model": params.model, "width": width, "length": length,
                      "segments": segments, "taps": joints})


# hand value from the kit's models

class _Expression:
    """A SPICE parameter expression, evaluated for plain arithmetic and the functions below."""

    FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min,
                 "max": max, "pow": math.pow, "pwr": math.pow,
                 # nominal values: the mean of each distribution
                 "agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean}
    OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                 ast.Pow: lambda a, b: a ** b}

    def __init__(self, text, where):
        self.where = where
        self.text = text.replace("{", " ").replace("}", " ").strip()
        try:
            self.tree = ast.parse(self.text.replace("^", "**").lower(), mode="eval").body
        except SyntaxError as error:
            raise TechError(f"{where}: expression {text!r} cannot be parsed") from error

    def value(self, lookup, node=None):
        node = self.tree if node is None else node
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.value(lookup, node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in self.OPERATORS:
            return self.OPERATORS[type(node.op)](self.value(lookup, node.left),
                                                 self.value(lookup, node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in self.FUNCTIONS and not node.keywords):
            return self.FUNCTIONS[node.func.id](*[self.value(lookup, a) for a in node.args])
        raise TechError(f"{self.where}: {ast.unparse(node)!r} is not plain arithmetic")


_NAME_EQUALS = re.compile(r"\b([A-Za-z_]\w*)\s*=(?!=)")


def _assignments(text, where):
    """name = value pairs of a .param or instance line; a value runs up to the next name =."""
    marks = list(_NAME_EQUALS.finditer(text))
    pairs = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        value = text[mark.end():following.start() if following else len(text)]
        pairs[mark.group(1).lower()] = _Expression(value, f"{where} {mark.group(1)}")
    return pairs


def _statements(path):
    """The file's statements: comments dropped, continuation lines joined."""
    if not path.is_file():
        raise TechError(f"model file {path} not found")
    statements = []
    for line in path.read_text().splitlines():
        text = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise TechError(f"{path}: continuation line before any statement")
            statements[-1] += " " + text[1:]
        else:
            statements.append(text)
    return statements


def _global_params(path):
    params = {}
    for statement in _statements(path):
        if statement.lower().startswith(".param"):
            params.update(_assignments(statement[len(".param"):], str(path)))
    return params


@dataclass
class _Subcircuit:
    name: str
    ports: list
    params: dict
    body: list
    source: str


def _subcircuit(path, name):
    """A subcircuit with its header defaults and .param assignments, and its other lines."""
    found = None
    for statement in _statements(path):
        words = statement.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", name]:
            head = statement.split(None, 2)[2] if len(words) > 2 else ""
            first = _NAME_EQUALS.search(head)
            ports = (head[:first.start()] if first else head).split()
            found = _Subcircuit(name, ports, _assignments(head[first.start():], f"{path} {name}")
                                if first else {}, [], str(path))
        elif found is not None and lowered[:1] == [".ends"]:
            return found
        elif found is not None and lowered[:1] == [".subckt"]:
            raise TechError(f"{path}: .subckt {name} has no .ends before the next .subckt")
        elif found is not None and lowered[:1] == [".param"]:
            found.params.update(_assignments(statement[len(".param"):], f"{path} {name}"))
        elif found is not None:
            found.body.append(statement)
    raise TechError(f"{path}: no complete .subckt {name}")


def _scope(*layers):
    """A lookup through parameter layers, innermost first. Each maps names to numbers or
    expressions, and an expression sees its own layer and those outside it."""
    def lookup(key, depth=0, seen=()):
        for index in range(depth, len(layers)):
            if key in layers[index]:
                value = layers[index][key]
                if not isinstance(value, _Expression):
                    return value
                if (index, key) in seen:
                    raise TechError(f"{value.where}: parameter {key!r} is circular")
                return value.value(lambda inner: lookup(inner, index, seen + ((index, key),)))
        raise TechError(f"parameter {key!r} is not defined in the kit's model files")
    return lambda key: lookup(key)


def _series_resistors(subcircuit):
    """The resistor elements of a subcircuit, which must run in one chain between its first two
    ports; each with the parameter that sets its value (r = {NAME} or r = {NAME*(...)})."""
    elements = []
    for statement in subcircuit.body:
        words = statement.split()
        if not words[0].lower().startswith("r"):
            continue
        match = re.search(r"\br\s*=\s*\{\s*([A-Za-z_]\w*)\s*[*}]", statement)
        if len(words) < 4 or match is None:
            raise TechError(f"{subcircuit.source}: resistor {words[0]} in {subcircuit.name} "
                            "is not r = {NAME} or r = {NAME*(...)}")
        elements.append((words[1].lower(), words[2].lower(), match.group(1).lower()))
    start, end = (port.lower() for port in subcircuit.ports[:2])
    node, chain, left = start, [], list(elements)
    while node != end:
        step = [e for e in left if node in e[:2]]
        if len(step) != 1:
            raise TechError(f"{subcircuit.source}: the resistors of {subcircuit.name} do not run "
                            f"in one chain from {start} to {end} (at node {node})")
        left.remove(step[0])
        chain.append(step[0][2])
        node = step[0][1] if step[0][0] == node else step[0][0]
    if left or not chain:
        raise TechError(f"{subcircuit.source}: {subcircuit.name} has resistors off its chain")
    return chain


# the two model sets of the kit: what signoff simulates, and the older one under ngspice/
MODEL_SETS = {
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
    if models not in MODEL_SETS or corner not in RESISTOR_CORNERS:
        raise TechError(f"unknown model set {models!r} or resistor corner {corner!r}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not root:
        raise TechError("PDK_ROOT is not set, the res_xhigh_po models cannot be read")
    kit = Path(root) / KIT
    files = MODEL_SETS[models]
    device = xhpo_model(width)
    names = {"device": device, "corner": corner, "corner_long": RESISTOR_CORNERS[corner]}
    globals_ = {}
    for path in files["globals"]:
        globals_.update(_global_params(kit / path.format(**names)))

    # the width's wrapper and the one model it instantiates
    wrapper = _subcircuit(kit / files["wrapper"].format(**names), device)
    calls = [s for s in wrapper.body if s.lower().startswith("x")]
    if len(calls) != 1:
        raise TechError(f"{wrapper.source}: {device} must instantiate one model, "
                        f"it has {len(calls)} instances")
    first = _NAME_EQUALS.search(calls[0])
    words = (calls[0][:first.start()] if first else calls[0]).split()
    model = _subcircuit(kit / files["model"], words[-1].lower())
    passed = _assignments(calls[0][first.start():], wrapper.source) if first else {}

    # instance values override a subcircuit's defaults and its own .param of the same name
    outer = _scope({**wrapper.params, "l": float(length), "mult": 1.0}, globals_, DECK_PARAMS)
    values = {key: expression.value(outer) for key, expression in passed.items()}
    inner = _scope({**model.params, **values}, globals_, DECK_PARAMS)
    return sum(inner(name) for name in _series_resistors(model))


def hand_resistance(width, length, segments, models="combined", corner="nom", pdk_root=None):
    """Resistance of a ladder of equal segments in ohm, from the kit's model files."""
    return segments * segment_resistance(width, length, models, corner, pdk_root)
