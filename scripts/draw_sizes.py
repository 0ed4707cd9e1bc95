"""Random size draw through the MOS generators: a score, not a gate.

Draws sizes with a fixed seed, builds the cells the generators accept into build/draw_sizes
and writes build/draw_sizes.toml for `signoff run build/draw_sizes.toml --only drc,lvs,pex`.
Prints each draw and whether it was refused, with the reason.

    PYTHONPATH=. build/venv/bin/python scripts/draw_sizes.py [--seed 20261223] [--count 32]
"""

import argparse
import random

from draws import build_draws

from spotbiaslib.cells import generate
from spotbiaslib.tech.rules import MOS_MODELS, snap



def draw(seed, count):
    rng = random.Random(seed)
    for _ in range(count):
        model = rng.choice(sorted(MOS_MODELS))
        kind = MOS_MODELS[model]
        yield (model, snap(rng.uniform(kind["wmin"], 30.0)), snap(rng.uniform(kind["lmin"], 20.0)),
               rng.randint(1, 24))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=20261223)
    parser.add_argument("--count", type=int, default=32)
    args = parser.parse_args()
    build_draws("draw_sizes", draw(args.seed, args.count), lambda params: generate(*params))


if __name__ == "__main__":
    main()
