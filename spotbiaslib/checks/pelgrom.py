"""Threshold mismatch of a kit device by hand, read from the models that the benches load.

The kit's continuous models draw one Gaussian per device in its threshold shift delvto, scaled
by a matching constant over sqrt(l*w*mult) and, for some models, by a size factor. We evaluate
delvto with each draw set to one and to zero, and the difference is the draw's sigma."""

import argparse
import math
import sys

from spotbiaslib.tech.models import (ModelError, Scope, global_params, model_folder,
                                     split_assignments, subcircuit)

# values of a mismatch run, as the sign-off's run decks set them
RUN = {"mismatch_factor": 1.0, "mc_mm_switch": 1.0, "mult": 1.0}


def _assignments(device):
    """Every name = value of the subcircuit in order, its instance and model lines included,
    since delvto is an instance parameter of the device inside."""
    found = list(device.params.items())
    for statement in device.body:
        head, pairs = split_assignments(statement, f"{device.source} {device.name}")
        # a draw outside any name = value would escape the hand value
        if "agauss" in " ".join(head).lower():
            raise ModelError(f"unreadable mismatch statement in .subckt {device.name}: "
                             f"{statement!r}")
        found += pairs.items()
    return found


def _feeding(expressions, name):
    """Names whose expressions delvto reads, directly or through other parameters."""
    seen, todo = set(), [name]
    while todo:
        expression = expressions.get(todo.pop())
        for word in expression.names() if expression is not None else ():
            if word in expressions and word not in seen:
                seen.add(word)
                todo.append(word)
    return seen


class _Draws:
    """agauss calls numbered in the order of evaluation, each set from draws or else zero."""

    def __init__(self, draws):
        self.draws, self.count = draws, 0

    def __call__(self, function, mean, spread, sigmas):
        if function != "agauss":
            raise ModelError(f"{function}() is a process draw, the hand value takes mismatch only")
        index, self.count = self.count, self.count + 1
        return mean + self.draws.get(index, 0.0) * spread / sigmas


def _delvto(values, draws):
    counter = _Draws(draws)
    value = Scope(values, gauss=counter)("delvto")
    return value, counter.count


def vth_sigma(model, w, l, pdk_root=None):
    """Sigma of the threshold of one device of the kit model, in V."""
    folder = model_folder("combined", pdk_root) / "continuous"
    assignments = _assignments(subcircuit(folder / "models_fet.spice", f"sky130_fd_pr__{model}"))
    constants = global_params([folder / "models_global.spice"])
    expressions = dict(assignments)
    if "delvto" not in expressions:
        raise ModelError(f"{model}: the subcircuit has no delvto")

    # no other parameter may carry a draw, since the hand value holds the threshold only
    feeding = _feeding(expressions, "delvto")
    for name, expression in assignments:
        if "agauss" in expression.names() and name != "delvto" and name not in feeding:
            raise ModelError(f"{model}: {name} carries a mismatch draw outside delvto")

    # corner shifts are added terms, so the coefficient of each draw must not depend on them
    shifts = {word for name in feeding | {"delvto"} for word in expressions[name].names()
              if word.startswith("sw_") and not word.startswith("sw_mm_")}
    coefficients = []
    for shift in (0.0, 0.01):
        values = {**expressions, **constants, **{word: shift for word in shifts},
                  "l": float(l), "w": float(w), **RUN}
        zero, count = _delvto(values, {})
        if count == 0:
            raise ModelError(f"{model}: delvto carries no mismatch draw")
        coefficients.append([_delvto(values, {index: 1.0})[0] - zero for index in range(count)])
    if any(abs(a - b) > 1e-12 for a, b in zip(*coefficients)):
        raise ModelError(f"{model}: the mismatch draw of delvto depends on a corner shift")
    return math.sqrt(sum(c * c for c in coefficients[0]))


def pair_offset_sigma(model, w, l, fingers, pdk_root=None):
    """Sigma of the threshold difference of two devices of `fingers` unit fingers each, in V."""
    if not isinstance(fingers, int) or fingers < 1:
        raise ModelError(f"fingers must be a whole number of at least 1, not {fingers!r}")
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
    except ModelError as error:
        print(f"FAIL {error}")
        return 2
    print(f"sigma_vth_unit_mV = {1000 * unit:.4f}")
    print(f"sigma_offset_mV = {1000 * pair:.4f}")
    print(f"offset_3sigma_mV = {3000 * pair:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
