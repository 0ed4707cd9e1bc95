"""Ring continuity check: each ring recorded in build/rings/CELL.json is one closed loop in the GDS,
and each of its contact rows runs without a long gap."""

import argparse
import json
import math
import os
import sys

import klayout.db as db

MAX_GAPS = 4
# a contact row may run this many pitches without a cut: one missing cut makes a run of
# one pitch and one space, two missing cuts make more than two pitches
MAX_RUN_PITCHES = 2


class RingInputError(RuntimeError):
    """A record or GDS that cannot be used; the CLI exits 2 on it."""


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


_KINDS = {
    "box": ("a list of 4 numbers",
            lambda v: isinstance(v, list) and len(v) == 4 and all(map(_number, v))),
    "number": ("a number", _number),
    "int": ("an integer", lambda v: isinstance(v, int) and not isinstance(v, bool)),
    "str": ("a string", lambda v: isinstance(v, str)),
    "list": ("a list", lambda v: isinstance(v, list)),
    "object": ("an object", lambda v: isinstance(v, dict)),
}


def _need(obj, key, kind, where):
    if not isinstance(obj, dict):
        raise RingInputError(f"{where}: must be an object, not {obj!r}")
    if key not in obj:
        raise RingInputError(f"{where}: key {key!r} is missing")
    label, test = _KINDS[kind]
    if not test(obj[key]):
        raise RingInputError(f"{where}: {key!r} must be {label}, not {obj[key]!r}")
    return obj[key]


def _layer(obj, where):
    return _need(obj, "layer", "int", where), _need(obj, "datatype", "int", where)


def load_record(path):
    """Read and type-check a ring record; raise RingInputError when it cannot be used."""
    if not os.path.isfile(path):
        raise RingInputError(f"record {path} not found")
    try:
        with open(path, encoding="utf-8") as handle:
            record = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RingInputError(f"record {path} is not readable JSON: {error}") from error
    if not isinstance(record, dict):
        raise RingInputError(f"record {path} is not a JSON object")
    cell = _need(record, "cell", "str", f"record {path}")
    _need(record, "gds", "str", f"record {path}")
    rings = _need(record, "rings", "list", f"record {path} cell {cell}")
    if not rings:
        raise RingInputError(f"record {path} cell {cell} has no rings")
    for index, ring in enumerate(rings):
        where = f"record {path} cell {cell} ring #{index}"
        name = _need(ring, "name", "str", where)
        where = f"record {path} cell {cell} ring {name}"
        _need(ring, "device", "str", where)
        _need(ring, "encloses", "box", where)
        _need(_need(ring, "device_layer", "object", where), "name", "str", f"{where} device_layer")
        _layer(ring["device_layer"], f"{where} device_layer")
        bands = _need(ring, "bands", "list", where)
        if not bands:
            raise RingInputError(f"{where} has no bands")
        for number, band in enumerate(bands):
            bname = _need(band, "name", "str", f"{where} band #{number}")
            _layer(band, f"{where} band {bname}")
            _need(band, "outer", "box", f"{where} band {bname}")
            _need(band, "width", "number", f"{where} band {bname}")
        contacts = _need(ring, "contacts", "list", where)
        if not contacts:
            raise RingInputError(f"{where} has no contact rows")
        for number, contact in enumerate(contacts):
            cname = _need(contact, "name", "str", f"{where} contacts #{number}")
            cwhere = f"{where} contacts {cname}"
            _layer(contact, cwhere)
            for key in ("size", "pitch"):
                if _need(contact, key, "number", cwhere) <= 0:
                    raise RingInputError(f"{cwhere}: {key!r} must be positive")
            if contact["pitch"] <= contact["size"]:
                raise RingInputError(f"{cwhere}: pitch must be larger than size")
            rows = _need(contact, "rows", "list", cwhere)
            if not rows:
                raise RingInputError(f"{cwhere} has no rows")
            for index, row in enumerate(rows):
                side = _need(row, "side", "str", f"{cwhere} row #{index}")
                box = _need(row, "box", "box", f"{cwhere} row {side}")
                if not (box[0] < box[2] and box[1] < box[3]):
                    raise RingInputError(f"{cwhere} row {side}: box {_box(box)} is not well formed")
    return record


def read_gds(gds_path, cell=None):
    """Read a GDS that has one top cell and return the layout; raise RingInputError when that fails."""
    if not os.path.isfile(gds_path):
        raise RingInputError(f"GDS {gds_path} not found")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise RingInputError(f"GDS {gds_path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RingInputError(f"GDS {gds_path} must have one top cell, it has {len(tops)} ({names})")
    if cell is not None and tops[0].name != cell:
        raise RingInputError(f"GDS {gds_path} top cell is {tops[0].name}, the record is for {cell}")
    return layout


def _shapes(layout, layer, datatype):
    top = layout.top_cell()
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _um(value):
    text = f"{value:.3f}"
    text = text[:-1] if text.endswith("0") else text
    return "0.00" if text == "-0.00" else text


def _box(box):
    return "[" + ", ".join(_um(v) for v in box) + "]"


def _inside(inner, outer):
    # compared in nm, so that a box edge computed as outer minus width matches its recorded twin
    inner, outer = [round(v * 1000) for v in inner], [round(v * 1000) for v in outer]
    return all(outer[i] <= inner[i] for i in (0, 1)) and all(inner[i] <= outer[i] for i in (2, 3))


def check_ring(ring, layout):
    """Faults of one ring, each starting with the band it concerns; [] when the ring is clean."""
    dbu = layout.dbu
    to_um = db.CplxTrans(dbu)
    enc = ring["encloses"]
    if not (enc[0] < enc[2] and enc[1] < enc[3]):
        return [f"encloses box {_box(enc)} is not well formed (x0 < x1, y0 < y1)"]
    enc_region = db.Region(db.DBox(*enc).to_itype(dbu))
    faults = []
    dev = ring["device_layer"]
    if (_shapes(layout, dev["layer"], dev["datatype"]) & enc_region).is_empty():
        faults.append(f"device {ring['device']}: no {dev['name']} ({dev['layer']}/{dev['datatype']}) "
                      f"shapes inside encloses box {_box(enc)}")
    for band in ring["bands"]:
        name, outer, width = band["name"], band["outer"], band["width"]
        inner = [outer[0] + width, outer[1] + width, outer[2] - width, outer[3] - width]
        if width <= 0 or not (inner[0] < inner[2] and inner[1] < inner[3]):
            faults.append(f"band {name}: outer box {_box(outer)} with width {_um(width)} is not a ring")
            continue
        if not _inside(enc, inner):
            faults.append(f"band {name}: encloses box {_box(enc)} is not inside "
                          f"the band's inner box {_box(inner)}")
            continue
        layer = _shapes(layout, band["layer"], band["datatype"])
        if layer.is_empty():
            raise RingInputError(f"band {name}: layer {band['layer']}/{band['datatype']} "
                                 "has no shapes at all")
        outer_region = db.Region(db.DBox(*outer).to_itype(dbu))
        band_region = outer_region - db.Region(db.DBox(*inner).to_itype(dbu))
        uncovered = (band_region - layer).merged()
        gaps = list(uncovered.each())
        if gaps:
            whole = uncovered.area() == band_region.area()
            for gap in gaps[:MAX_GAPS]:
                b = to_um * gap.bbox()
                note = ", the whole band (no ring there)" if whole else ""
                faults.append(f"band {name}: gap of {_um(b.width())} x {_um(b.height())} um "
                              f"at ({_um(b.left)}, {_um(b.bottom)}){note}")
            if len(gaps) > MAX_GAPS:
                faults.append(f"band {name}: gap: {len(gaps) - MAX_GAPS} more gaps not listed")
            continue
        # clip to the band, so that a strap from the ring to the device (a body tie) is no fault
        loops = list((layer & band_region).merged().each())
        if len(loops) != 1:
            faults.append(f"band {name}: shapes form {len(loops)} polygons, not one closed loop")
        elif loops[0].holes() != 1:
            faults.append(f"band {name}: loop has {loops[0].holes()} holes, not one")
        else:
            hole = db.Region(db.Polygon(list(loops[0].each_point_hole(0))))
            stray = enc_region - hole
            if not stray.is_empty():
                b = to_um * stray.bbox()
                faults.append(f"band {name}: encloses box {_box(enc)} is not inside the loop's hole, "
                              f"layer shapes cover {_box([b.left, b.bottom, b.right, b.top])}")
    return faults + check_contacts(ring, layout)


def _row_faults(contact, row, cuts, dbu):
    """Faults of one contact row: no cut in it, or a run without a cut of over MAX_RUN_PITCHES."""
    box = [round(v / dbu) for v in row["box"]]
    horizontal = box[2] - box[0] >= box[3] - box[1]
    start, end = (box[0], box[2]) if horizontal else (box[1], box[3])
    inside = cuts.inside(db.Region(db.Box(*box)))
    spans = sorted((b.left, b.right) if horizontal else (b.bottom, b.top)
                   for b in (polygon.bbox() for polygon in inside.each()))
    where = f"contacts {contact['name']} {row['side']}"
    if not spans:
        return [f"{where}: no contact in the row {_box(row['box'])}"]
    # a row end counts as a cut edge one spacing beyond it
    space = round((contact["pitch"] - contact["size"]) / dbu)
    edges = [start - space] + [v for span in spans for v in span] + [end + space]
    runs = [(edges[i + 1] - edges[i], edges[i]) for i in range(0, len(edges), 2)]
    longest, at = max(runs)
    limit = round(MAX_RUN_PITCHES * contact["pitch"] / dbu)
    if longest > limit:
        point = (at * dbu, row["box"][1]) if horizontal else (row["box"][0], at * dbu)
        return [f"{where}: gap of {_um(longest * dbu)} um without a contact from "
                f"({_um(point[0])}, {_um(point[1])}), more than {MAX_RUN_PITCHES} pitches "
                f"({_um(limit * dbu)} um)"]
    return []


def check_contacts(ring, layout):
    """Faults of the ring's contact rows; [] when every row is whole enough."""
    faults = []
    for contact in ring["contacts"]:
        cuts = _shapes(layout, contact["layer"], contact["datatype"])
        if cuts.is_empty():
            raise RingInputError(f"contacts {contact['name']}: layer "
                                 f"{contact['layer']}/{contact['datatype']} has no shapes at all")
        for row in contact["rows"]:
            faults += _row_faults(contact, row, cuts, layout.dbu)
    return faults


def open_record(path, gds=None):
    """The checked record and its GDS layout; gds overrides the record's GDS path."""
    record = load_record(path)
    try:
        return record, read_gds(gds if gds is not None else record["gds"], record["cell"])
    except RingInputError as error:
        raise RingInputError(f"record {path} cell {record['cell']}: {error}") from error


def check_record(path, gds=None):
    """Faults of every ring in the record, each naming cell, ring and band; [] when all are clean.

    Raises RingInputError when the record or its GDS cannot be used."""
    record, layout = open_record(path, gds)
    faults = []
    for ring in record["rings"]:
        prefix = f"{record['cell']} ring {ring['name']}"
        try:
            faults += [f"{prefix}, {fault}" for fault in check_ring(ring, layout)]
        except RingInputError as error:
            raise RingInputError(f"{prefix}, {error}") from error
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spotbiaslib.checks.rings",
                                     description="Check that every recorded ring is one closed loop "
                                                 "with whole contact rows.")
    parser.add_argument("records", nargs="*", help="ring records, build/rings/CELL.json")
    parser.add_argument("--gds", help="GDS to check instead of the record's (one record only)")
    args = parser.parse_args(argv)
    passed = failed = 0
    unusable = False
    if not args.records:
        print("FAIL no ring records given")
        failed, unusable = 1, True
    elif args.gds is not None and len(args.records) != 1:
        print(f"FAIL --gds needs exactly one record, {len(args.records)} given")
        failed, unusable = 1, True
    for path in args.records if not unusable else []:
        try:
            record, layout = open_record(path, args.gds)
        except RingInputError as error:
            print(f"FAIL input cannot be used: {error}")
            failed, unusable = failed + 1, True
            continue
        for ring in record["rings"]:
            head = f"{record['cell']} ring {ring['name']}"
            try:
                faults = check_ring(ring, layout)
            except RingInputError as error:
                print(f"FAIL {head}: input cannot be used: {error}")
                failed, unusable = failed + 1, True
                continue
            if faults:
                print(f"FAIL {head}: " + "; ".join(faults))
                failed += 1
            else:
                rows = sum(len(contact["rows"]) for contact in ring["contacts"])
                print(f"ok   {head}: {len(ring['bands'])} bands closed, {rows} contact rows whole")
                passed += 1
    print(f"{passed} passed, {failed} failed")
    return 2 if unusable else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
