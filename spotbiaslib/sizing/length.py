"""Channel length of the doubler PMOS (Mp21, Mp22), swept on one stage at the corner it runs at.

The length trades drive at ss and -40 C, where stage 2 in negative mode has its doubler PMOS 2V
below a grounded well, against leakage at ff and 125 C, where one PMOS of each doubler sits at
Vgs = 0. Each corner's run prints the figures of every length and of the drawn cell, and
`choose` picks the length from the figures of both corners."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from spotbiaslib.sizing.stage import SIZES, STAGE, schematic

LENGTHS = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0)

# budget of the specification's rows, shared evenly by the four stages of positive mode
STAGES = 4
LOADED_SHARE = 2.4 / STAGES
UNLOADED_SHARE = 2.8 / STAGES

# The oscillator may run 40 % slow at ss and -40 C, which raises Rout by the same factor. We scale
# the drop measured at 1 MHz instead of slowing the bench clock, which overstates the drop where
# the charge transfer is incomplete within a half period, so the criterion errs on the safe side.
SLOW = 1.4

# windows, in clock periods of 1 us
PERIOD = 1e-6
UNLOADED_END = 15
LOADED_END = 30
LOAD = 100e-9
LOAD_CAP = 2e-12

# predicted stage swing for the start levels, VDRV/(1 + beta) with the design estimate of beta
BETA = 0.1


class LengthError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    vin: str          # expressions of the deck's parameters
    vpol: str
    sign: int         # +1 where the stage adds +V


# stage 1 in positive mode, and stage 2 in negative mode with its well held at 0 V by wprev
CASES = (Case("pos", "0", "-vstage", 1), Case("neg", "-vstage", "0", -1))


def label(length):
    return "l" + f"{length:.2f}".replace(".", "p")


def variant(length, sizes=None):
    """Stage schematic with only the doubler PMOS length changed, under its own name."""
    sizes = dict(SIZES if sizes is None else sizes)
    sizes["doubler_p"] = replace(sizes["doubler_p"], l=length)
    name = f"{STAGE}_{label(length)}"
    text = schematic(STAGE, sizes)
    head = f".subckt {STAGE} "
    if text.count(head) != 1:
        raise LengthError(f"the schematic of {STAGE} has {text.count(head)} '{head.strip()}' lines")
    return name, text.replace(head, f".subckt {name} ")


# deck

def deck(case, instances, header, netlist, subcircuits):
    """One deck of a case with every instance (label, subcircuit name) side by side."""
    start = f"{{{case.vin}}}", f"{{{case.vin} + {case.sign}*vstage}}"
    load_node = ("0", "{out}") if case.sign < 0 else ("{out}", "0")
    lines = [f"Doubler length sweep, {case.name} case",
             f".include {header}",
             f".include {netlist}",
             *subcircuits,
             f".param vstage = {{vdrv/(1 + {BETA})}}",
             f"vin in 0 {{{case.vin}}}",
             f"vpol pol 0 {{{case.vpol}}}",
             f"vfp fp 0 pulse({{vdrv}} 0 {PERIOD * 0.49:g} 10n 10n {PERIOD * 0.49:g} {PERIOD:g})",
             f"vfn fn 0 pulse(0 {{vdrv}} {PERIOD * 0.49:g} 10n 10n {PERIOD * 0.49:g} {PERIOD:g})"]
    step = UNLOADED_END * PERIOD
    measures = []
    for tag, name in instances:
        out = f"out_{tag}"
        lines += [f"x{tag} in {out} pol fp fn 0 w_{tag} 0 {name}",
                  f"c{tag} {out} 0 {LOAD_CAP:g}",
                  f"i{tag} {load_node[0].format(out=out)} {load_node[1].format(out=out)} "
                  f"pwl(0 0 {step:g} 0 {step + 10e-9:g} {LOAD:g})",
                  f".ic v({out})={start[1]} v(x{tag}.vp)={start[0]} v(x{tag}.vn)={start[1]} "
                  f"v(x{tag}.x1)={start[0]} v(x{tag}.x2)={start[1]}"
                  if case.sign < 0 else
                  f".ic v({out})={start[1]} v(x{tag}.vp)={start[1]} v(x{tag}.vn)={start[0]} "
                  f"v(x{tag}.x1)={start[1]} v(x{tag}.x2)={start[0]}"]
        for window, end in (("unloaded", UNLOADED_END), ("loaded", LOADED_END)):
            measures.append(f"meas tran {window}_{tag} avg v({out}) "
                            f"from={(end - 1) * PERIOD:g} to={end * PERIOD:g}")
    names = [line.split()[2] for line in measures]
    lines += [".control", "set num_threads=1", f"tran 5n {LOADED_END * PERIOD:g}", *measures,
              *(f"print {name}" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


_PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed(text, names):
    """Values of the named vectors from ngspice's output, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise LengthError(f"{name} printed twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise LengthError(f"{name} = {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise LengthError(f"not printed by ngspice: {', '.join(missing)}")
    return found


def figures(case, tag, values, vin):
    """Stage gain unloaded and its drop at the load, both positive in a working stage."""
    unloaded, loaded = values[f"unloaded_{tag}"], values[f"loaded_{tag}"]
    gain = case.sign * (unloaded - vin)
    drop = case.sign * (unloaded - loaded)
    result = {f"{case.name}_gain": gain, f"{case.name}_drop_mv": drop * 1e3}
    if case.sign < 0:
        result["neg_slow_gain"] = gain - SLOW * drop
    return result


def run_case(case, folder, header, netlist, lengths, vdrv):
    subcircuits, instances = [], [("drawn", STAGE)]
    for length in lengths:
        name, text = variant(length)
        subcircuits.append(text.rstrip("\n"))
        instances.append((label(length), name))
    text, names = deck(case, instances, header, netlist, subcircuits)
    path = folder / f"length_{case.name}.sp"
    path.write_text(text)
    log = folder / f"length_{case.name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LengthError(f"ngspice failed on {path} (exit {result.returncode}), see {log}")
    values = printed(log.read_text(), names)
    vin = {"0": 0.0, "-vstage": -vdrv / (1 + BETA)}[case.vin]
    return {tag: figures(case, tag, values, vin) for tag, _ in instances}


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def sweep(folder, header, netlist, vdrv, lengths=LENGTHS):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    table = {}
    for case in CASES:
        for tag, values in run_case(case, folder, header, netlist, lengths, vdrv).items():
            table.setdefault(tag, {}).update(values)
    return table


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise LengthError(f"{name} is not set; run this as a signoff command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spotbiaslib.sizing.length")
    parser.parse_args(argv)
    try:
        table = sweep(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                      environment("SIGNOFF_NETLIST"), float(environment("SIGNOFF_VDRV")))
    except LengthError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for tag, values in table.items():
        suffix = "" if tag == "drawn" else f"_{tag}"
        for name, value in values.items():
            print(f"{name}{suffix} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
