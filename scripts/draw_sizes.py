"""Random size draw through the MOS generators: a score, not a gate.

Draws sizes with a fixed seed, builds the cells the generators accept into build/draw_sizes
and writes build/draw_sizes.toml for `signoff run build/draw_sizes.toml --only drc,lvs,pex`.
Prints each draw and whether it was refused, with the reason.

    PYTHONPATH=. build/venv/bin/python scripts/draw_sizes.py [--seed 20261223] [--count 32]
"""

import argparse
import random

from draws import write_config

from spotbiaslib.cells import generate
from spotbiaslib.primitives import ParameterError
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
    names = []
    for params in draw(args.seed, args.count):
        try:
            primitive = generate(*params)
        except ParameterError as error:
            print(f"refused  {params}: {error}")
            continue
        if primitive.name not in names:
            primitive.write("build/draw_sizes")
            names.append(primitive.name)
        print(f"built    {params}: {primitive.name}")
    write_config("draw_sizes", names)
    print(f"{len(names)} cells built, {args.count - len(names)} refused or repeated")


if __name__ == "__main__":
    main()
