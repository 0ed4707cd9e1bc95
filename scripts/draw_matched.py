"""Random draw through the mirror and common-centroid pair generators: a score, not a gate.

Builds what the generators accept into build/draw_matched and writes build/draw_matched.toml
for `signoff run build/draw_matched.toml --only drc,lvs,pex`. Even draws are pairs, odd ones
mirrors; each is printed with the cell it gave or the reason it was refused.

    PYTHONPATH=. build/venv/bin/python scripts/draw_matched.py [--seed 20261223] [--count 32]
"""

import argparse
import random

from draws import write_config

from spotbiaslib.primitives import ParameterError, ccpair, mirror
from spotbiaslib.tech.rules import MOS_MODELS, snap

RATIOS = [1, 2, 3, 4, 6, 8, (2, 4), (4, 4), (2, 6)]


def draw(seed, count):
    rng = random.Random(seed)
    for index in range(count):
        model = rng.choice(sorted(MOS_MODELS))
        kind = MOS_MODELS[model]
        sizes = dict(model=model, w=snap(rng.uniform(kind["wmin"], 30.0)),
                     l=snap(rng.uniform(kind["lmin"], 8.0)), dummies=rng.randint(1, 3))
        if index % 2:
            yield mirror, dict(sizes, ratio=rng.choice(RATIOS))
        else:
            yield ccpair, dict(sizes, fingers=rng.choice([4, 8, 12, 6]),
                               pattern=rng.choice(["ABBA", "2d"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=20261223)
    parser.add_argument("--count", type=int, default=32)
    args = parser.parse_args()
    cells = {}
    for generator, params in draw(args.seed, args.count):
        try:
            primitive = generator(**params)
        except ParameterError as error:
            print(f"refused  {generator.__name__} {params}: {error}")
            continue
        cells.setdefault(primitive.name, primitive).write("build/draw_matched")
        print(f"built    {generator.__name__} {params}: {primitive.name}")
    write_config("draw_matched", list(cells))
    print(f"{len(cells)} cells built of {args.count} draws")


if __name__ == "__main__":
    main()
