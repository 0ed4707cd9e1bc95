"""cap_mim_m3_1 arrays on one met3 bottom plate, the top plates joined per group in met4."""

import re
from functools import lru_cache

from spotbiaslib.primitives.drawing import Box, Drawing, ParameterError, Primitive
from spotbiaslib.primitives.mos import size_tag
from spotbiaslib.tech.models import (ModelError, Scope, model_folder, param_definitions,
                                     section_files, subcircuit)
from spotbiaslib.tech.rules import MIM_SIZE_MAX, MIM_SIZE_MIN, on_grid, rule, snap, snap_up

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# met4 routing, in um
SPINE = 0.50
BUS = 1.00
# Stubs stay below 3 um so that Magic never counts them as part of a wide plate. A stub as
# tall as the plate puts the met4.5a halos of two stubs on one spine closer than 0.4 um.
STUB = 2.00
M4_SPACE = rule("m4.5ab")
# a top plate sits at least this far inside its capm
PLATE_INSET = rule("capm.4") - rule("m4.3")

# one met4 layer carries the tops, so two groups are the most it can join without crossings
MAX_GROUPS = 2

# the extracted capacitance may differ from the kit's model by the wiring that extraction
# adds, a few percent on our cells, so the comparison at tt allows 10 % either way
HAND_TOLERANCE = 0.10


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def group_pattern(rows, columns, groups):
    """Group of every unit, row by row from the bottom left.

    A whole number n interleaves n groups as a checkerboard, (row + column) mod n, so that
    two groups share one centroid on a 2x2 array. A list gives the group of each unit."""
    count = rows * columns
    if _whole(groups):
        if not 1 <= groups <= min(MAX_GROUPS, count):
            raise ParameterError(f"groups = {groups} must lie between 1 and "
                                 f"{min(MAX_GROUPS, count)} for {rows} x {columns} units "
                                 f"(met4 joins at most {MAX_GROUPS} groups)")
        return [(row + column) % groups for row in range(rows) for column in range(columns)]
    if not isinstance(groups, (list, tuple)):
        raise ParameterError(f"groups must be a whole number or a list of group indices, "
                             f"not {groups!r}")
    pattern = list(groups)
    if len(pattern) != count:
        raise ParameterError(f"groups lists {len(pattern)} units, the array has {count}")
    if not all(_whole(group) for group in pattern):
        raise ParameterError(f"group indices must be whole numbers, not {pattern!r}")
    used = sorted(set(pattern))
    if used != list(range(len(used))):
        raise ParameterError(f"group indices must run from 0 without a gap, not {used}")
    if len(used) > MAX_GROUPS:
        raise ParameterError(f"{len(used)} groups, met4 joins at most {MAX_GROUPS}")
    return pattern


def check_size(w, l, rows, columns):
    for name, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(f"{name} must be a number in um, not {value!r}")
        if not on_grid(value):
            raise ParameterError(f"{name} = {value} um is off the 0.005 um grid")
        if value < MIM_SIZE_MIN:
            raise ParameterError(f"{name} = {value} um is below {MIM_SIZE_MIN} um, the kit's "
                                 f"smallest {MODEL} (capm.1 allows {rule('capm.1')} um of capm)")
        if value > MIM_SIZE_MAX:
            raise ParameterError(f"{name} = {value} um is above {MIM_SIZE_MAX} um, the kit's "
                                 f"largest {MODEL}")
    for name, value in (("rows", rows), ("columns", columns)):
        if not _whole(value) or value < 1:
            raise ParameterError(f"{name} must be a whole number of at least 1, not {value!r}")


def cell_name(w, l, rows, columns, pattern):
    return (f"spot_mim_array_w{size_tag(w)}_l{size_tag(l)}_r{rows}c{columns}_"
            f"g{''.join(str(group) for group in pattern)}")


def column_gap(groups):
    """Space between capm columns: capm.2a, or the met4 spines of the groups and their spaces."""
    spines = groups * SPINE + (groups + 1) * M4_SPACE + 2 * PLATE_INSET
    return snap_up(max(rule("capm.2a"), spines))


def draw_unit(drawing, capm):
    """One capm with its via3 field and the met4 plate over it; returns the plate."""
    drawing.rect("capm", capm)
    vias = drawing.cuts("via3", capm, rule("via3.1"), rule("via3.2"), rule("capm.4"),
                        rule("capm.4"))
    return drawing.rect("met4", vias.grow(rule("m4.3")))


def mim_array(w=2.0, l=2.0, rows=1, columns=1, groups=1, name=None):
    """rows x columns units of w x l um (w along x), top plates joined per group.

    Group 0 leaves each unit to the left on a met4 spine that rises to the bus t0 above the
    array, group 1 leaves to the right on a spine that drops to the bus t1 below it. The
    bottom plate b is one met3 sheet under every unit."""
    check_size(w, l, rows, columns)
    pattern = group_pattern(rows, columns, groups)
    count = len(set(pattern))
    name = name or cell_name(w, l, rows, columns, pattern)
    drawing = Drawing(name)

    # units
    gap_x = column_gap(count) if rows * columns > 1 else 0.0
    gap_y = rule("capm.2a")
    plates = []
    for row in range(rows):
        for column in range(columns):
            x0 = column * (w + gap_x)
            y0 = row * (l + gap_y)
            plates.append(draw_unit(drawing, Box(x0, y0, x0 + w, y0 + l)))

    # bottom plate
    array = Box(0.0, 0.0, columns * w + (columns - 1) * gap_x, rows * l + (rows - 1) * gap_y)
    bottom = drawing.rect("met3", array.grow(rule("capm.3")))
    drawing.label("met3", "b", (bottom.x0 + rule("capm.3") / 2, bottom.center[1]))

    if rows * columns == 1:
        drawing.label("met4", "t0", plates[0].center)
    else:
        _join_tops(drawing, plates, pattern, columns)

    ports = [f"t{group}" for group in range(count)] + ["b"]
    lines = [f"* {name}: {rows} x {columns} {MODEL}, w {w} um, l {l} um, "
             f"groups {' '.join(str(group) for group in pattern)}",
             f".subckt {name} {' '.join(ports)}"]
    for index, group in enumerate(pattern):
        lines.append(f"X{index} t{group} b {MODEL} w={w:g} l={l:g}")
    lines.append(".ends")
    params = {"model": MODEL, "w": w, "l": l, "rows": rows, "columns": columns,
              "groups": pattern}
    return Primitive(name, drawing.cell, "\n".join(lines) + "\n", ports, [], params)


def _join_tops(drawing, plates, pattern, columns):
    """met4 stubs from each plate to its group's spine, spines to a bus per group."""
    top = max(plate.y1 for plate in plates)
    low = min(plate.y0 for plate in plates)
    first_row = plates[:columns]

    # group 0 to the left of its column, group 1 to the right
    spines = {}
    for index, (plate, group) in enumerate(zip(plates, pattern)):
        column = index % columns
        middle, half = plate.center[1], min(STUB, plate.height) / 2
        y0, y1 = snap(middle - half), snap(middle + half)
        if group == 0:
            x1 = first_row[column].x0 - M4_SPACE
            spine_x = (x1 - SPINE, x1)
            drawing.rect("met4", Box(spine_x[0], y0, plate.x0, y1))
        else:
            x0 = first_row[column].x1 + M4_SPACE
            spine_x = (x0, x0 + SPINE)
            drawing.rect("met4", Box(plate.x1, y0, spine_x[1], y1))
        reach = spines.setdefault((group, spine_x), [y0, y1])
        reach[0], reach[1] = min(reach[0], y0), max(reach[1], y1)

    # spines and buses, t0 above the array and t1 below
    for group in sorted(set(pattern)):
        mine = [(x, reach) for (g, x), reach in spines.items() if g == group]
        if group == 0:
            bus = Box(min(x[0] for x, _ in mine), top + M4_SPACE,
                      max(x[1] for x, _ in mine), top + M4_SPACE + BUS)
        else:
            bus = Box(min(x[0] for x, _ in mine), low - M4_SPACE - BUS,
                      max(x[1] for x, _ in mine), low - M4_SPACE)
        drawing.rect("met4", bus)
        for x, reach in mine:
            y0, y1 = (reach[0], bus.y1) if group == 0 else (bus.y0, reach[1])
            drawing.rect("met4", Box(x[0], y0, x[1], y1))
        drawing.label("met4", f"t{group}", bus.center)


# hand value from the kit's model

# the area and perimeter terms of the kit's subcircuit, spaces removed
FORMULA = {
    "wc": "'w+m3_dw*1e6+tol_m3*1e6'",
    "lc": "'l+m3_dw*1e6+tol_m3*1e6'",
    "carea": "'camimc*(wc)*(lc)'",
    "cperim": "'cpmimc*((wc)+(lc))*2'",
}
PARAMETERS = ("camimc", "cpmimc", "m3_dw", "tol_m3")


def kit_parameters(corner="tt", pdk_root=None):
    """camimc, cpmimc, m3_dw and tol_m3 from the corner's section of the ngspice model set, in
    SI units, once the kit's formula of the capacitor is found to be the one FORMULA expects."""
    return dict(_read_parameters(corner, str(model_folder("ngspice", pdk_root))))


@lru_cache(maxsize=None)
def _read_parameters(corner, folder):
    files = section_files(f"{folder}/sky130.lib.spice", corner)
    device = subcircuit(files, MODEL)
    for key, expected in FORMULA.items():
        found = re.sub(r"\s+", "", device.params[key].text) if key in device.params else None
        if found != expected:
            raise ModelError(f"{MODEL}: {key} is {found!r}, expected {expected}")

    # every file of the section must agree on each parameter
    definitions = param_definitions(files)
    shared = {name: expression for name, expression, _ in definitions}
    values = {}
    for key in PARAMETERS:
        numbers = [(Scope(shared).evaluate(expression), path)
                   for name, expression, path in definitions if name == key]
        if not numbers:
            raise ModelError(f"parameter {key} is not set in the models of corner {corner!r}")
        if len({number for number, _ in numbers}) > 1:
            raise ModelError(f"parameter {key} is set to different values: "
                             f"{', '.join(f'{n:g} in {p}' for n, p in numbers)}")
        values[key] = numbers[0][0]
    return tuple(values.items())


def hand_capacitance(w, l, corner="tt", pdk_root=None):
    """Capacitance in F of one w x l um unit by the kit's model: area and perimeter terms on
    the drawn size corrected by m3_dw and tol_m3."""
    kit = kit_parameters(corner, pdk_root)
    wc = w + (kit["m3_dw"] + kit["tol_m3"]) * 1e6
    lc = l + (kit["m3_dw"] + kit["tol_m3"]) * 1e6
    return kit["camimc"] * wc * lc + kit["cpmimc"] * (wc + lc) * 2
