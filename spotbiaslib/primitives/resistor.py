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

# kit model files, under the kit's root
MODEL_FOLDER = Path("libs.ref") / "sky130_fd_pr" / "spice"
BASE_MODEL = "sky130_fd_pr__res_xhigh_po__base"
# ngspice's default, since the kit's model leaves its own tnom commented out
TNOM = 27.0
# the process variation knob that the base model reads (the r+c corner files set it)
VARIATION = "sky130_fd_pr__res_high_po__var_mult"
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
        if not any(abs(self.width - width) < 1e-9 for width in XHPO_WIDTHS):
            raise ParameterError(f"width = {self.width} um has no res_xhigh_po model in the kit "
                                 f"(widths {', '.join(f'{w:g}' for w in XHPO_WIDTHS)} um)")
        if not on_grid(self.length):
            raise ParameterError(f"length = {self.length} um is off the 0.005 um grid")
        if self.length < XHPO_LMIN - 1e-9:
            raise ParameterError(f"length = {self.length} um is below {XHPO_LMIN} um (the body "
                                 "between the heads must be 0.35 um long, Magic's uhrpoly width "
                                 "rule)")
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
        return f"sky130_fd_pr__res_xhigh_po_{size_tag(self.width)}"


def ladder_name(params):
    joints = params.tap_joints()
    name = f"spot_xhpo_ladder_w{size_tag(params.width)}_l{size_tag(params.length)}_s{params.segments}"
    if params.taps == "all":
        return name
    return name + ("_t" + "_".join(str(j) for j in joints) if joints else "_notaps")


@lru_cache(maxsize=None)
def urpm_layer(path):
    """urpm's number from the kit's layer file, which names it without a purpose."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TechError(f"layer file {path} cannot be parsed: {error}") from error
    for props in root.iter("properties"):
        match = re.match(r"^\s*urpm\s*-\s*(\d+)/(\d+)\s*$", props.findtext("name") or "")
        if match:
            return int(match.group(1)), int(match.group(2))
    raise TechError(f"layer urpm is not in {path}")


def _slots(drawing, head):
    """Resistor contacts 0.19 um wide along the whole head, as many as fit across it."""
    inner = head.width - 2 * rule("licon.8a")
    count = max(1, math.floor((inner + SLOT_SPACE) / (SLOT_WIDTH + SLOT_SPACE) + 1e-6))
    span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    x = snap(head.x0 + (head.width - span) / 2)
    y0, y1 = head.y0 + rule("licon.8a"), head.y1 - rule("licon.8a")
    for i in range(count):
        x0 = snap(x + i * (SLOT_WIDTH + SLOT_SPACE))
        drawing.rect("licon1", Box(x0, y0, x0 + SLOT_WIDTH, y1))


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
        column = []
        for y0, y1 in ((0.0, HEAD), (HEAD + l, total)):
            _slots(drawing, Box(x0, y0, x0 + w, y1))
            local = Box(x0, 0.0, x0 + w, HEAD_LI) if y0 == 0.0 else Box(x0, total - HEAD_LI,
                                                                         x0 + w, total)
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
        lines.append(f"X{k + 1} {nodes[k]} {nodes[k + 1]} sub {params.model} "
                     f"w={params.width:g} l={params.length:g}")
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
    # one psdm over the whole cell: the resistor needs it, and a separate patch would sit
    # closer than psd.1 to the ring's own
    drawing.rect("psdm", tap.grow(rule("psd.5a")))
    _label_ring(drawing, "sub", metal)

    ports = ["a", "b"] + [f"t{k}" for k in joints] + ["sub"]
    spice = _netlist(name, params, ports, nodes)
    return Primitive(name, drawing.cell, spice, ports, [ring],
                     {"model": params.model, "width": width, "length": length,
                      "segments": segments, "taps": joints})


# hand value from the kit's model

class _Expression:
    """Arithmetic of a SPICE parameter expression, for the names and functions below only."""

    FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min, "max": max,
                 "pow": math.pow, "pwr": math.pow,
                 # nominal value: the mean of the distribution
                 "agauss": lambda mean, *rest: mean}
    OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                 ast.Pow: lambda a, b: a ** b}

    def __init__(self, text, where):
        self.where = where
        try:
            self.tree = ast.parse(text.strip().replace("^", "**").lower(), mode="eval").body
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


_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")


def _statements(path):
    """The file's lines with continuations joined and comments dropped."""
    statements = []
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise TechError(f"{path}: continuation line before any statement")
            statements[-1] += " " + text[1:]
        else:
            statements.append(text)
    return statements


def _subcircuit(path, name):
    if not path.is_file():
        raise TechError(f"model file {path} not found")
    body, inside = [], False
    for statement in _statements(path):
        words = statement.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        if inside:
            body.append(statement)
    raise TechError(f"{path}: no complete .subckt {name}")


@dataclass
class XhpoModel:
    """Body and contact resistance of the kit's res_xhigh_po base model, with their tempcos."""
    params: dict
    body_tc: tuple
    contact_tc: tuple
    source: str

    def evaluate(self, name, context):
        """A parameter of the model, with w, l and the variation knob given in context."""
        def lookup(key, seen=()):
            if key in context:
                return context[key]
            if key in seen or key not in self.params:
                raise TechError(f"{self.source}: parameter {key!r} is "
                                f"{'circular' if key in seen else 'not defined'}")
            return self.params[key].value(lambda inner: lookup(inner, seen + (key,)))
        return lookup(name)

    def segment(self, width, length, temperature=TNOM, variation=0.0):
        """Resistance of one segment in ohm, at low bias (voltage coefficients left out)."""
        context = {"w": float(width), "l": float(length), "mult": 1.0, "mc_mm_switch": 0.0,
                   VARIATION: float(variation)}
        step = temperature - TNOM
        body = self.evaluate("rbody", context) * (1 + self.body_tc[0] * step
                                                  + self.body_tc[1] * step ** 2)
        contact = self.evaluate("rend", context) * (1 + self.contact_tc[0] * step
                                                    + self.contact_tc[1] * step ** 2)
        return body + contact


def _tempco(statement, where):
    values = []
    for key in ("tc1", "tc2"):
        match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", statement)
        if match is None:
            values.append(0.0)
            continue
        try:
            values.append(float(match.group(1)))
        except ValueError as error:
            raise TechError(f"{where}: {key} {match.group(1)!r} is not a number") from error
    return tuple(values)


def read_xhpo_model(path):
    """Parse the base model: its .param block, and the body and contact resistors with tempcos."""
    path = Path(path)
    body = _subcircuit(path, BASE_MODEL)
    params = {}
    for statement in body:
        text = statement
        if text.lower().startswith(".subckt"):
            continue
        if text.lower().startswith(".param"):
            text = text[len(".param"):]
        elif not re.match(r"^[A-Za-z_]\w*\s*=", text):
            continue
        for name, value in _ASSIGNMENT.findall(text):
            params[name.lower()] = _Expression(value.strip("{}"), f"{path} {name}")
    resistors = {}
    for statement in body:
        words = statement.split()
        if words and words[0].lower().startswith("r") and "=" not in words[0]:
            resistors.setdefault(words[0].lower(), []).append(statement)
    for name in ("rbody", "rend"):
        if name not in params:
            raise TechError(f"{path}: .param {name} not found")
        if len(resistors.get(name, [])) != 1:
            raise TechError(f"{path}: expected one resistor element {name}, "
                            f"found {len(resistors.get(name, []))}")
        expression = re.search(r"\br\s*=\s*\{\s*([a-z_]\w*)\s*\*", resistors[name][0].lower())
        if expression is None or expression.group(1) != name:
            raise TechError(f"{path}: resistor {name} is not {name} times its voltage terms")
    if len(resistors) != 2:
        raise TechError(f"{path}: expected resistors rbody and rend in series, found "
                        f"{', '.join(sorted(resistors))}")
    return XhpoModel(params, _tempco(resistors["rbody"][0], f"{path} rbody"),
                     _tempco(resistors["rend"][0], f"{path} rend"), str(path))


def kit_model_folder(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not root:
        raise TechError("PDK_ROOT is not set, the res_xhigh_po models cannot be read")
    return Path(root) / KIT / MODEL_FOLDER


def check_width_model(folder, width):
    """The kit's model of this width must hand w and l to the base model."""
    name = f"sky130_fd_pr__res_xhigh_po_{size_tag(width)}"
    body = _subcircuit(Path(folder) / f"{name}.model.spice", name)
    calls = [s.lower().split() for s in body if s.lower().startswith("x")]
    if len(calls) != 1 or BASE_MODEL not in calls[0]:
        raise TechError(f"{name} does not instantiate {BASE_MODEL} once")
    passed = dict(_ASSIGNMENT.findall(" ".join(calls[0][1:])))
    if passed.get("w") != "{w}" or passed.get("l") != "{l}":
        raise TechError(f"{name} does not pass w and l to {BASE_MODEL}")
    return name


def hand_resistance(width, length, segments, temperature=TNOM, variation=0.0, pdk_root=None,
                    model_path=None):
    """Resistance of a ladder of equal segments in ohm, from the kit's model files."""
    if not any(abs(width - w) < 1e-9 for w in XHPO_WIDTHS):
        raise ParameterError(f"width = {width} um has no res_xhigh_po model in the kit")
    folder = kit_model_folder(pdk_root)
    check_width_model(folder, width)
    model = read_xhpo_model(model_path or folder / f"{BASE_MODEL}.model.spice")
    return segments * model.segment(width, length, temperature, variation)
