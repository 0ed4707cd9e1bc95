"""Reader of the kit's SPICE model files, shared by the hand values.

Parameters are kept as written and evaluated on demand by a Scope, once each, as SPICE does for
an instance. The evaluator takes arithmetic, comparisons, the functions the kit's models use and
named parameters, and anything else is an error."""

import ast
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from spotbiaslib.tech.layers import KIT, TechError

# libs.tech/combined is the set that signoff simulates, libs.tech/ngspice the older one
MODEL_SETS = ("combined", "ngspice")


class ModelError(TechError):
    pass


# numbers

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")


def spice_number(text):
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a number")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


# files

def kit_folder(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not str(root):
        raise ModelError("PDK_ROOT is not set, the kit's models cannot be read")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise ModelError(f"kit folder {folder} not found (PDK_ROOT={root})")
    return folder


def model_folder(models="combined", pdk_root=None):
    if models not in MODEL_SETS:
        raise ModelError(f"unknown model set {models!r}, the kit has {', '.join(MODEL_SETS)}")
    folder = kit_folder(pdk_root) / "libs.tech" / models
    if not folder.is_dir():
        raise ModelError(f"model folder {folder} not found")
    return folder


# A ';' starts a comment anywhere, but a '$' only at the start of a line or after a blank, so
# that a '$' inside a word stays part of it.
_COMMENT = re.compile(r";|(?:^|\s)\$")


def statements(path):
    """The file's statements, with + continuation lines joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model file {path} not found")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        text = _COMMENT.split(line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise ModelError(f"{path}: continuation line before any statement")
            found[-1] += " " + text[1:]
        else:
            found.append(text)
    return found


def _keyword(statement):
    return statement.split(None, 1)[0].lower()


def section_files(library, section):
    """Every file that the library's section includes, nested includes too, in order."""
    library = Path(library)
    lines = statements(library)
    marks = [i for i, s in enumerate(lines) if s.lower().split() == [".lib", section.lower()]]
    if not marks:
        raise ModelError(f"{library} has no section {section!r}")
    start = marks[0] + 1
    end = next((i for i in range(start, len(lines)) if _keyword(lines[i]) == ".endl"), None)
    if end is None:
        raise ModelError(f"{library}: section {section!r} has no .endl")

    files, seen = [], set()
    pending = [(library, statement) for statement in lines[start:end]]
    while pending:
        parent, statement = pending.pop(0)
        keyword = _keyword(statement)
        if keyword == ".lib" and len(statement.split()) > 2:
            # a library call inside a section would pull in models that we do not follow
            raise ModelError(f"{parent}: {statement!r} is a library call, not followed")
        if keyword != ".include":
            continue
        words = statement.split(None, 1)
        target = words[1].strip().strip("'\"") if len(words) > 1 else ""
        if not target:
            raise ModelError(f"{parent}: {statement!r} names no file")
        path = Path(os.path.normpath(parent.parent / target))
        if path in seen:
            continue
        if not path.is_file():
            raise ModelError(f"{parent} includes {path}, which is missing")
        seen.add(path)
        files.append(path)
        pending.extend((path, included) for included in statements(path)
                       if _keyword(included) in (".include", ".lib"))
    return files


# expressions

def _pwr(base, exponent):
    return math.copysign(abs(base) ** exponent, base)


FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min,
             "max": max, "pow": math.pow, "pwr": _pwr, "tanh": math.tanh}
# statistical functions: name(mean, spread, sigmas), handed to the scope's gauss
GAUSS = ("agauss", "gauss")
_OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
              ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
              ast.Pow: lambda a, b: a ** b}
_COMPARISONS = {ast.Lt: lambda a, b: a < b, ast.LtE: lambda a, b: a <= b,
                ast.Gt: lambda a, b: a > b, ast.GtE: lambda a, b: a >= b,
                ast.Eq: lambda a, b: a == b, ast.NotEq: lambda a, b: a != b}


def nominal(function, mean, spread, sigmas):
    return mean


class Expression:
    """A parameter value as written in the model file, parsed when first evaluated."""

    def __init__(self, text, where=""):
        self.text = text.strip()
        self.where = where
        self._tree = None

    def __repr__(self):
        return f"Expression({self.text!r})"

    @property
    def plain(self):
        """The text without braces and quotes, lower case, as the evaluator reads it."""
        return re.sub(r"[{}']", " ", self.text).strip().lower()

    def names(self):
        return set(re.findall(r"\b[a-z_]\w*", self.plain))

    def evaluate(self, lookup, gauss=nominal):
        text = self.plain
        if _NUMBER.match(text):
            return spice_number(text)
        if self._tree is None:
            try:
                self._tree = ast.parse(text.replace("^", "**"), mode="eval").body
            except SyntaxError as error:
                raise ModelError(f"{self.where}: expression {self.text!r} cannot be parsed") \
                    from error
        try:
            return float(self._node(self._tree, lookup, gauss))
        except (ArithmeticError, ValueError) as error:
            raise ModelError(f"{self.where}: expression {self.text!r} fails: {error}") from error

    def _node(self, node, lookup, gauss):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand, lookup, gauss)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](self._node(node.left, lookup, gauss),
                                             self._node(node.right, lookup, gauss))
        if (isinstance(node, ast.Compare) and len(node.ops) == 1
                and type(node.ops[0]) in _COMPARISONS):
            left = self._node(node.left, lookup, gauss)
            right = self._node(node.comparators[0], lookup, gauss)
            return 1.0 if _COMPARISONS[type(node.ops[0])](left, right) else 0.0
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = node.func.id
            if function in FUNCTIONS:
                return FUNCTIONS[function](*[self._node(a, lookup, gauss) for a in node.args])
            if function in GAUSS and len(node.args) == 3:
                return gauss(function, *[self._node(a, lookup, gauss) for a in node.args])
        raise ModelError(f"{self.where}: {ast.unparse(node)!r} in {self.text!r} is not "
                         "arithmetic that the hand values evaluate")


# parameters

_NAME_EQUALS = re.compile(r"\b([A-Za-z_]\w*)\s*=(?!=)")


def split_assignments(text, where=""):
    """The words before the first name = value, and the assignments, in lower case.

    A value runs up to the next name =, so that braced, quoted and bare values all read."""
    marks = list(_NAME_EQUALS.finditer(text))
    head = text[:marks[0].start()] if marks else text
    pairs = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        value = text[mark.end():following.start() if following else len(text)]
        if not value.strip():
            raise ModelError(f"{where}: {mark.group(1)} has no value in {text.strip()!r}")
        pairs[mark.group(1).lower()] = Expression(value, f"{where} {mark.group(1).lower()}")
    return head.split(), pairs


def param_definitions(paths):
    """Every .param assignment outside a subcircuit, as (name, expression, path), in order."""
    found = []
    for path in paths:
        inside = False
        for statement in statements(path):
            keyword = _keyword(statement)
            if keyword == ".subckt":
                inside = True
            elif keyword == ".ends":
                inside = False
            elif keyword == ".param" and not inside:
                _, pairs = split_assignments(statement[len(".param"):], str(path))
                found.extend((name, expression, path) for name, expression in pairs.items())
    return found


def global_params(paths):
    """The global parameters of the files, a later file overriding an earlier one."""
    return {name: expression for name, expression, _ in param_definitions(paths)}


@dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict
    body: list = field(default_factory=list)
    source: str = ""


def subcircuit(paths, name):
    """A subcircuit's ports, its header defaults and .param assignments, and its other statements.

    paths is one file or a list, searched in order."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    name = name.lower()
    for path in paths:
        found = None
        for statement in statements(path):
            words = statement.split()
            keyword = words[0].lower()
            if found is None:
                if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                    ports, params = split_assignments(statement.split(None, 2)[2]
                                                      if len(words) > 2 else "",
                                                      f"{path} {name}")
                    found = Subcircuit(name, ports, params, [], str(path))
            elif keyword == ".ends":
                return found
            elif keyword == ".subckt":
                break
            elif keyword == ".param":
                found.params.update(split_assignments(statement[len(".param"):],
                                                      f"{path} {name}")[1])
            else:
                found.body.append(statement)
        if found is not None:
            raise ModelError(f"{path}: .subckt {name} has no .ends")
    where = paths[0] if len(paths) == 1 else f"the {len(paths)} files from {paths[0]} on"
    raise ModelError(f"no .subckt {name} in {where}")


class Scope:
    """Parameter lookup through layers, innermost first.

    Each layer maps lower-case names to numbers or expressions. An expression sees its own
    layer and the layers outside it, and every parameter is evaluated once. gauss receives
    each agauss or gauss call; the default takes the mean."""

    def __init__(self, *layers, gauss=nominal):
        self.layers = layers
        self.gauss = gauss
        self.values = {}

    def __call__(self, name):
        return self._lookup(name.lower(), 0, ())

    def evaluate(self, expression):
        return expression.evaluate(lambda name: self._lookup(name, 0, ()), self.gauss)

    def _lookup(self, name, depth, pending):
        for index in range(depth, len(self.layers)):
            if name not in self.layers[index]:
                continue
            key = (index, name)
            if key in self.values:
                return self.values[key]
            value = self.layers[index][name]
            if isinstance(value, Expression):
                if key in pending:
                    raise ModelError(f"{value.where}: parameter {name!r} is circular")
                value = value.evaluate(lambda inner: self._lookup(inner, index, pending + (key,)),
                                       self.gauss)
            self.values[key] = float(value)
            return self.values[key]
        raise ModelError(f"parameter {name!r} is not defined in the kit's model files")
