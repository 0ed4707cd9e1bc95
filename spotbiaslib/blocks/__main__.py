"""python3 -m spotbiaslib.blocks BUILD"""

import shutil
import sys
from pathlib import Path

from spotbiaslib.blocks.stage import VARIANTS, stage
from spotbiaslib.blocks.startup import startup


def build(folder):
    """GDS, ring and well records of the blocks; their schematics come from the sizing module."""
    # well records are cleared first, so that a renamed block leaves no stale one behind
    shutil.rmtree(Path(folder) / "wells", ignore_errors=True)
    names = []
    for primitive in [stage(variant) for variant in VARIANTS] + [startup()]:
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
