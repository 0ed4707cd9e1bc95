"""Shared by the draw scripts: building the drawn cells and their scratch signoff configuration."""

from pathlib import Path

from spotbiaslib.primitives import ParameterError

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


def build_draws(name, draws, make):
    """Build every drawn parameter set that make accepts into build/NAME, print each draw and
    write build/NAME.toml. make refuses a set with a ParameterError."""
    names, count = [], 0
    for params in draws:
        count += 1
        try:
            primitive = make(params)
        except ParameterError as error:
            print(f"refused  {params}: {error}")
            continue
        if primitive.name not in names:
            primitive.write(f"build/{name}")
            names.append(primitive.name)
        print(f"built    {params}: {primitive.name}")
    write_config(name, names)
    print(f"{len(names)} cells built, {count - len(names)} refused or repeated")
    return names
