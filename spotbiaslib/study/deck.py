"""ngspice decks of the flip study: the start-up cell and four stages into 10 pF, clocked from
bench sources that follow the sequencer's envelopes."""

from spotbiaslib.sizing import chain
from spotbiaslib.sizing.nodes import CHAIN_STAGES, vstart
from spotbiaslib.sizing.relations import C_LOAD
from spotbiaslib.sizing.stage import ports
from spotbiaslib.sizing.startup import INNER as STARTUP_INNER
from spotbiaslib.sizing.startup import PORTS as STARTUP_PORTS
from spotbiaslib.sizing.startup import STARTUP
from spotbiaslib.study.sequencer import PERIOD, POSITIVE

# worst x node of the extracted stage cells at the merge of the pump stage, for the .ic levels
BETA = 0.030
VDRV = 0.9
EDGE = 15e-9
STEP = 5e-9
# driver output resistance in series with every plate
DRIVE_R = 1e3
WAVES = "flip.txt"
STARTUP_WAVES = "flip_startup.txt"
# width of the output sensor's decision
SENSE_WIDTH = 0.02

STARTUP_NETS = {"VSTART": "vstart", "fpp": "fpp", "fnp": "fnp", "fpn": "fpn", "fnn": "fnn",
                "VSS": "vss"}
CLOCKS = ["fp12", "fn12", "fp34", "fn34", "fpp", "fnp", "fpn", "fnn"]


def chain_nets(stage):
    """Deck net of each port of a stage: the chain's nets, with VSS on the bench's vss."""
    return {port: "vss" if net == "VSS" else net
            for port, net in chain.connections(stage).items()}


def top_nets():
    nets = {"vstart"} | set(CLOCKS)
    for stage in range(1, CHAIN_STAGES + 1):
        nets |= set(chain_nets(stage).values())
    return sorted(nets)


def stage_nets():
    return [f"xs{stage}.{net}" for stage in range(1, CHAIN_STAGES + 1)
            for net in chain.INNER_NETS]


def startup_nets():
    return [f"xsu.{net}" for net in STARTUP_INNER]


def instance_lines():
    """The start-up cell and the four stages of the chain on the deck's nets."""
    lines = ["* start-up cell and chain",
             f"xsu {' '.join(STARTUP_NETS[port] for port in STARTUP_PORTS)} {STARTUP}"]
    for stage in range(1, CHAIN_STAGES + 1):
        nets = chain_nets(stage)
        variant = chain.variant(stage)
        lines.append(f"xs{stage} {' '.join(nets[port] for port in ports(variant))} {variant}")
    return lines


def _initial(case):
    """Node levels at t = 0: every net at 0 V when cold, else the predicted steady state."""
    levels = {net: 0.0 for net in top_nets() + stage_nets() + startup_nets()
              if net not in CLOCKS}
    levels.pop("vss")
    levels["gate34"] = 1.0 if case.start.mode == POSITIVE else 0.0
    mode = case.start.mode
    if mode is None:
        return levels
    for line in chain.ic_lines(mode, VDRV, BETA, instance=None):
        net, level = line[len(".ic v("):].split(")=")
        levels[net] = float(level)
    swing = abs(vstart(mode, VDRV, BETA))
    levels["vstart"] = vstart(mode, VDRV, BETA)
    if mode == POSITIVE:
        # negative unit running with fp low, positive unit parked
        levels.update({"xsu.ws": 0.0, "xsu.pw": -swing, "xsu.xn1": -swing, "xsu.xn2": 0.0,
                       "xsu.xp1": 0.0, "xsu.xp2": 0.0})
    else:
        levels.update({"xsu.ws": swing, "xsu.pw": 0.0, "xsu.xp1": 0.0, "xsu.xp2": swing,
                       "xsu.xn1": 0.0, "xsu.xn2": 0.0})
    return levels


def deck(case, plan):
    schedule = case.schedule(plan)
    lines = [f"Flip study, {case.name}: {case.about}",
             "* written by python3 -m spotbiaslib.study write; the sources stand in for the "
             "driver and sequencer",
             "",
             "vss vss 0 0",
             "",
             "* phase and envelopes from the sequencer model",
             f"vsq sq 0 pulse(0 1 0 {EDGE:g} {EDGE:g} {0.5e-6 - EDGE:g} 1u)",
             f"vswing swing 0 pwl({schedule.swing.pwl()})",
             f"vupos upos 0 pwl({schedule.positive_unit.pwl()})",
             f"vuneg uneg 0 pwl({schedule.negative_unit.pwl()})",
             f"vpark park 0 pwl({schedule.negative_park.pwl()})",
             "",
             "* stages 3 and 4 run while VOUT is above 0 V, their swing slewing over ramp_34",
             f"cgate34 gate34 0 1p",
             f"bgate34 0 gate34 i=1p/{plan.ramp_34 * PERIOD:g}*max(-1, min(1, 20*("
             f"0.5*(1+tanh(v(vout)/{SENSE_WIDTH:g}))-v(gate34))))",
             "",
             "* plates; the parked negative unit holds its plates at park, so that its flying",
             "* capacitors keep the charge they run with",
             "bfp12 fp12_drive 0 v={vdrv}*v(swing)*v(sq)",
             "bfn12 fn12_drive 0 v={vdrv}*v(swing)*(1-v(sq))",
             "bfp34 fp34_drive 0 v={vdrv}*v(swing)*v(gate34)*v(sq)",
             "bfn34 fn34_drive 0 v={vdrv}*v(swing)*v(gate34)*(1-v(sq))",
             "bfpp fpp_drive 0 v={vdrv}*v(swing)*v(upos)*v(sq)",
             "bfnp fnp_drive 0 v={vdrv}*v(swing)*v(upos)*(1-v(sq))",
             "bfpn fpn_drive 0 v={vdrv}*(v(park)+v(swing)*v(uneg)*(v(sq)-v(park)))",
             "bfnn fnn_drive 0 v={vdrv}*(v(park)+v(swing)*v(uneg)*(1-v(sq)-v(park)))",
             *[f"r{net} {net}_drive {net} {DRIVE_R:g}" for net in CLOCKS],
             "",
             *instance_lines()]
    lines += ["", f"cload vout 0 {C_LOAD:g}"]
    if case.load:
        lines.append(f"iload vout 0 {case.load:g}")
    lines += ["", "* start: " + ("cold, every node at 0 V" if case.start.mode is None else
                                 f"predicted {case.start.mode} steady state at beta = {BETA}")]
    levels = _initial(case)
    names = sorted(levels)
    for first in range(0, len(names), 6):
        lines.append(".ic " + " ".join(f"v({net})={levels[net]:.4f}"
                                      for net in names[first:first + 6]))
    # trapezoidal integration, and steps above 5 ns, stall when a unit is reversed
    lines += ["",
              f".options method=gear maxstep={STEP:g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {STEP:g} {case.end:g}"]
    # wrdata wraps past about 34 vectors, so the start-up cell goes to a file of its own
    chain_written = [net for net in top_nets() if net not in CLOCKS] + stage_nets()
    startup_written = startup_nets() + ["gate34", "swing"]
    lines.append(f"wrdata {WAVES} " + " ".join(chain_written))
    lines.append(f"wrdata {STARTUP_WAVES} " + " ".join(startup_written))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
