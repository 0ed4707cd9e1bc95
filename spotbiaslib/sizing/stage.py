"""Device table of the pump stage and the schematic written from it."""

from dataclasses import dataclass, replace

from spotbiaslib.primitives.drawing import ParameterError

STAGE = "spot_cp_stage"
BYPASS = "spot_cp_stage_bypass"
VARIANTS = (STAGE, BYPASS)

PORTS = ["vin", "vout", "vpol", "fp", "fn", "wprev", "w", "VSS"]
BYPASS_PORTS = PORTS + ["bgate"]

# flying capacitor: one square cap_mim_m3_1 unit, 1 pF at tt
CFLY_SIDE = 22.195


@dataclass(frozen=True)
class Size:
    model: str
    w: float          # per finger, um
    l: float
    fingers: int = 1


# Doubler PMOS length. The length sweep of design review R4 gives the shortest length that holds
# the drive at ss_cold and the leakage at ff_hot; the cold start and the ff_hot crossing at
# VDRV = 0.81 V take a longer one (see the reasons in spotbiaslib.sizing.choice).
DOUBLER_P_LENGTH = 1.0

# sizes by role, with the reasons in spotbiaslib.sizing.choice
SIZES = {
    "doubler_n": Size("nfet_01v8_lvt", 4.0, 0.15, 2),
    "doubler_p": Size("pfet_01v8_lvt", 2.0, DOUBLER_P_LENGTH),
    "switch_n": Size("nfet_01v8_lvt", 1.0, 0.15),
    "switch_p": Size("pfet_01v8_lvt", 2.0, 0.35),
    "well": Size("pfet_01v8_lvt", 1.0, 2.0),
    "well_drive": Size("pfet_01v8_lvt", 1.0, 1.5),
    "well_vin": Size("pfet_01v8", 0.55, 0.5),
    "bypass": Size("nfet_01v8_lvt", 1.0, 0.15),
    "hold": Size("nfet_01v8_lvt", 1.0, 0.15),
}


# Gate of the well selector's vp device: a node two stage swings below vp in positive
# mode and at or above w in negative mode. That is vpol in stages 1 and 2 (VSTART and VSS) and
# bgate, the well two stages back, in stages 3 and 4.
WELL_GATE = "wgate"
WELL_GATES = {STAGE: "vpol", BYPASS: "bgate"}


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    drain: str
    gate: str
    source: str
    body: str
    bypass_only: bool = False


DEVICES = [
    # doubler
    Device("Mn21", "doubler_n", "x1", "x2", "vn", "vn"),
    Device("Mn22", "doubler_n", "x2", "x1", "vn", "vn"),
    Device("Mp21", "doubler_p", "x1", "x2", "vp", "w"),
    Device("Mp22", "doubler_p", "x2", "x1", "vp", "w"),
    # cross-switch
    Device("Mn23", "switch_n", "vp", "vpol", "vin", "vn"),
    Device("Mn24", "switch_n", "vout", "vpol", "vn", "vn"),
    Device("Mp23", "switch_p", "vout", "vpol", "vp", "w"),
    Device("Mp24", "switch_p", "vin", "vpol", "vn", "w"),
    # well selector: vp gated from two stages back, wprev from vout, vin as a diode
    Device("Mw1", "well_drive", "w", WELL_GATE, "vp", "w"),
    Device("Mw2", "well", "w", "vout", "wprev", "w"),
    Device("Mw3", "well_vin", "w", "w", "vin", "w"),
    # bypass of stages 3 and 4
    Device("Mb", "bypass", "vout", "bgate", "vin", "vn", True),
    Device("Mh", "bypass", "vp", "bgate", "vin", "vn", True),
    Device("Mv", "bypass", "vn", "bgate", "vin", "vn", True),
    Device("Mx1", "hold", "x1", "bgate", "vn", "vn", True),
    Device("Mx2", "hold", "x2", "bgate", "vn", "vn", True),
]

# flying capacitors, top plate first
CAPACITORS = [("C21", "x1", "fp"), ("C22", "x2", "fn")]


def devices(variant):
    """Devices of a variant, the well selector's gate resolved to its net."""
    if variant not in VARIANTS:
        raise ParameterError(f"no stage variant {variant!r}, known: {', '.join(VARIANTS)}")
    gate = WELL_GATES[variant]
    return [replace(device, gate=gate) if device.gate == WELL_GATE else device
            for device in DEVICES if variant == BYPASS or not device.bypass_only]


def ports(variant):
    devices(variant)
    return list(BYPASS_PORTS if variant == BYPASS else PORTS)


def device_lines(table, sizes):
    """One kit device line for each finger of each device of a table."""
    lines = []
    for device in table:
        if device.role not in sizes:
            raise ParameterError(f"{device.name}: no size for the role {device.role!r}")
        size = sizes[device.role]
        for finger in range(size.fingers):
            suffix = f"_{finger}" if size.fingers > 1 else ""
            lines.append(f"X{device.name}{suffix} {device.drain} {device.gate} {device.source} "
                         f"{device.body} sky130_fd_pr__{size.model} w={size.w:g} l={size.l:g}")
    return lines


def schematic(variant, sizes=None, cfly_side=CFLY_SIDE):
    """SPICE subcircuit of one stage, one kit device line for each finger."""
    sizes = SIZES if sizes is None else sizes
    lines = [f"* {variant}: pump stage written from the device table of spotbiaslib.sizing.stage",
             f".subckt {variant} {' '.join(ports(variant))}"]
    lines += device_lines(devices(variant), sizes)
    for name, top, bottom in CAPACITORS:
        lines.append(f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={cfly_side:g} "
                     f"l={cfly_side:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
