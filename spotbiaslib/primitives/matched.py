"""Matched MOS groups: a current mirror with dummies and a common-centroid pair."""

from spotbiaslib.primitives.drawing import Box, Drawing, ParameterError, Primitive
from spotbiaslib.primitives.mos import (BAR_CONTACT, POLY_BAR_GAP, SNAP_MARGIN, STRAP, MosParams,
                                        contact_columns, draw_diffusion, finger_gates, gate_bar,
                                        guard_ring, isolated_rings, ring_inner, size_tag)
from spotbiaslib.tech.rules import MOS_MODELS, rule, snap, snap_up

DUMMY = "dummy"
SOURCE = "s"

# via pads and met2 tracks, in um
PAD_WIDTH = snap(rule("via.1a") + 2 * rule("via.4a"))
PAD_HEIGHT = snap(rule("via.1a") + 2 * rule("via.5a"))
TRACK_WIDTH = snap(rule("via.1a") + 2 * rule("m2.4"))
TRACK_PITCH = snap(PAD_HEIGHT + rule("m1.2") + SNAP_MARGIN)
JUMPER_PITCH = snap(PAD_WIDTH + rule("m1.2") + SNAP_MARGIN)
TRACK_START = 0.30                       # gate contacts to the first track
ROW_GAP = 0.40                           # top pads of one row to the source strap of the next
# The dummy gate contacts sit deeper than the top bar's, so that the source strap, which must
# keep m1.2 from the drain columns, still covers their mcons by m1.4 at any w.
BOTTOM_CONTACT = 0.30


def _check_dummies(dummies):
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise ParameterError(f"dummies must be a whole number of at least 1, not {dummies!r}")


def _params(model, w, l, fingers):
    body = MOS_MODELS.get(model, {}).get("type", "n")
    params = MosParams(model, w, l, fingers)
    params.check(body)
    return params, body


def _mirror_image(half, centre):
    """A row of finger pairs from its half, listed from the centre out, and a middle pair."""
    return list(reversed(half)) + centre + half


def _spread(first, count_first, second, count_second):
    """count_first of first spread evenly among count_second of second, one at the start."""
    total = count_first + count_second
    steps = [-(-i * count_first // total) for i in range(total + 1)]
    return [first if steps[i + 1] > steps[i] else second for i in range(total)]


def centroid_row(counts):
    """Finger pairs of two devices in one row, symmetric about its middle.

    counts maps each device to its number of pairs; the first device is put nearest the middle.
    Returns None when no symmetric row exists (both counts odd)."""
    (first, count_first), (second, count_second) = counts.items()
    if count_first % 2 and count_second % 2:
        return None
    centre = [first] if count_first % 2 else [second] if count_second % 2 else []
    half = _spread(first, count_first // 2, second, count_second // 2)
    return _mirror_image(half, centre)


def _fingers(pairs, dummies):
    return [DUMMY] * dummies + [device for device in pairs for _ in (0, 1)] + [DUMMY] * dummies


def _column_nets(sequence, devices):
    """Net of every source and drain column; the fingers of a drain column share its device."""
    nets = [SOURCE]
    for device in sequence:
        left = nets[-1]
        if device == DUMMY:
            right = SOURCE
        else:
            drain = devices[device][1]
            right = drain if left == SOURCE else SOURCE if left == drain else None
        if (left != SOURCE and device == DUMMY) or right is None:
            raise ParameterError(f"finger {device} cannot follow a drain column of {left}")
        nets.append(right)
    if nets[-1] != SOURCE:
        raise ParameterError("the row does not end on a source column")
    return nets


def _runs(sequence, key):
    """Consecutive fingers with the same key, as (key, first, last) indices."""
    runs = []
    for i, device in enumerate(sequence):
        value = key(device)
        if runs and runs[-1][0] == value and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([value, i, i])
    return runs


def _via(drawing, x, y):
    """A via on a met1 pad centred at (x, y); the met2 track covers it."""
    half = rule("via.1a") / 2
    drawing.rect("met1", Box(x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2,
                             y + PAD_HEIGHT / 2))
    drawing.rect("via", Box(x - half, y - half, x + half, y + half))


class Row:
    """One row of fingers in a shared diffusion, drawn with its base at y0.

    Sources drop to a met1 strap below, drain columns rise in met1 to their net's met2 track,
    active gates join in poly bars above with an li1 riser to their net's track, and dummy
    gates join below and tie to the strap."""

    def __init__(self, drawing, params, implant, sequence, devices, y0, track_nets):
        w, l, n = params.w, params.l, len(sequence)
        self.diff = draw_diffusion(drawing, w, l, n, implant, params.lvt, y0)
        gates = finger_gates(self.diff, l, n)
        nets = _column_nets(sequence, devices)

        # gate fingers, bars above for active runs and below for dummies
        for gate, device in zip(gates, sequence):
            dummy = device == DUMMY
            bottom = gate.y0 - (POLY_BAR_GAP if dummy else rule("poly.8"))
            top = gate.y1 + (rule("poly.8") if dummy else POLY_BAR_GAP)
            drawing.rect("poly", Box(gate.x0, bottom, gate.x1, top))
        gate_net = (lambda device: SOURCE if device == DUMMY else devices[device][0])
        top_runs, bottom_mcons, lowest = [], [], self.diff.y0
        for net, first, last in _runs(sequence, gate_net):
            below = sequence[first] == DUMMY
            bar, contacts = gate_bar(drawing, gates[first:last + 1], self.diff, below,
                                     BOTTOM_CONTACT if below else BAR_CONTACT)
            local = drawing.rect("li1", contacts.grow(rule("li.5"), 0.0))
            if below:
                drawing.rect("npc", contacts.grow(rule("licon.15")))
                bottom_mcons.append(drawing.mcons(local))
                lowest = min(lowest, bar.y0)
                self.contact_bottom = contacts.y0
            else:
                top_runs.append((net, snap((bar.x0 + bar.x1) / 2), contacts))
        strip = Box(min(c.x0 for _, _, c in top_runs), top_runs[0][2].y0,
                    max(c.x1 for _, _, c in top_runs), top_runs[0][2].y1)
        drawing.rect("npc", strip.grow(rule("licon.15")))

        # tracks above the gate contacts, drains first so that no drain riser meets a gate pad
        first_track = strip.y1 + TRACK_START + PAD_HEIGHT / 2
        self.tracks = {net: snap(first_track + i * TRACK_PITCH) for i, net in enumerate(track_nets)}
        self.vias = {net: [] for net in track_nets}

        # source and drain columns
        columns = contact_columns(drawing, self.diff, l, n)
        strap_y1 = min(cuts.y0 for _, cuts in columns) - rule("m1.5") - rule("m1.2") - SNAP_MARGIN
        strap_y0 = min([strap_y1 - STRAP] + [cuts.y0 - rule("m1.4") for cuts in bottom_mcons])
        sources = [local for (local, _), net in zip(columns, nets) if net == SOURCE]
        strap_x0 = min([sources[0].x0 - rule("m1.4")] + [c.x0 - rule("m1.5") for c in bottom_mcons])
        strap_x1 = max([sources[-1].x1 + rule("m1.4")] + [c.x1 + rule("m1.5") for c in bottom_mcons])
        self.strap = drawing.rect("met1", Box(strap_x0, strap_y0, strap_x1, strap_y1))
        for (local, cuts), net in zip(columns, nets):
            x0, x1 = local.x0 - rule("m1.4"), local.x1 + rule("m1.4")
            if net == SOURCE:
                drawing.rect("met1", Box(x0, self.strap.y0, x1, cuts.y1 + rule("m1.5")))
            else:
                y = self.tracks[net]
                drawing.rect("met1", Box(x0, cuts.y0 - rule("m1.5"), x1, y))
                x = snap((local.x0 + local.x1) / 2)
                _via(drawing, x, y)
                self.vias[net].append(x)

        # gate risers in li1 up to the gate tracks
        half = rule("ct.1") / 2
        for net, x, contacts in top_runs:
            y = self.tracks[net]
            drawing.rect("li1", Box(x - half, contacts.y0, x + half, y + half))
            drawing.rect("mcon", Box(x - half, y - half, x + half, y + half))
            _via(drawing, x, y)
            self.vias[net].append(x)

        self.bottom = min(lowest, self.strap.y0)
        self.top = max(self.tracks.values()) + PAD_HEIGHT / 2
        self.left = strap_x0
        self.right = strap_x1


def _draw_block(name, params, body, sequences, devices, drain_nets, gate_nets):
    """Rows of fingers with their tracks, jumpers at the left, the source strap and the ring."""
    drawing = Drawing(name)
    implant = "nsdm" if body == "n" else "psdm"

    # a net that both drains and gates (the mirror's in) gets two tracks, joined by its jumper
    keys = [f"drain:{net}" for net in drain_nets] + [f"gate:{net}" for net in gate_nets]
    track_devices = {device: (f"gate:{gate}", f"drain:{drain}")
                     for device, (gate, drain) in devices.items()}
    rows, y0 = [], 0.0
    for sequence in sequences:
        row = Row(drawing, params, implant, sequence, track_devices, y0, keys)
        rows.append(row)
        y0 = snap(row.top + ROW_GAP + (row.diff.y0 - row.bottom))

    # jumpers at the left join each net's tracks, one met1 bar per net
    nets = list(dict.fromkeys(drain_nets + gate_nets))
    left = min(row.left for row in rows)
    jumpers = {}
    for k, net in enumerate(nets):
        x = snap(left - rule("m1.2") - SNAP_MARGIN - PAD_WIDTH / 2 - k * JUMPER_PITCH)
        ys = [row.tracks[key] for row in rows for key in keys if key.split(":")[1] == net]
        drawing.rect("met1", Box(x - PAD_WIDTH / 2, min(ys) - PAD_HEIGHT / 2, x + PAD_WIDTH / 2,
                                 max(ys) + PAD_HEIGHT / 2))
        for y in ys:
            _via(drawing, x, y)
        jumpers[net] = x
        drawing.label("met1", net, (x, min(ys)))
    half = rule("via.1a") / 2 + rule("m2.5")
    for row in rows:
        for key in keys:
            x0 = jumpers[key.split(":")[1]] - half
            x1 = max(row.vias[key]) + half
            y = row.tracks[key]
            drawing.rect("met2", Box(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2))

    # a second row's source strap joins the first at the right
    if len(rows) > 1:
        right = max(row.right for row in rows)
        x0 = snap(right + rule("m1.2") + SNAP_MARGIN)
        drawing.rect("met1", Box(x0, rows[0].strap.y0, x0 + PAD_WIDTH, rows[-1].strap.y1))
        for row in rows:
            drawing.rect("met1", Box(row.strap.x1 - PAD_WIDTH, row.strap.y0, x0, row.strap.y1))
    drawing.label("met1", SOURCE, rows[0].strap.center)

    # one ring around every row
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    diffs = [row.diff for row in rows]
    encloses = diffs[0]
    for diff in diffs[1:]:
        encloses = encloses.union(diff)
    inner = ring_inner(encloses, Box(x0, y0, x1, y1))
    device = f"{params.model} x{sum(len(s) for s in sequences)}"
    if body == "n":
        # the dummy gate contacts below the first row keep licon.9 and psd.5a from the p+ ring
        clear = rows[0].contact_bottom - rule("licon.9") - rule("psd.5a")
        inner = Box(inner.x0, min(inner.y0, -snap_up(-clear)), inner.x1, inner.y1)
        rings = isolated_rings(drawing, inner, device, diffs, encloses)
    else:
        rings = guard_ring(drawing, inner, device, diffs, encloses)
    return drawing, rings


def _netlist(name, params, ports, sequences, devices, title):
    lines = [f"* {name}: {title}", f".subckt {name} {' '.join(ports)}"]
    index = 0
    for sequence in sequences:
        nets = _column_nets(sequence, devices)
        for i, device in enumerate(sequence):
            if device == DUMMY:
                drain = gate = source = SOURCE
            else:
                gate, drain_net = devices[device]
                drain, source = ((nets[i], nets[i + 1]) if nets[i] == drain_net
                                 else (nets[i + 1], nets[i]))
            lines.append(f"X{index} {drain} {gate} {source} b sky130_fd_pr__{params.model} "
                         f"w={params.w:g} l={params.l:g}")
            index += 1
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _model_tag(model):
    kind, rest = model.split("_", 1)
    return kind + rest.replace("_", "")


def _primitive(drawing, params, body, ports, sequences, devices, rings, title, extra):
    ports = ports + (["w"] if body == "n" else [])
    name = drawing.cell.name
    spice = _netlist(name, params, ports, sequences, devices, title)
    return Primitive(name, drawing.cell, spice, ports, rings,
                     {"model": params.model, "w": params.w, "l": params.l,
                      "rows": [list(s) for s in sequences], **extra})


def mirror_fingers(ratio):
    """Reference and output fingers of a mirror ratio: an integer k, or a pair (m, n)."""
    if isinstance(ratio, int) and not isinstance(ratio, bool):
        if ratio < 1:
            raise ParameterError(f"ratio must be at least 1, not {ratio}")
        return (2, 2 * ratio) if ratio % 2 == 0 else (4, 4 * ratio)
    if (isinstance(ratio, (tuple, list)) and len(ratio) == 2
            and all(isinstance(v, int) and not isinstance(v, bool) for v in ratio)):
        reference, output = ratio
        if reference < 2 or output < 2 or reference % 2 or output % 2:
            raise ParameterError(f"ratio {tuple(ratio)} needs an even number of at least 2 "
                                 "reference and output fingers, since each drain column "
                                 "serves two fingers of one device")
        return reference, output
    raise ParameterError(f"ratio must be an integer k or a pair (m, n) of fingers, not {ratio!r}")


def mirror(model="nfet_01v8", w=1.0, l=2.0, ratio=1, dummies=1, name=None):
    """Current mirror from unit fingers: the diode-connected reference in the middle of the row,
    the output units around it, a dummy at each end, and the ring."""
    _check_dummies(dummies)
    reference, output = mirror_fingers(ratio)
    pairs = centroid_row({"R": reference // 2, "O": output // 2})
    if pairs is None:
        raise ParameterError(f"ratio ({reference}, {output}) has no row symmetric about the "
                             f"reference (common centroid); use ({2 * reference}, {2 * output})")
    sequence = _fingers(pairs, dummies)
    params, body = _params(model, w, l, len(sequence))
    name = name or (f"spot_mirror_{_model_tag(model)}_w{size_tag(w)}_l{size_tag(l)}"
                    f"_ref{reference}_out{output}_d{dummies}")
    devices = {"R": ("in", "in"), "O": ("in", "out")}
    drawing, rings = _draw_block(name, params, body, [sequence], devices, ["out", "in"], ["in"])
    title = (f"{model} mirror {reference}:{output} fingers of w {w} um, l {l} um, "
             f"{dummies} dummy each end")
    return _primitive(drawing, params, body, ["in", "out", "s", "b"], [sequence], devices, rings,
                      title, {"reference": reference, "output": output, "dummies": dummies})


PATTERNS = ("ABBA", "2d")


def ccpair_rows(fingers, pattern):
    """Finger pairs of A and B in each row of a common-centroid pair."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 4 or fingers % 4:
        raise ParameterError(f"fingers must be a multiple of 4, not {fingers!r}: each drain "
                             "column serves two fingers of one device, and the pairs of A and B "
                             "must share one centroid")
    if pattern == "ABBA":
        return [centroid_row({"B": fingers // 2, "A": fingers // 2})]
    if pattern == "2d":
        half = fingers // 4
        first = centroid_row({"A": half, "B": half}) or ["A", "B"] * half
        swap = {"A": "B", "B": "A"}
        return [first, [swap[device] for device in first]]
    raise ParameterError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")


def ccpair(model="nfet_01v8", w=2.0, l=1.0, fingers=4, pattern="ABBA", dummies=1, name=None):
    """Pair of devices A and B with a common centroid, in one row (ABBA) or two (2d)."""
    _check_dummies(dummies)
    sequences = [_fingers(pairs, dummies) for pairs in ccpair_rows(fingers, pattern)]
    params, body = _params(model, w, l, len(sequences[0]))
    name = name or (f"spot_ccpair_{_model_tag(model)}_w{size_tag(w)}_l{size_tag(l)}"
                    f"_f{fingers}_{pattern.lower()}_d{dummies}")
    devices = {"A": ("ga", "da"), "B": ("gb", "db")}
    drawing, rings = _draw_block(name, params, body, sequences, devices, ["da", "db"],
                                    ["ga", "gb"])
    title = (f"{model} common-centroid pair {pattern}, {fingers} fingers a side of w {w} um, "
             f"l {l} um, {dummies} dummy each row end")
    return _primitive(drawing, params, body, ["ga", "gb", "da", "db", "s", "b"], sequences,
                      devices, rings, title, {"fingers": fingers, "pattern": pattern,
                                              "dummies": dummies})
