"""The library's concrete cells, built into build/gds, build/spice and build/rings."""

import itertools
import sys

from spotbiaslib.primitives import (ParameterError, ccpair, mim_array, mirror, nfet_iso, pfet_ring,
                                    xhpo_ladder)
from spotbiaslib.tech.rules import (GRID, MIM_SIZE_MIN, MOS_MODELS, MOS_WMAX, XHPO_LMIN, XHPO_WIDTHS,
                                    snap)

GENERATORS = {"n": nfet_iso, "p": pfet_ring}

# model, w, l, fingers
LIBRARY = [
    ("nfet_01v8", 1.0, 0.15, 1),
    ("nfet_01v8", 2.0, 0.5, 4),
    ("nfet_01v8_lvt", 1.0, 0.15, 1),
    ("nfet_01v8_lvt", 1.0, 1.0, 2),
    ("pfet_01v8", 1.0, 0.15, 1),
    ("pfet_01v8", 2.0, 0.5, 4),
    ("pfet_01v8_lvt", 1.0, 0.35, 1),
    ("pfet_01v8_lvt", 3.0, 1.0, 2),
]

# generator range: every model at the corners of w, l and fingers
COVERAGE = [(model, w, l, fingers)
            for model, kind in MOS_MODELS.items()
            for w, l, fingers in itertools.product((kind["wmin"], 7.0), (kind["lmin"], 4.0), (1, 8))]


def generate(model, w, l, fingers):
    return GENERATORS[MOS_MODELS[model]["type"]](model=model, w=w, l=l, fingers=fingers)


def widest(model, l, fingers):
    """Largest w on the grid that the generator accepts at this l and finger count."""
    def accepted(steps):
        try:
            generate(model, snap(steps * GRID), l, fingers)
        except ParameterError:
            return False
        return True
    low, high = round(MOS_MODELS[model]["wmin"] / GRID), round(MOS_WMAX / GRID)
    if not accepted(low):
        raise ParameterError(f"{model} at l = {l} um and {fingers} fingers is refused at any w")
    if accepted(high):
        return MOS_WMAX
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if accepted(middle) else (low, middle)
    return snap(low * GRID)


# widest accepted cells: many long fingers, where latch-up reach sets w, and one long finger
# at the largest model bin
WIDEST = [("nfet_01v8", widest("nfet_01v8", 8.0, 16), 8.0, 16),
          ("nfet_01v8_lvt", widest("nfet_01v8_lvt", 10.0, 1), 10.0, 1),
          ("pfet_01v8", widest("pfet_01v8", 8.0, 16), 8.0, 16),
          ("pfet_01v8_lvt", widest("pfet_01v8_lvt", 10.0, 1), 10.0, 1)]


# matched groups: the blocks' bias mirrors and comparator pairs, then the range of each generator
MIRRORS = [dict(model=model, w=1.0, l=2.0, ratio=ratio)
           for model in ("nfet_01v8", "pfet_01v8") for ratio in (1, 4)]
MIRRORS += [dict(model="pfet_01v8_lvt", w=4.0, l=1.0, ratio=8, dummies=2),
            dict(model="nfet_01v8_lvt", w=0.42, l=0.15, ratio=2, dummies=2)]
PAIRS = [dict(model=model, w=2.0, l=1.0, fingers=4, pattern=pattern)
         for model in ("nfet_01v8", "pfet_01v8") for pattern in ("ABBA", "2d")]
PAIRS += [dict(model="nfet_01v8_lvt", w=4.0, l=0.5, fingers=16, pattern="2d", dummies=2),
          dict(model="pfet_01v8_lvt", w=0.42, l=0.35, fingers=4, pattern="ABBA")]

# MIM arrays: w, l, rows, columns, groups. A 22.195 um square unit is 1.00 pF at tt by the
# kit's model, the size of the pump's flying capacitors.
MIM_UNIT_1PF = 22.195
MIM_LIBRARY = [
    (MIM_UNIT_1PF, MIM_UNIT_1PF, 1, 1, 1),
    (MIM_UNIT_1PF, MIM_UNIT_1PF, 2, 2, 2),
    (MIM_SIZE_MIN, MIM_SIZE_MIN, 2, 2, 1),
    (4.0, 6.0, 3, 3, 2),
    # one group in adjacent rows, their wide plates only 1.0 um apart
    (8.0, 8.08, 3, 2, [0, 1, 0, 1, 1, 0]),
]

# res_xhigh_po ladders: width, length, segments, taps
LADDERS = [
    (0.35, 67.82, 20, "all"),                 # about 10 MOhm, the POR divider
    (0.35, XHPO_LMIN, 3, "all"),
    (1.41, 5.0, 4, "all"),
    (0.35, 20.0, 10, [3, 5, 8]),
] + [(width, XHPO_LMIN, 2, "all") for width in XHPO_WIDTHS if width not in (0.35, 1.41)]


def primitives():
    """Every cell that make builds, in the order of signoff/primitives.toml."""
    for params in LIBRARY + COVERAGE + WIDEST:
        yield generate(*params)
    yield from [mirror(**params) for params in MIRRORS] + [ccpair(**params) for params in PAIRS]
    for w, l, rows, columns, groups in MIM_LIBRARY:
        yield mim_array(w=w, l=l, rows=rows, columns=columns, groups=groups)
    for width, length, segments, taps in LADDERS:
        yield xhpo_ladder(width=width, length=length, segments=segments, taps=taps)


def build(folder="build"):
    names = []
    for primitive in primitives():
        primitive.write(folder)
        names.append(primitive.name)
    return names


if __name__ == "__main__":
    for name in build(sys.argv[1] if len(sys.argv) > 1 else "build"):
        print(name)
