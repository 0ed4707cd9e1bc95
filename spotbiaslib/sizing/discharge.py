"""Device table of the discharge network and the subcircuit lines written from it.

Every tie is an nfet in the p-well of its own stage (body vn) and takes its gate from a
capacitive level shifter referenced to that vn. Each shifter has three front ends, B, P and N, on
key lines of VDD swing. A front end is a pair of MIM capacitors into a cross-coupled clamp to
vn, so its nodes swing from vn to about vn + 1.2 V whatever the level of the stage. B runs with
the clock. When P runs in phase with B, its transfers pump the tie gate gp to about vn + 0.8 V
and the ties of the positive group close. In antiphase the same transfers hold gp at vn every
half cycle, so the ties are open. N works the same way for gn. While the chain is settled the
lines stand still, B low and the keys high, and one transfer holds each gate at vn. They run
whenever the chain moves, so that the front ends follow their well. A stack of three diodes bounds
each gate to three thresholds over vn while the chain falls. The start-up cell has one tie from
VSTART to VSS on the same kind of shifter, referenced to its p-well pw.
"""

from spotbiaslib.sizing import choice
from spotbiaslib.sizing.stage import Device, Size, device_lines

# key lines of a stage: the clock-phase front end B, then the positive and negative groups
STAGE_LINES = ["dkb", "dkbb", "dkp", "dkpb", "dkn", "dknb"]
STARTUP_LINES = ["dkb", "dkbb", "dks", "dksb"]
STAGE_INNER = ["kb1", "kb2", "kp1", "kp2", "kn1", "kn2", "gp", "gn", "gp1", "gp2", "gn1", "gn2"]
STARTUP_INNER = ["sb1", "sb2", "ss1", "ss2", "gs", "gs1", "gs2"]

SIZES = {
    "clamp": Size("nfet_01v8_lvt", 1.0, 0.15),
    "transfer": Size("nfet_01v8_lvt", 1.0, 0.15),
    "bound": Size("nfet_01v8_lvt", 1.0, 0.15),
    "tie": Size("nfet_01v8_lvt", 2.0, 1.0),
    "x_tie": Size("nfet_01v8_lvt", 1.0, 1.0),
    "vstart_tie": Size("nfet_01v8_lvt", 1.0, 0.5),
}

# MIM front-end capacitors: side by role, um
CAPS = {"key_b": 4.0, "key": 3.0}

REASONS = {
    "clamp": "restores the low node of a front end to vn at every edge, so the shortest lvt "
             "device that keeps the undershoot under 0.2 V",
    "transfer": "passes the high node of P or N to the gate while B is high; lvt because the "
                "gate level is B's swing less this device's threshold at a body bias of 0.8 V",
    "bound": "three in series from each gate to vn, so that a gate pumped high cannot stay high "
             "when vn falls by 2 V under it",
    "tie": "vin to vout and the two rail ties of a group; 1 um long so that an open tie at "
           "Vgs = 0 leaks little at ff_hot, and 2 um wide so that the stages share the fall",
    "x_tie": "x1 and x2 to vn carry only the flying capacitors' charge",
    "vstart_tie": "VSTART to VSS at the start-up cell, the length of the unit nfets",
}

CAP_REASONS = {
    "key_b": "B sets the gate level, so the larger capacitor; 5 um put 1.85 V across a B clamp "
             "at tt while the chain ramped down",
    "key": "P and N swing less than B (1.1 to 1.2 V), which keeps the transfer under 1.8 V "
           "while B is high and P or N low",
}


def front_end(tag, line, ref):
    """Clamp pair of a front end on the nodes tag1 and tag2, driven from line and its
    complement."""
    return [Device(f"Mc{tag}1", "clamp", f"{tag}1", f"{tag}2", ref, ref),
            Device(f"Mc{tag}2", "clamp", f"{tag}2", f"{tag}1", ref, ref)], \
        [(f"C{tag}1", f"{tag}1", line), (f"C{tag}2", f"{tag}2", f"{line}b")]


# front ends whose capacitors are of the role key_b
REFERENCE_TAGS = ("kb", "sb")


def gate_drive(gate, key, reference, ref):
    """Transfers from the key front end to the gate while the reference front end is high, and
    the bounding stack from the gate to ref."""
    devices = [Device(f"Mt{gate}1", "transfer", f"{key}1", f"{reference}1", gate, ref),
               Device(f"Mt{gate}2", "transfer", f"{key}2", f"{reference}2", gate, ref)]
    nodes = [gate, f"{gate}1", f"{gate}2", ref]
    devices += [Device(f"Md{gate}{index + 1}", "bound", nodes[index], nodes[index],
                       nodes[index + 1], ref) for index in range(3)]
    return devices


# ties of a stage: (suffix, role, drain, source) of each group
GROUPS = {
    "gp": [("1", "tie", "vin", "vout"), ("2", "x_tie", "x1", "vn"), ("3", "x_tie", "x2", "vn"),
           ("4", "tie", "vn", "vin"), ("5", "tie", "vp", "vout")],
    "gn": [("1", "tie", "vin", "vout"), ("2", "x_tie", "x1", "vn"), ("3", "x_tie", "x2", "vn"),
           ("4", "tie", "vn", "vout"), ("5", "tie", "vp", "vin")],
}


def stage_network():
    """Devices and capacitors (name, top, bottom) of a stage's network."""
    devices, capacitors = [], []
    for tag, line in (("kb", "dkb"), ("kp", "dkp"), ("kn", "dkn")):
        clamps, caps = front_end(tag, line, "vn")
        devices += clamps
        capacitors += caps
    devices += gate_drive("gp", "kp", "kb", "vn") + gate_drive("gn", "kn", "kb", "vn")
    for gate, ties in GROUPS.items():
        devices += [Device(f"Mz{gate[1]}{suffix}", role, drain, gate, source, "vn")
                    for suffix, role, drain, source in ties]
    return devices, capacitors


def startup_network():
    devices, capacitors = [], []
    for tag, line in (("sb", "dkb"), ("ss", "dks")):
        clamps, caps = front_end(tag, line, "pw")
        devices += clamps
        capacitors += caps
    devices += gate_drive("gs", "ss", "sb", "pw")
    devices.append(Device("Mzs", "vstart_tie", "VSTART", "gs", "VSS", "pw"))
    return devices, capacitors


def cap_side(name):
    return CAPS["key_b"] if name[1:3] in REFERENCE_TAGS else CAPS["key"]


def lines(network, sizes=None):
    """SPICE lines of a network's devices, one for each finger, then its capacitors."""
    sizes = SIZES if sizes is None else sizes
    devices, capacitors = network
    written = device_lines(devices, sizes)
    for name, top, bottom in capacitors:
        side = cap_side(name)
        written.append(f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side:g} "
                       f"l={side:g}")
    return written


def size_rows(sizes=None):
    """(role, model, w, l, fingers, reason) of every device role of the network."""
    return choice.size_rows(SIZES if sizes is None else sizes, REASONS)
