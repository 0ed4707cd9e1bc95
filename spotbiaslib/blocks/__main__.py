"""python3 -m spotbiaslib.blocks BUILD"""

import sys

from spotbiaslib.blocks.stage import VARIANTS, stage


def build(folder):
    """GDS and ring records of the blocks; their schematics come from the sizing module."""
    names = []
    for variant in VARIANTS:
        primitive = stage(variant)
        primitive.write(folder, spice=False)
        names.append(primitive.name)
    return names


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m spotbiaslib.blocks BUILD", file=sys.stderr)
        return 2
    for name in build(argv[0]):
        print(name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
