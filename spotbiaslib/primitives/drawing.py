"""Shared drawing helpers: grid-snapped boxes, contact rows and rings."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from spotbiaslib.tech import layer_map
from spotbiaslib.tech.rules import GRID, rule, snap


# met1 and li1 width of every contact ring
RING_METAL = snap(rule("ct.1") + 2 * rule("m1.5"))
# tap width of every contact ring, one licon row
TAP_WIDTH = snap(rule("licon.1") + 2 * rule("licon.7"))


# sides of a ring, in the order of Drawing._sides
SIDES = ("bottom", "top", "left", "right")


class ParameterError(ValueError):
    pass


def tap_reach(diff, centre):
    """Largest distance from a point of diff to the nearest side of a tap ring.

    centre is the box through the centres of the ring's contact rows; the distance is taken
    square (as Magic grows its latch-up layers), and the rows are taken as whole lines, which
    holds for a diffusion inside the ring's hole."""
    def along(a, b, c0, c1):
        middle = (c0 + c1) / 2
        if a <= middle <= b:
            return (c1 - c0) / 2
        return b - c0 if b < middle else c1 - a
    return min(along(diff.x0, diff.x1, centre.x0, centre.x1),
               along(diff.y0, diff.y1, centre.y0, centre.y1))


def refuse_past_reach(diffs, tap, rule_name):
    """Refuse a drawing in which a diffusion lies farther from the tap ring's contacts than the rule."""
    centre = tap.grow(-TAP_WIDTH / 2)
    worst = max(tap_reach(diff, centre) for diff in diffs)
    if worst > rule(rule_name) + 1e-9:
        raise ParameterError(f"diffusion reaches {worst:.3f} um from the tap ring's contacts, "
                             f"past {rule(rule_name)} um ({rule_name.upper()}, latch-up)")
    return worst


def label_ring(drawing, port, metal):
    """Port label on the middle of the bottom side of a ring's met1."""
    drawing.label("met1", port, ((metal.x0 + metal.x1) / 2, metal.y0 + RING_METAL / 2))


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def as_list(self):
        return [snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1)]


@dataclass
class Primitive:
    """What every generator returns: drawing, netlist and ports from one parameter set."""
    name: str
    cell: gdstk.Cell
    spice: str
    ports: list
    rings: list = field(default_factory=list)
    params: dict = field(default_factory=dict)
    wells: list = field(default_factory=list)

    def write(self, build, spice=True):
        """GDS, ring record and, unless spice is false (a block whose schematic is written
        apart from its layout), the SPICE subcircuit."""
        build = Path(build)
        for folder in ("gds", "spice", "rings"):
            (build / folder).mkdir(parents=True, exist_ok=True)
        gds = build / "gds" / f"{self.name}.gds"
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(str(gds))
        if spice:
            (build / "spice" / f"{self.name}.spice").write_text(self.spice)
        # a cell without a ring (a MIM array) has no record for the ring check
        if self.rings:
            record = {"cell": self.name, "gds": str(gds), "rings": self.rings}
            (build / "rings" / f"{self.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        # well junctions, for the stress measurement, from a block that records them
        if self.wells:
            (build / "wells").mkdir(exist_ok=True)
            record = {"cell": self.name, "wells": self.wells}
            (build / "wells" / f"{self.name}.json").write_text(json.dumps(record) + "\n")
        return gds


class Drawing:
    """A gdstk cell that takes layer names and snaps every edge to the grid."""

    def __init__(self, name):
        self.layers = layer_map()
        self.cell = gdstk.Cell(name)

    def number(self, layer, purpose="drawing"):
        return self.layers(layer, purpose)

    def rect(self, layer, box, purpose="drawing"):
        number, datatype = self.number(layer, purpose)
        x0, y0, x1, y1 = box.as_list()
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ParameterError(f"empty {layer} box {box}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return Box(x0, y0, x1, y1)

    def place(self, cell, dx, dy):
        """Copy the polygons of cell, moved by (dx, dy) on the grid; its labels stay behind."""
        dx, dy = snap(dx), snap(dy)
        self.cell.add(*[polygon.copy().translate(dx, dy) for polygon in cell.polygons])

    def label(self, layer, text, point):
        number, datatype = self.number(layer, "label")
        self.cell.add(gdstk.Label(text, (snap(point[0]), snap(point[1])), layer=number,
                                  texttype=datatype))

    def cuts(self, layer, box, size, space, margin_x, margin_y):
        """Fill box with as many square cuts as fit inside the margins, centred."""
        columns = max(0, math.floor((box.width - 2 * margin_x + space) / (size + space) + 1e-6))
        rows = max(0, math.floor((box.height - 2 * margin_y + space) / (size + space) + 1e-6))
        if columns == 0 or rows == 0:
            raise ParameterError(f"no {layer} cut fits in {box.width:.3f} x {box.height:.3f} um")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        x = snap(box.x0 + (box.width - span_x) / 2)
        y = snap(box.y0 + (box.height - span_y) / 2)
        for row in range(rows):
            for column in range(columns):
                cx = x + column * (size + space)
                cy = y + row * (size + space)
                self.rect(layer, Box(cx, cy, cx + size, cy + size))
        return Box(x, y, x + span_x, y + span_y)

    def licons(self, box, margin_x, margin_y):
        return self.cuts("licon1", box, rule("licon.1"), rule("licon.2"), margin_x, margin_y)

    def mcons(self, box, margin_x=0.0, margin_y=0.0):
        return self.cuts("mcon", box, rule("ct.1"), rule("ct.2"), margin_x, margin_y)

    def band(self, layer, outer, width):
        """A closed rectangular band from four overlapping sides, so no corner can open."""
        inner = outer.grow(-width)
        self.rect(layer, Box(outer.x0, outer.y0, outer.x1, inner.y0))
        self.rect(layer, Box(outer.x0, inner.y1, outer.x1, outer.y1))
        self.rect(layer, Box(outer.x0, outer.y0, inner.x0, outer.y1))
        self.rect(layer, Box(inner.x1, outer.y0, outer.x1, outer.y1))
        return self.record_band(layer, outer, width)

    def record_band(self, layer, outer, width):
        number, datatype = self.number(layer)
        return {"name": layer, "layer": number, "datatype": datatype, "outer": outer.as_list(),
                "width": snap(width)}

    def contact_ring(self, inner, implant, name, device, encloses, device_layer="diff"):
        """Tap ring with licon, li1, mcon and met1, its inner tap edge on `inner`.

        Returns the outer tap box, the metal box and the ring record."""
        tap_width = TAP_WIDTH
        tap = inner.grow(tap_width)
        metal = tap.grow(-(tap_width - RING_METAL) / 2)
        implant_width = tap_width + 2 * rule(f"{implant[0]}sd.5a")
        bands = [self.band("tap", tap, tap_width),
                 self.band(implant, tap.grow(rule(f"{implant[0]}sd.5a")), implant_width),
                 self.band("li1", metal, RING_METAL),
                 self.band("met1", metal, RING_METAL)]

        # contacts on each side, corners taken by the horizontal sides
        enclosure = rule("licon.7")
        corner = (tap_width - RING_METAL) / 2 + rule("li.5")
        licon_rows, mcon_rows = [], []
        for side, box in zip(SIDES, self._sides(tap, tap_width)):
            margins = ((max(enclosure, corner), enclosure) if side in ("bottom", "top")
                       else (enclosure, rule("licon.2")))
            licon_rows.append({"side": side, "box": self.licons(box, *margins).as_list()})
        for side, box in zip(SIDES, self._sides(metal, RING_METAL)):
            margins = ((rule("m1.5"), rule("m1.5")) if side in ("bottom", "top")
                       else (rule("m1.5"), rule("ct.2")))
            mcon_rows.append({"side": side, "box": self.mcons(box, *margins).as_list()})

        number = self.number(device_layer)
        record = {"name": name, "device": device, "encloses": encloses.as_list(),
                  "device_layer": {"name": device_layer, "layer": number[0], "datatype": number[1]},
                  "bands": bands,
                  "contacts": [self._contact_rows("licon1", "licon.1", "licon.2", licon_rows),
                               self._contact_rows("mcon", "ct.1", "ct.2", mcon_rows)]}
        return tap, metal, record

    def _contact_rows(self, layer, size, space, rows):
        number, datatype = self.number(layer)
        return {"name": layer, "layer": number, "datatype": datatype, "size": rule(size),
                "pitch": snap(rule(size) + rule(space)), "rows": rows}

    @staticmethod
    def _sides(outer, width):
        inner = outer.grow(-width)
        return [Box(outer.x0, outer.y0, outer.x1, inner.y0),
                Box(outer.x0, inner.y1, outer.x1, outer.y1),
                Box(outer.x0, inner.y0, inner.x0, inner.y1),
                Box(inner.x1, inner.y0, outer.x1, inner.y1)]
