"""Shared by the draw scripts: a scratch signoff configuration for drawn cells."""

from pathlib import Path

CONFIG = """include = "signoff/primitives.limits.toml"
name = "{name}"

[library]
cells = [{cells}]
layout = "build/{name}/gds/{{cell}}.gds"
schematic = "build/{name}/spice/{{cell}}.spice"

# signoff needs one row; a draw judges only the drawn checks
[[spec]]
name = "draw_placeholder"
figure = "mos.vth_nfet_01v8"
min = 0
unit = "V"
about = "not a row of the draw"
"""


def write_config(name, cells):
    """Write build/NAME.toml for the cells written into build/NAME."""
    path = Path("build") / f"{name}.toml"
    path.write_text(CONFIG.format(name=name, cells=", ".join(f'"{cell}"' for cell in cells)))
    return path
