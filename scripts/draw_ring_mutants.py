"""Random ring mutants against the ring continuity check: a score, not a gate.

Each mutant takes one built cell, one of its rings, one layer of that ring (a recorded band,
or a recorded contact row) and one side, and cuts across it, narrows it or deletes it. The
ring check is run on every mutant, and the mutants go to build/draw_mutants with
build/draw_mutants.toml, for `signoff run build/draw_mutants.toml --only drc,lvs`.

    PYTHONPATH=. build/venv/bin/python scripts/draw_ring_mutants.py [--seed 20261223] [--count 40]
"""

import argparse
import random
from pathlib import Path

import gdstk

from draws import write_config

from spotbiaslib.cells import COVERAGE, LIBRARY, GENERATORS
from spotbiaslib.checks.rings import check_record
from spotbiaslib.tech.rules import MOS_MODELS, snap



def strip(outer, width, side):
    x0, y0, x1, y1 = outer
    return {"bottom": (x0, y0, x1, y0 + width), "top": (x0, y1 - width, x1, y1),
            "left": (x0, y0, x0 + width, y1), "right": (x1 - width, y0, x1, y1)}[side]


def mutation(rng, box, side, how):
    """The box to remove from a side strip: a cut across it, a shaved edge, or all of it."""
    x0, y0, x1, y1 = box
    horizontal = side in ("bottom", "top")
    length = (x1 - x0) if horizontal else (y1 - y0)
    depth = (y1 - y0) if horizontal else (x1 - x0)
    if how == "delete":
        return box
    if how == "cut":
        size = snap(rng.uniform(0.02, 0.5))
        at = snap(rng.uniform(0, max(0.0, length - size)))
        return ((x0 + at, y0 - 0.01, x0 + at + size, y1 + 0.01) if horizontal
                else (x0 - 0.01, y0 + at, x1 + 0.01, y0 + at + size))
    shave = snap(rng.uniform(0.02, min(0.2, depth / 2)))
    size = snap(rng.uniform(0.3, length))
    at = snap(rng.uniform(0, length - size))
    inner_edge = rng.random() < 0.5
    if horizontal:
        yy = (y1 - shave, y1 + 0.01) if (side == "bottom") == inner_edge else (y0 - 0.01, y0 + shave)
        return (x0 + at, yy[0], x0 + at + size, yy[1])
    xx = (x1 - shave, x1 + 0.01) if (side == "left") == inner_edge else (x0 - 0.01, x0 + shave)
    return (xx[0], y0 + at, xx[1], y0 + at + size)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=20261223)
    parser.add_argument("--count", type=int, default=40)
    args = parser.parse_args()
    rng = random.Random(args.seed)
    cells, caught = [], 0
    for k in range(args.count):
        model, w, l, fingers = rng.choice(LIBRARY + COVERAGE)
        generator = GENERATORS[MOS_MODELS[model]["type"]]
        base = generator(model=model, w=w, l=l, fingers=fingers)
        primitive = generator(model=model, w=w, l=l, fingers=fingers, name=f"{base.name}_m{k}")
        ring = rng.choice(primitive.rings)
        layers = [("band", band) for band in ring["bands"]]
        layers += [("contacts", contact) for contact in ring["contacts"]]
        kind, layer = rng.choice(layers)
        side = rng.choice(["bottom", "top", "left", "right"])
        how = rng.choice(["cut", "narrow", "delete"])
        box = (strip(layer["outer"], layer["width"], side) if kind == "band"
               else next(row["box"] for row in layer["rows"] if row["side"] == side))
        hole = mutation(rng, box, side, how)
        number = (layer["layer"], layer["datatype"])
        shapes = [p for p in primitive.cell.polygons if (p.layer, p.datatype) == number]
        primitive.cell.remove(*shapes)
        primitive.cell.add(*gdstk.boolean(shapes, gdstk.rectangle(hole[:2], hole[2:]), "not",
                                          layer=number[0], datatype=number[1]))
        primitive.write("build/draw_mutants")
        faults = check_record(Path("build/draw_mutants/rings") / f"{primitive.name}.json")
        caught += bool(faults)
        hole_text = ", ".join(f"{v:.3f}" for v in hole)
        print(f"{'caught' if faults else 'MISSED'}  {primitive.name}: {ring['name']} "
              f"{layer['name']} {side} {how} [{hole_text}]")
        cells.append(primitive.name)
    write_config("draw_mutants", cells)
    print(f"ring check: {caught} of {args.count} mutants caught")


if __name__ == "__main__":
    main()
