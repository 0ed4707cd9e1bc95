"""Device table of the start-up cell spot_cp_startup and the schematic written from it.

Two single-stage units sit between VSS and VSTART. The positive unit (xp nodes) has its low
rail on VSS and its high rail on VSTART, so it makes VSTART = +V for negative mode. The
negative unit (xn nodes) has its high rail on VSS and its low rail on VSTART, so it makes
VSTART = -V for positive mode. Clamps gated from VSTART park the idle unit's x nodes on VSS,
its VSS-side rail. A pfet follower takes the n-type wells (ws) to max(VSTART, 0), and an nfet
selector takes the p-well of the negative unit (pw) to min(VSTART, 0). The p-well of the
positive unit is VSS.
"""

from spotbiaslib.sizing.stage import Device, Size

STARTUP = "spot_cp_startup"

# clocks of the positive unit (fpp, fnp) and of the negative unit (fpn, fnn)
PORTS = ["VSTART", "fpp", "fnp", "fpn", "fnn", "VSS"]
INNER = ["xp1", "xp2", "xn1", "xn2", "ws", "pw"]

# flying capacitor of a unit: the load is the vpol gates of stage 1 and the wells of this cell
CAP_SIDE = 12.0

SIZES = {
    "unit_n": Size("nfet_01v8_lvt", 1.0, 0.5),
    "unit_p": Size("pfet_01v8_lvt", 1.0, 1.0),
    # clamps hold x against leakage only, so they are long and plain-threshold
    "clamp_n": Size("nfet_01v8", 0.42, 1.0),
    "clamp_p": Size("pfet_01v8", 0.42, 1.0),
    "follower": Size("pfet_01v8_lvt", 2.0, 1.0),
    "selector": Size("nfet_01v8_lvt", 2.0, 0.15),
}

DEVICES = [
    # positive unit: VSS to VSTART
    Device("Mnp1", "unit_n", "xp1", "xp2", "VSS", "VSS"),
    Device("Mnp2", "unit_n", "xp2", "xp1", "VSS", "VSS"),
    Device("Mpp1", "unit_p", "xp1", "xp2", "VSTART", "ws"),
    Device("Mpp2", "unit_p", "xp2", "xp1", "VSTART", "ws"),
    Device("Mcp1", "clamp_p", "xp1", "VSTART", "VSS", "ws"),
    Device("Mcp2", "clamp_p", "xp2", "VSTART", "VSS", "ws"),
    # negative unit: VSTART to VSS
    Device("Mnn1", "unit_n", "xn1", "xn2", "VSTART", "pw"),
    Device("Mnn2", "unit_n", "xn2", "xn1", "VSTART", "pw"),
    Device("Mpn1", "unit_p", "xn1", "xn2", "VSS", "ws"),
    Device("Mpn2", "unit_p", "xn2", "xn1", "VSS", "ws"),
    Device("Mcn1", "clamp_n", "xn1", "VSTART", "VSS", "pw"),
    Device("Mcn2", "clamp_n", "xn2", "VSTART", "VSS", "pw"),
    # n-type wells to max(VSTART, 0)
    Device("Mf1", "follower", "ws", "VSS", "VSTART", "ws"),
    Device("Mf2", "follower", "ws", "VSTART", "VSS", "ws"),
    # p-well of the negative unit to min(VSTART, 0)
    Device("Ms1", "selector", "pw", "VSS", "VSTART", "pw"),
    Device("Ms2", "selector", "pw", "VSTART", "VSS", "pw"),
]

# flying capacitors, top plate first
CAPACITORS = [("Cp1", "xp1", "fpp"), ("Cp2", "xp2", "fnp"),
              ("Cn1", "xn1", "fpn"), ("Cn2", "xn2", "fnn")]

# well junctions of the drawing, anode first: both p-wells sit in the deep n-well ws
WELLS = [("VSS", "ws", "p-well VSS to deep n-well ws"),
         ("pw", "ws", "p-well pw to deep n-well ws"),
         ("VSS", "ws", "deep n-well ws to substrate")]


def schematic(sizes=None, cap_side=CAP_SIDE):
    """SPICE subcircuit of the start-up cell, one kit device line for each finger."""
    sizes = SIZES if sizes is None else sizes
    lines = [f"* {STARTUP}: start-up cell written from the device table of "
             "spotbiaslib.sizing.startup",
             f".subckt {STARTUP} {' '.join(PORTS)}"]
    for device in DEVICES:
        size = sizes[device.role]
        for finger in range(size.fingers):
            suffix = f"_{finger}" if size.fingers > 1 else ""
            lines.append(f"X{device.name}{suffix} {device.drain} {device.gate} {device.source} "
                         f"{device.body} sky130_fd_pr__{size.model} w={size.w:g} l={size.l:g}")
    for name, top, bottom in CAPACITORS:
        lines.append(f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={cap_side:g} "
                     f"l={cap_side:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
