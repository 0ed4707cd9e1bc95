"""Threshold mismatch of a kit device by hand, read from the models that the benches load.

The kit's continuous models draw one Gaussian per device in its threshold shift delvto, scaled
by a matching constant over sqrt(l*w*mult) and, for some models, by a size factor. We evaluate
delvto with each draw set to one and to zero, and the difference is the draw's sigma."""

import argparse
import ast
import math
import os
import re
import sys
from pathlib import Path

MODELS = Path("sky130A") / "libs.tech" / "combined" / "continuous"
# values of a mismatch run, as the sign-off's run decks set them
RUN = {"mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0, "mult": 1.0}
_ASSIGN = re.compile(r"(\w+)\s*=\s*\{([^{}]*)\}")
_NUMBER = re.compile(r"^\+?\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*(;.*)?$")


class MismatchError(RuntimeError):
    pass


def _read(path):
    if not path.is_file():
        raise MismatchError(f"model file {path} not found")
    return path.read_text(encoding="utf-8", errors="replace").splitlines()


def _subckt(lines, model, path):
    """Assignments name = {expr} of the kit subcircuit, in order, comments left out."""
    name = f"sky130_fd_pr__{model}"
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise MismatchError(f"no .subckt {name} in {path}")
    assignments = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            return assignments
        if line.startswith("*"):
            continue
        found = _ASSIGN.findall(line)
        # a draw written any other way than name = {expr} would escape the hand value
        if "AGAUSS" in line.upper() and not any("AGAUSS" in text.upper() for _, text in found):
            raise MismatchError(f"unreadable mismatch line in .subckt {name}: {line.strip()!r}")
        assignments += found
    raise MismatchError(f".subckt {name} in {path} has no .ends")


def _constants(lines):
    """Plain numeric parameters (name = number) of the global model file."""
    values = {}
    for line in lines:
        match = _NUMBER.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MismatchError(f"unreadable parameter line {line.strip()!r}") from error
    return values


class _Evaluator:
    """Evaluates SPICE expressions in which every AGAUSS call is one numbered draw.

    A name is looked up in values, or else evaluated once from its own expression, as SPICE
    evaluates a subcircuit parameter once for its instance."""

    def __init__(self, values, expressions, draws):
        self.values, self.expressions, self.draws, self.count = dict(values), expressions, draws, 0

    def __call__(self, text):
        try:
            tree = ast.parse(text.replace("^", "**"), mode="eval")
        except SyntaxError as error:
            raise MismatchError(f"expression {text!r} cannot be parsed") from error
        return self._node(tree.body, text)

    def _name(self, name, text):
        if name not in self.values:
            if name not in self.expressions:
                raise MismatchError(f"expression {text!r} names {name}, which is not defined")
            self.values[name] = self(self.expressions[name])
        return self.values[name]

    def _node(self, node, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self._name(node.id, text)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self._node(node.operand, text)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult,
                                                                ast.Div, ast.Pow)):
            a, b = self._node(node.left, text), self._node(node.right, text)
            operations = {ast.Add: a.__add__, ast.Sub: a.__sub__, ast.Mult: a.__mul__,
                          ast.Div: a.__truediv__, ast.Pow: a.__pow__}
            return operations[type(node.op)](b)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            args = [self._node(arg, text) for arg in node.args]
            if node.func.id == "sqrt" and len(args) == 1:
                return math.sqrt(args[0])
            if node.func.id.upper() == "AGAUSS" and len(args) == 3:
                index, self.count = self.count, self.count + 1
                mean, spread, sigmas = args
                return mean + self.draws.get(index, 0.0) * spread / sigmas
        raise MismatchError(f"expression {text!r} holds {ast.dump(node)[:60]}, "
                            "which the hand value does not evaluate")


def _words(text):
    return set(re.findall(r"[A-Za-z_]\w*", text))


def _feeding(expressions, name):
    """Names whose expressions delvto reads, directly or through other parameters."""
    seen, todo = set(), [name]
    while todo:
        for word in _words(expressions.get(todo.pop(), "")):
            if word in expressions and word not in seen:
                seen.add(word)
                todo.append(word)
    return seen


def vth_sigma(model, w, l, pdk_root=None):
    """Sigma of the threshold of one device of the kit model, in V."""
    root = Path(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", ""))
    fets, shared = root / MODELS / "models_fet.spice", root / MODELS / "models_global.spice"
    assignments = _subckt(_read(fets), model, fets)
    constants = _constants(_read(shared))
    expressions = dict(assignments)
    if "delvto" not in expressions:
        raise MismatchError(f"{model}: the subcircuit has no delvto")

    # no other parameter may carry a draw, since the hand value holds the threshold only
    feeding = _feeding(expressions, "delvto")
    for name, text in assignments:
        if "AGAUSS" in text.upper() and name != "delvto" and name not in feeding:
            raise MismatchError(f"{model}: {name} carries a mismatch draw outside delvto")

    # corner shifts are added terms, so the coefficient of each draw must not depend on them
    shifts = {word for name in feeding | {"delvto"} for word in _words(expressions[name])
              if word.startswith("sw_") and not word.startswith("sw_mm_")}
    coefficients = []
    for shift in (0.0, 0.01):
        values = {**constants, **{word: shift for word in shifts},
                  "l": float(l), "w": float(w), **RUN}
        base = _Evaluator(values, expressions, {})
        zero = base(expressions["delvto"])
        if base.count == 0:
            raise MismatchError(f"{model}: delvto carries no mismatch draw")
        row = []
        for index in range(base.count):
            row.append(_Evaluator(values, expressions, {index: 1.0})(expressions["delvto"]) - zero)
        coefficients.append(row)
    if any(abs(a - b) > 1e-12 for a, b in zip(*coefficients)):
        raise MismatchError(f"{model}: the mismatch draw of delvto depends on a corner shift")
    return math.sqrt(sum(c * c for c in coefficients[0]))


def pair_offset_sigma(model, w, l, fingers, pdk_root=None):
    """Sigma of the threshold difference of two devices of `fingers` unit fingers each, in V."""
    if not isinstance(fingers, int) or fingers < 1:
        raise MismatchError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    return math.sqrt(2.0 / fingers) * vth_sigma(model, w, l, pdk_root)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spotbiaslib.checks.pelgrom",
                                     description="Hand value of a pair's offset from the kit's "
                                                 "threshold mismatch.")
    parser.add_argument("model")
    parser.add_argument("w", type=float)
    parser.add_argument("l", type=float)
    parser.add_argument("fingers", type=int)
    args = parser.parse_args(argv)
    try:
        unit = vth_sigma(args.model, args.w, args.l)
        pair = pair_offset_sigma(args.model, args.w, args.l, args.fingers)
    except MismatchError as error:
        print(f"FAIL {error}")
        return 2
    print(f"sigma_vth_unit_mV = {1000 * unit:.4f}")
    print(f"sigma_offset_mV = {1000 * pair:.4f}")
    print(f"offset_3sigma_mV = {3000 * pair:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
