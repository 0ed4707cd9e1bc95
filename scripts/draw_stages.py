"""Random size draw through the stage generator: a score, not a gate.

Draws a size for every role and a flying capacitor side with a fixed seed, alternating the two
variants, builds the cells the generator accepts into build/draw_stages, each with its
schematic written by the sizing module, and writes build/draw_stages.toml for
`signoff run build/draw_stages.toml --only drc,lvs,pex`.

    PYTHONPATH=. build/venv/bin/python scripts/draw_stages.py [--seed 20261223] [--count 12]
"""

import argparse
import random

from draws import build_draws

from spotbiaslib.blocks import stage
from spotbiaslib.sizing.stage import SIZES, VARIANTS, Size, schematic
from spotbiaslib.tech.rules import MOS_MODELS, snap


def draw(seed, count):
    rng = random.Random(seed)
    for index in range(count):
        sizes = {}
        for role, size in SIZES.items():
            kind = MOS_MODELS[size.model]["type"]
            model = rng.choice(sorted(m for m, v in MOS_MODELS.items() if v["type"] == kind))
            sizes[role] = Size(model, snap(rng.uniform(0.42, 6.0)),
                               snap(rng.uniform(MOS_MODELS[model]["lmin"], 1.0)),
                               rng.randint(1, 4))
        yield index, VARIANTS[index % 2], snap(rng.uniform(10.0, 30.0)), sizes


def make(params):
    """The drawn stage under a name of its own, with the sizing module's schematic."""
    index, variant, side, sizes = params
    primitive = stage(variant, sizes=sizes, cfly_side=side)
    name = f"draw{index}_{variant}"
    primitive.cell.name = primitive.name = name
    primitive.spice = schematic(variant, sizes=sizes, cfly_side=side).replace(variant, name)
    return primitive


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=20261223)
    parser.add_argument("--count", type=int, default=12)
    args = parser.parse_args()
    build_draws("draw_stages", draw(args.seed, args.count), make)


if __name__ == "__main__":
    main()
