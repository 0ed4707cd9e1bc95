"""The library's concrete cells, built into build/gds, build/spice and build/rings."""

import itertools
import sys

from spotbiaslib.primitives import nfet_iso, pfet_ring
from spotbiaslib.tech.rules import MOS_MODELS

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


def build(folder="build"):
    names = []
    for params in LIBRARY + COVERAGE:
        primitive = generate(*params)
        primitive.write(folder)
        names.append(primitive.name)
    return names


if __name__ == "__main__":
    for name in build(sys.argv[1] if len(sys.argv) > 1 else "build"):
        print(name)
