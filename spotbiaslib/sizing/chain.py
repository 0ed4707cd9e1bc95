"""The four-stage chain subcircuit and the .ic lines that start it near steady state."""

from spotbiaslib.sizing.nodes import CHAIN_STAGES, predicted_nodes
from spotbiaslib.sizing.relations import SizingError
from spotbiaslib.sizing.stage import BYPASS, STAGE, ports

CHAIN = "spot_cp_chain"
CHAIN_PORTS = ["vstart", "vout", "fp12", "fn12", "fp34", "fn34", "VSS"]
INNER_NETS = ("vp", "vn", "x1", "x2")


def variant(stage):
    return STAGE if stage <= 2 else BYPASS


def connections(stage):
    """Chain net of each port of a stage (1 to 4)."""
    vin = "VSS" if stage == 1 else f"vout{stage - 1}"
    nets = {"vin": vin,
            "vout": "vout" if stage == CHAIN_STAGES else f"vout{stage}",
            "vpol": "vstart" if stage == 1 else connections(stage - 1)["vin"],
            "fp": "fp12" if stage <= 2 else "fp34",
            "fn": "fn12" if stage <= 2 else "fn34",
            "wprev": "VSS" if stage == 1 else f"w{stage - 1}",
            "w": f"w{stage}",
            "VSS": "VSS"}
    if variant(stage) == BYPASS:
        nets["bgate"] = f"w{stage - 2}"
    return nets


def subcircuit():
    """Stages 1 and 2 on fp12/fn12, the bypass stages 3 and 4 on fp34/fn34."""
    lines = [f"* {CHAIN}: four pump stages in series, written by spotbiaslib.sizing",
             f".subckt {CHAIN} {' '.join(CHAIN_PORTS)}"]
    for stage in range(1, CHAIN_STAGES + 1):
        nets = connections(stage)
        lines.append(f"xs{stage} {' '.join(nets[port] for port in ports(variant(stage)))} "
                     f"{variant(stage)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def ic_lines(mode, vdrv, beta, instance="xchain"):
    """.ic lines for the nets of a chain instance, with fp low at t = 0.

    The instance's own ports are left to the deck, except vout, which the deck must name vout.
    With instance None the stages are taken as placed in the deck itself, xs1 to xs4 on the
    chain's net names."""
    prefix = f"{instance}." if instance else ""
    levels = {}
    for nodes in predicted_nodes(mode, vdrv, beta):
        stage_levels = nodes.levels()
        for port, net in connections(nodes.stage).items():
            if net in CHAIN_PORTS or port not in stage_levels:
                continue
            # a net shared by two stages must be predicted alike from both
            previous = levels.setdefault(f"{prefix}{net}", stage_levels[port])
            if abs(previous - stage_levels[port]) > 1e-9:
                raise SizingError(f"{mode}: net {net} predicted at {previous:.4f} and "
                                  f"{stage_levels[port]:.4f} V")
        for net in INNER_NETS:
            levels[f"{prefix}xs{nodes.stage}.{net}"] = stage_levels[net]
        if nodes.stage == CHAIN_STAGES:
            levels["vout"] = nodes.vout
    return [f".ic v({net})={level:.4f}" for net, level in levels.items()]
