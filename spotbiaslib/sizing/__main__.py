"""python3 -m spotbiaslib.sizing [write BUILD]"""

import sys
from pathlib import Path

from spotbiaslib.sizing.stage import VARIANTS, schematic


def write(build):
    folder = Path(build) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    for variant in VARIANTS:
        (folder / f"{variant}.spice").write_text(schematic(variant))


def main(argv):
    if argv[:1] == ["write"] and len(argv) == 2:
        write(argv[1])
        return 0
    print("usage: python3 -m spotbiaslib.sizing [write BUILD]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
