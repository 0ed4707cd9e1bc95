"""beta of a pump stage from its extracted netlist.

beta is the capacitance on an x node, the flying capacitor left out, over that flying capacitor.
It has two parts: the wiring capacitors that Magic writes on the net, and the device capacitance
of the MOS drains and gates on it, from the kit's cards at tt (spotbiaslib.sizing.devicecap).
A wiring capacitor from x to its own bottom-plate net (fp for x1) sits in parallel with the MIM,
so we add it to the flying capacitor; a one-stage simulation agrees with that and not with
counting it as parasitic (see the sizing notes)."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from spotbiaslib.primitives.mim import hand_capacitance
from spotbiaslib.sizing.devicecap import MOS_MODELS, gate_capacitance, junction_capacitance
from spotbiaslib.sizing.relations import SizingError
from spotbiaslib.sizing.stage import CAPACITORS
from spotbiaslib.tech.models import ModelError, spice_number

PREFIX = "sky130_fd_pr__"
MIM = "cap_mim_m3_1"
# instance parameters that Magic writes on a kit device
DEVICE_PARAMETERS = {"w", "l", "ad", "as", "pd", "ps", "m", "mult", "nf"}


class NetlistError(SizingError):
    pass


@dataclass
class Element:
    name: str
    nets: list
    model: str = ""
    value: float = 0.0
    params: dict = field(default_factory=dict)
    line: int = 0


@dataclass
class Netlist:
    path: str
    name: str
    ports: list
    devices: list
    capacitors: list
    resistors: list

    def where(self, element):
        return f"{self.path}:{element.line}"


def _logical_lines(path):
    """(line number, text) of each statement, + continuations joined and comments dropped."""
    found = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise NetlistError(f"{path}:{number}: continuation before any statement")
            found[-1] = (found[-1][0], found[-1][1] + " " + text[1:])
        else:
            found.append((number, text))
    return found


def _device(path, number, words):
    """An X line of a kit device: name, nets, model, then name=value parameters."""
    models = [i for i, word in enumerate(words) if word.lower().startswith(PREFIX)]
    if len(models) != 1 or models[0] < 2:
        raise NetlistError(f"{path}:{number}: {' '.join(words)!r} is not a kit device line")
    index = models[0]
    params = {}
    for word in words[index + 1:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in DEVICE_PARAMETERS:
            raise NetlistError(f"{path}:{number}: cannot read parameter {word!r}")
        try:
            params[key] = spice_number(value)
        except ModelError as error:
            raise NetlistError(f"{path}:{number}: {error}") from error
    if params.get("nf", 1.0) != 1.0:
        raise NetlistError(f"{path}:{number}: nf = {params['nf']:g}, only single fingers are "
                           "handled")
    return Element(words[0], words[1:index], words[index][len(PREFIX):].lower(), 0.0, params,
                   number)


def _two_terminal(path, number, words):
    if len(words) != 4:
        raise NetlistError(f"{path}:{number}: {' '.join(words)!r} is not NAME A B VALUE")
    try:
        value = spice_number(words[3])
    except ModelError as error:
        raise NetlistError(f"{path}:{number}: {error}") from error
    return Element(words[0], words[1:3], "", value, {}, number)


def read_netlist(path):
    """The one subcircuit of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"extracted netlist {path} not found")
    header, ended = None, False
    devices, capacitors, resistors = [], [], []
    for number, text in _logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".end" and ended:
            continue
        if ended:
            raise NetlistError(f"{path}:{number}: {text!r} after .ends")
        if keyword == ".subckt":
            if header is not None or len(words) < 2:
                raise NetlistError(f"{path}:{number}: a second or empty .subckt")
            header = words[1:]
        elif header is None:
            raise NetlistError(f"{path}:{number}: {text!r} before .subckt")
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            devices.append(_device(path, number, words))
        elif keyword.startswith("c"):
            capacitors.append(_two_terminal(path, number, words))
        elif keyword.startswith("r"):
            resistors.append(_two_terminal(path, number, words))
        else:
            raise NetlistError(f"{path}:{number}: cannot parse {text!r}")
    if header is None or not ended:
        raise NetlistError(f"{path}: no complete .subckt")
    return Netlist(str(path), header[0], header[1:], devices, capacitors, resistors)


# beta

@dataclass(frozen=True)
class XNode:
    net: str
    mim: float
    plate: float        # extracted capacitors to its own bottom-plate net
    wiring: float       # every other extracted capacitor on the net
    junction: float
    gate: float

    @property
    def cfly(self):
        return self.mim + self.plate

    @property
    def parasitic(self):
        return self.wiring + self.junction + self.gate

    @property
    def beta(self):
        return self.parasitic / self.cfly

    @property
    def beta_every_line(self):
        """beta with the plate capacitors counted as parasitic and Cfly the MIM alone."""
        return (self.parasitic + self.plate) / self.mim


@dataclass(frozen=True)
class StageBeta:
    path: str
    cell: str
    swing: float
    nodes: tuple

    @property
    def worst(self):
        return worst(self.nodes)

    @property
    def beta(self):
        return self.worst.beta


def worst(items):
    """The x node or stage with the largest beta; the first one wins a tie."""
    if not items:
        raise SizingError("nothing to pick the largest beta from")
    found = items[0]
    for item in items[1:]:
        if item.beta > found.beta:
            found = item
    return found


def _nets(netlist):
    found = set(netlist.ports)
    for element in netlist.devices + netlist.capacitors + netlist.resistors:
        found.update(element.nets)
    return found


def x_node(netlist, net, plate, swing, pdk_root=None):
    """Capacitances on one x node; swing is the reverse-bias range of its junctions."""
    if net not in _nets(netlist):
        raise NetlistError(f"{netlist.path}: no x node {net!r} in {netlist.name}")
    for resistor in netlist.resistors:
        if net in resistor.nets:
            raise NetlistError(f"{netlist.where(resistor)}: resistor {resistor.name} splits "
                               f"{net}, which the beta reading does not handle")

    cfly, junction, gate = [], [], []
    for device in netlist.devices:
        if net not in device.nets:
            continue
        count = device.params.get("m", 1.0) * device.params.get("mult", 1.0)
        where = netlist.where(device)
        if device.model == MIM:
            if sorted(device.nets) != sorted([net, plate]):
                raise NetlistError(f"{where}: MIM {device.name} joins {' and '.join(device.nets)}"
                                   f", expected {net} and {plate}")
            cfly.append(count * hand_capacitance(device.params["w"], device.params["l"],
                                                 pdk_root=pdk_root))
            continue
        if device.model not in MOS_MODELS or len(device.nets) != 4:
            raise NetlistError(f"{where}: {device.name} ({device.model}) on {net} is not a "
                               "device whose capacitance we know")
        drain, gate_net, source, body = device.nets
        if body == net:
            raise NetlistError(f"{where}: {device.name} has its body on {net}")
        try:
            w, l = device.params["w"], device.params["l"]
            if gate_net == net:
                gate.append(count * gate_capacitance(device.model, w, l, pdk_root=pdk_root))
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal == net:
                    junction.append(count * junction_capacitance(
                        device.model, w, l, device.params[area], device.params[perimeter],
                        swing, pdk_root=pdk_root))
        except KeyError as error:
            raise NetlistError(f"{where}: {device.name} has no {error.args[0]}") from error
        except ModelError as error:
            raise NetlistError(f"{where}: {error}") from error
    if not cfly:
        raise NetlistError(f"{netlist.path}: no flying capacitor (MIM) on {net}")

    wiring = [c for c in netlist.capacitors if net in c.nets and c.nets[0] != c.nets[1]]
    plate_wiring = [c.value for c in wiring if plate in c.nets]
    other_wiring = [c.value for c in wiring if plate not in c.nets]
    return XNode(net, math.fsum(cfly), math.fsum(plate_wiring), math.fsum(other_wiring),
                 math.fsum(junction), math.fsum(gate))


def stage_beta(path, vdrv, pdk_root=None):
    """beta of both x nodes of an extracted stage.

    The junctions are valued over the swing V = VDRV/(1 + beta), which itself depends on beta,
    so we iterate to a fixed point."""
    netlist = read_netlist(path)
    beta, swing = 0.0, vdrv
    for _ in range(50):
        nodes = tuple(x_node(netlist, net, plate, swing, pdk_root)
                      for _, net, plate in CAPACITORS)
        updated = worst(nodes).beta
        if abs(updated - beta) < 1e-9:
            return StageBeta(str(path), netlist.name, swing, nodes)
        beta, swing = updated, vdrv / (1 + updated)
    raise SizingError(f"{path}: beta does not settle ({beta:.6f} after 50 steps)")
