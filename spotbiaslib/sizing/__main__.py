"""python3 -m spotbiaslib.sizing [--build BUILD] [--beta-estimate] | write BUILD"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from spotbiaslib.primitives.mim import hand_capacitance
from spotbiaslib.sizing import chain
from spotbiaslib.sizing.choice import MARGIN, SLOW, choose_cfly, size_rows
from spotbiaslib.sizing.decks import write_decks
from spotbiaslib.sizing.extraction import NetlistError, stage_beta, worst
from spotbiaslib.sizing.relations import (BETA_ESTIMATE, F_CLOCK, I_LOAD, STAGES, SizingError,
                                          figures, typical)
from spotbiaslib.sizing import startup
from spotbiaslib.sizing.stage import BYPASS, CFLY_SIDE, STAGE, VARIANTS, schematic
from spotbiaslib.tech.layers import TechError

NETLISTS = Path("signoff") / "stages" / "netlists"
# the cells whose stages pump in each mode
PUMPING = {"positive": (STAGE, BYPASS), "negative": (STAGE,)}


@dataclass
class Sizing:
    vdrv: float
    unit: float
    cfly: float
    parasitic: float
    betas: dict        # mode: (beta, where it came from)
    stages: dict       # cell: StageBeta, empty for the estimate


def netlist_paths(build):
    return [Path(build) / NETLISTS / f"{cell}.spice" for cell in VARIANTS]


def extracted(build, vdrv):
    """beta of both stage cells from the netlists of `signoff run signoff/stages.toml`."""
    found = {}
    for cell, path in zip(VARIANTS, netlist_paths(build)):
        if not path.is_file():
            raise NetlistError(f"no extracted netlist yet: {path} (run signoff run "
                               "signoff/stages.toml, or give --beta-estimate)")
        found[cell] = stage_beta(path, vdrv)
    return found


def sizing(build, estimate=False):
    vdrv = typical().vdrv
    unit = hand_capacitance(CFLY_SIDE, CFLY_SIDE)
    if estimate:
        source = "design estimate, not extracted"
        return Sizing(vdrv, unit, unit, BETA_ESTIMATE * unit,
                      {mode: (BETA_ESTIMATE, source) for mode in STAGES}, {})
    stages = extracted(build, vdrv)
    betas = {}
    for mode, cells in PUMPING.items():
        cell = worst([stages[name] for name in cells])
        betas[mode] = (cell.beta, f"{cell.path}, node {cell.worst.net}")
    node = worst([stages[name] for name in VARIANTS]).worst
    # the plate wiring grows with the MIM, so a unit of the choice carries its share
    units = max(1, round(node.mim / unit))
    return Sizing(vdrv, node.cfly / units, node.cfly, node.parasitic, betas, stages)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"
    return "\n".join([line(header), line(["-" * w for w in widths])] + [line(r) for r in rows])


def report(result):
    lines = []
    if result.stages:
        lines += ["beta by x node (MIM in pF, the rest in fF; junctions over the swing V, "
                  "plate wiring added to Cfly)", ""]
        rows = []
        for cell, stage in result.stages.items():
            for node in stage.nodes:
                rows.append([cell, node.net, f"{node.mim * 1e12:.4f}", f"{node.plate * 1e15:.2f}",
                             f"{node.wiring * 1e15:.2f}", f"{node.junction * 1e15:.2f}",
                             f"{node.gate * 1e15:.2f}", f"{node.beta:.4f}",
                             f"{node.beta_every_line:.4f}"])
        lines += [table(["cell", "node", "MIM", "plate wiring", "other wiring", "junction",
                         "gate", "beta", "beta, plate wiring as parasitic"], rows), ""]
    else:
        lines += [f"beta = {BETA_ESTIMATE} is the design ESTIMATE, not read from extraction", ""]

    slow = F_CLOCK * (1 - SLOW)
    columns = [(mode, frequency, figures(mode, result.vdrv, frequency, result.cfly,
                                         result.betas[mode][0]))
               for frequency in (F_CLOCK, slow) for mode in STAGES]
    rows = [["stages N"] + [f"{f.stages}" for _, _, f in columns],
            ["VDRV (V)"] + [f"{f.vdrv:g}" for _, _, f in columns],
            ["f (MHz)"] + [f"{f.frequency / 1e6:g}" for _, _, f in columns],
            ["Cfly (pF)"] + [f"{f.cfly * 1e12:.4f}" for _, _, f in columns],
            ["beta"] + [f"{f.beta:.4f}" for _, _, f in columns],
            ["Vout unloaded (V)"] + [f"{f.vout_unloaded:.3f}" for _, _, f in columns],
            ["Rout (MOhm)"] + [f"{f.rout / 1e6:.3f}" for _, _, f in columns],
            [f"Vout at {I_LOAD * 1e9:g} nA (V)"] + [f"{f.vout_loaded:.3f}" for _, _, f in columns],
            ["ripple (mV p-p)"] + [f"{f.ripple * 1e3:.2f}" for _, _, f in columns],
            ["chain time constant (cycles)"] + [f"{f.chain_cycles:.1f}" for _, _, f in columns]]
    header = ["figure"] + [f"{mode}, {frequency / 1e6:g} MHz" for mode, frequency, _ in columns]
    lines += [table(header, rows), ""]
    lines += [f"beta, {mode}: {beta:.4f} from {source}"
              for mode, (beta, source) in result.betas.items()]

    choice = choose_cfly(result.parasitic, result.unit, result.vdrv)
    lines += ["", f"Cfly choice: {choice.units} unit(s) of {CFLY_SIDE} um square, "
              f"{choice.cfly * 1e12:.4f} pF per x node (beta {choice.beta:.4f}), every row with "
              f"{MARGIN:.0%} margin at {choice.frequency / 1e6:g} MHz", ""]
    lines += [table(["row", "bound", "limit", "needed", "predicted"],
                    [[c.row, c.bound, f"{c.limit:g}", f"{c.needed:.4g}", f"{c.value:.4g}"]
                     for c in choice.checks]), ""]
    lines += [table(["role", "model", "w (um)", "l (um)", "fingers", "reason"],
                    [[role, model, f"{w:g}", f"{l:g}", f"{fingers}", reason]
                     for role, model, w, l, fingers, reason in size_rows()])]
    return "\n".join(lines)


def write(build, estimate=False):
    """Stage and start-up schematics, the chain subcircuit, and the corner decks."""
    folder = Path(build) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    for variant in VARIANTS:
        (folder / f"{variant}.spice").write_text(schematic(variant))
    (folder / f"{startup.STARTUP}.spice").write_text(startup.schematic())
    (folder / f"{chain.CHAIN}.spice").write_text(chain.subcircuit())
    # make runs before any extraction, so the decks take the estimate until the netlists exist;
    # a netlist that exists but does not read is still an error
    missing = [str(path) for path in netlist_paths(build) if not path.is_file()]
    if missing and not estimate:
        source = f"design estimate, no extracted netlist yet: {', '.join(missing)}"
        betas = {mode: (BETA_ESTIMATE, source) for mode in STAGES}
    else:
        betas = sizing(build, estimate).betas
    return write_decks(Path(build) / "sizing", folder, betas)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m spotbiaslib.sizing",
                                     description="Sizing table of the pump from the Dickson "
                                                 "relations, with beta from extraction; "
                                                 "'write BUILD' writes the netlists and decks.")
    parser.add_argument("write", nargs="?", choices=["write"])
    parser.add_argument("folder", nargs="?", help="build folder for write")
    parser.add_argument("--build", default="build")
    parser.add_argument("--beta-estimate", action="store_true",
                        help=f"use the design estimate beta = {BETA_ESTIMATE} in place of "
                             "extraction")
    args = parser.parse_args(argv)
    if bool(args.write) != bool(args.folder):
        parser.error("write takes exactly one build folder")
    try:
        if args.write:
            write(args.folder, args.beta_estimate)
        else:
            print(report(sizing(args.build, args.beta_estimate)))
    except (SizingError, TechError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
