"""Random draw of MIM arrays: a score, not a gate.

Draws arrays with a fixed seed, builds those the generator accepts into build/draw_mim and
writes build/draw_mim.toml for `signoff run build/draw_mim.toml --only drc,lvs,pex`.

    PYTHONPATH=. build/venv/bin/python scripts/draw_mim.py [--seed 20261223] [--count 24]
"""

import argparse
import random

from draws import build_draws

from spotbiaslib.primitives import mim_array
from spotbiaslib.tech.rules import MIM_SIZE_MAX, MIM_SIZE_MIN, snap


def draw(seed, count):
    rng = random.Random(seed)
    for _ in range(count):
        w, l = (snap(rng.uniform(MIM_SIZE_MIN, MIM_SIZE_MAX)) for _ in range(2))
        rows, columns = rng.randint(1, 4), rng.randint(1, 4)
        groups = (rng.randint(1, 2) if rng.random() < 0.5
                  else [rng.randint(0, 1) for _ in range(rows * columns)])
        yield dict(w=w, l=l, rows=rows, columns=columns, groups=groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=20261223)
    parser.add_argument("--count", type=int, default=24)
    args = parser.parse_args()
    build_draws("draw_mim", draw(args.seed, args.count), lambda params: mim_array(**params))


if __name__ == "__main__":
    main()
