"""Device table of the start-up cell spot_cp_startup and the schematic written from it.

Two single-stage units sit between VSS and VSTART. The positive unit (xp nodes) has its low
rail on VSS and its high rail on VSTART, so it makes VSTART = +V for negative mode. The
negative unit (xn nodes) has its high rail on VSS and its low rail on VSTART, so it makes
VSTART = -V for positive mode. Clamps gated from VSTART park the idle unit's x nodes on VSS,
its VSS-side rail. A pfet follower takes the n-type wells (ws) to max(VSTART, 0), and an nfet
selector takes the p-wells of both units (pw) to min(VSTART, 0). The running unit's x nodes
also feed ws, through a pfet selector of its higher x node (mn, mp), and the negative unit's
x nodes feed pw through an nfet selector of the lower one.
"""

from spotbiaslib.sizing import choice
from spotbiaslib.sizing.stage import Device, Size, device_lines

STARTUP = "spot_cp_startup"

# clocks of the positive unit (fpp, fnp) and of the negative unit (fpn, fnn)
PORTS = ["VSTART", "fpp", "fnp", "fpn", "fnn", "VSS"]
INNER = ["xp1", "xp2", "xn1", "xn2", "ws", "pw", "mn", "mp"]

# flying capacitor of a unit: the load is the vpol gates of stage 1 and the wells of this cell
CAP_SIDE = 12.0

SIZES = {
    "unit_n": Size("nfet_01v8_lvt", 1.0, 0.5),
    "unit_p": Size("pfet_01v8_lvt", 1.0, 1.0),
    "clamp_n": Size("nfet_01v8", 0.42, 1.0),
    "clamp_p": Size("pfet_01v8", 0.42, 1.0),
    "follower": Size("pfet_01v8_lvt", 2.0, 1.0),
    "selector": Size("nfet_01v8_lvt", 2.0, 0.15),
    "x_pick": Size("pfet_01v8_lvt", 0.42, 1.0),
    "x_feed": Size("pfet_01v8_lvt", 0.42, 1.0),
    "x_selector": Size("nfet_01v8_lvt", 0.42, 0.5),
}

REASONS = {
    "unit_n": "lvt so that a unit rectifies at a small swing, and 0.5 um long so that the "
              "parked unit's devices at Vgs = 0 leak little at ff and 125 C",
    "unit_p": "lvt for the same small swing, and 1 um long because the lvt pfet leaks far "
              "more than the nfet at Vgs = 0; 0.75 um unit pfets with a 0.5 um follower and "
              "selector held VSTART at only -0.67 V at ff_hot",
    "clamp_n": "holds a parked x node against leakage only, so long and plain-threshold",
    "clamp_p": "holds a parked x node against leakage only, so long and plain-threshold",
    "follower": "Mf1 sits at Vgs = 0 across VSTART in positive mode, so as long as the unit "
                "pfets, and wide to take the well capacitance of ws along with VSTART",
    "selector": "the lvt nfet leaks little at Vgs = 0 even at ff and 125 C, so the shortest "
                "length and wide, to take pw along with VSTART",
    "x_pick": "one device of each pair sits at Vgs = 0 across the running unit's swing, so the "
              "unit pfet's length at the least width; at 1/0.5, with a 2/0.35 Mfp3, VSTART "
              "fell to -0.61 and +0.62 V at ff_hot for 0.05 V less forward bias at ss_cold",
    "x_feed": "Mfn3 sits at Vgs = 0 across VSTART in negative mode, so the pick's size; a "
              "2/0.35 Mfp3 did not lower the forward bias at ss_cold, where the pick pair "
              "sets how fast mp follows the x nodes",
    "x_selector": "only charges pw, so narrow and of the unit nfet's length; at 1/0.15 an xn "
                  "node went further under pw while its unit started (0.175 against 0.165 V "
                  "at tt)",
}

DEVICES = [
    # positive unit: VSS to VSTART
    Device("Mnp1", "unit_n", "xp1", "xp2", "VSS", "pw"),
    Device("Mnp2", "unit_n", "xp2", "xp1", "VSS", "pw"),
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
    # p-wells to min(VSTART, 0)
    Device("Ms1", "selector", "pw", "VSS", "VSTART", "pw"),
    Device("Ms2", "selector", "pw", "VSTART", "VSS", "pw"),
    # ws also to the higher x node of the running unit, each path off while its unit is parked
    Device("Mfn1", "x_pick", "mn", "xn2", "xn1", "ws"),
    Device("Mfn2", "x_pick", "mn", "xn1", "xn2", "ws"),
    Device("Mfn3", "x_feed", "ws", "VSTART", "mn", "ws"),
    Device("Mfp1", "x_pick", "mp", "xp2", "xp1", "ws"),
    Device("Mfp2", "x_pick", "mp", "xp1", "xp2", "ws"),
    Device("Mfp3", "x_feed", "ws", "VSS", "mp", "ws"),
    # pw also to the lower x node of the negative unit
    Device("Msx1", "x_selector", "pw", "xn2", "xn1", "pw"),
    Device("Msx2", "x_selector", "pw", "xn1", "xn2", "pw"),
]

# flying capacitors, top plate first
CAPACITORS = [("Cp1", "xp1", "fpp"), ("Cp2", "xp2", "fnp"),
              ("Cn1", "xn1", "fpn"), ("Cn2", "xn2", "fnn")]

# well junctions of the drawing, anode first: both p-wells are pw, each in a deep n-well on ws
WELLS = [("pw", "ws", "p-well pw to deep n-well ws"),
         ("VSS", "ws", "deep n-well ws to substrate")]


def schematic(sizes=None, cap_side=CAP_SIDE):
    """SPICE subcircuit of the start-up cell, one kit device line for each finger."""
    sizes = SIZES if sizes is None else sizes
    lines = [f"* {STARTUP}: start-up cell written from the device table of "
             "spotbiaslib.sizing.startup",
             f".subckt {STARTUP} {' '.join(PORTS)}"]
    lines += device_lines(DEVICES, sizes)
    for name, top, bottom in CAPACITORS:
        lines.append(f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={cap_side:g} "
                     f"l={cap_side:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def size_rows(sizes=None):
    """(role, model, w, l, fingers, reason) of every role of the start-up cell."""
    return choice.size_rows(SIZES if sizes is None else sizes, REASONS)
