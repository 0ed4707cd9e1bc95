"""beta and Rout of one extracted stage by hand, against a one-stage simulation of that netlist.

The stage runs in positive mode from vin = 0 into 10 pF, first unloaded and then with 100 nA
drawn. beta follows from the unloaded level, V = VDRV/(1 + beta), and Rout from the drop."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from spotbiaslib.sizing.decks import SPICEINIT, library
from spotbiaslib.sizing.extraction import read_netlist, stage_beta
from spotbiaslib.sizing.relations import C_LOAD, F_CLOCK, I_LOAD, SizingError, rout, typical
from spotbiaslib.tech.layers import TechError

# The clock edges here are 1 ns. With 10 ns edges the doubler loses about 20 to 30 mV a stage to
# charge that crosses from vp to vn during the edge, which is not beta and would hide it.
EDGE = 1e-9
# largest time step; the pulse sources set breakpoints at their own edges
STEP = 10e-9
# window lengths in clock periods, each about four time constants of one stage into 10 pF
WINDOW = 20
# the last two periods of a window must agree this closely, in V
SETTLED = 2e-3
# net of each stage port in the one-stage bench
BENCH_NETS = {"vin": "0", "vout": "vout", "vpol": "vpol", "fp": "fp", "fn": "fn", "wprev": "0",
              "w": "w", "VSS": "0", "bgate": "vpol"}
MEASURES = ("unloaded", "unloaded_before", "loaded", "loaded_before")
_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


@dataclass(frozen=True)
class Comparison:
    beta_hand: float
    beta_simulated: float
    rout_hand: float
    rout_simulated: float
    vout_unloaded: float
    vout_loaded: float

    @property
    def beta_ratio(self):
        return self.beta_hand / self.beta_simulated

    @property
    def rout_ratio(self):
        return self.rout_hand / self.rout_simulated


def deck(netlist_path, models, vdrv, swing):
    """One-stage bench; models holds the lines that load the kit at the corner."""
    netlist = read_netlist(netlist_path)
    unknown = [port for port in netlist.ports if port not in BENCH_NETS]
    if unknown:
        raise SizingError(f"{netlist_path}: ports {', '.join(unknown)} have no bench net")
    period = 1 / F_CLOCK
    half = period / 2
    stop = 2 * WINDOW * period
    measures = []
    for name, end in (("unloaded", WINDOW * period), ("loaded", stop)):
        measures += [f"meas tran {name} avg v(vout) from={end - period:g} to={end:g}",
                     f"meas tran {name}_before avg v(vout) from={end - 2 * period:g} "
                     f"to={end - period:g}"]
    return "\n".join([
        f"* one-stage check of {netlist.name}: beta and Rout against the hand values",
        *models,
        f".include {Path(netlist_path).resolve()}",
        f"vfp fp 0 pulse(0 {vdrv:g} {half:g} {EDGE:g} {EDGE:g} {half - EDGE:g} {period:g})",
        f"vfn fn 0 pulse({vdrv:g} 0 {half:g} {EDGE:g} {EDGE:g} {half - EDGE:g} {period:g})",
        f"vpol vpol 0 {-swing:.4f}",
        f"cload vout 0 {C_LOAD:g}",
        f"iload vout 0 pwl(0 0 {WINDOW * period:g} 0 {WINDOW * period + EDGE:g} {I_LOAD:g})",
        f"xs {' '.join(BENCH_NETS[port] for port in netlist.ports)} {netlist.name}",
        f".ic v(vout)={swing:.4f} v(w)={swing:.4f} v(xs.x1)=0 v(xs.x2)={swing:.4f}",
        ".control",
        f"tran {STEP:g} {stop:g}",
        *measures,
        ".endc",
        ".end"]) + "\n"


def run(deck_text, folder):
    """Runs ngspice on one thread in folder and returns the measures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "one_stage.sp").write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", "one_stage.sp"], cwd=folder, capture_output=True,
                          text=True)
    (folder / "one_stage.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SizingError(f"ngspice failed on {folder / 'one_stage.sp'} "
                          f"(exit {done.returncode}), see one_stage.log")
    found = {}
    for line in done.stdout.splitlines():
        match = _MEASURE.match(line)
        if match and match.group(1) in MEASURES:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise SizingError(f"{folder / 'one_stage.log'}: no {', '.join(missing)}")
    for name in ("unloaded", "loaded"):
        if abs(found[name] - found[f"{name}_before"]) > SETTLED:
            raise SizingError(f"{name} vout still moves: {found[f'{name}_before']:.4f} then "
                              f"{found[name]:.4f} V")
    return found


def compare(netlist_path, folder, models=None, vdrv=None):
    corner = typical()
    if vdrv is None:
        vdrv = float(os.environ.get("SIGNOFF_VDRV", corner.vdrv))
    if models is None:
        models = [f".lib {library()} {corner.process}", f".temp {corner.temp:g}"]
    hand = stage_beta(netlist_path, vdrv)
    found = run(deck(netlist_path, models, vdrv, hand.swing), folder)
    node = hand.worst
    return Comparison(hand.beta, vdrv / found["unloaded"] - 1,
                      rout(1, F_CLOCK, node.cfly, hand.beta),
                      (found["unloaded"] - found["loaded"]) / I_LOAD,
                      found["unloaded"], found["loaded"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spotbiaslib.sizing.check",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/sizing/check"))
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    try:
        if not args.netlist:
            raise SizingError("no netlist given and SIGNOFF_NETLIST is not set")
        result = compare(args.netlist, args.folder,
                         [f".include {header}"] if header else None)
    except (SizingError, TechError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in (("beta_hand", result.beta_hand),
                        ("beta_simulated", result.beta_simulated),
                        ("beta_ratio", result.beta_ratio),
                        ("rout_hand_mohm", result.rout_hand / 1e6),
                        ("rout_simulated_mohm", result.rout_simulated / 1e6),
                        ("rout_ratio", result.rout_ratio)):
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
