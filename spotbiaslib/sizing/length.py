"""Channel length of the doubler PMOS (Mp21, Mp22), swept on one stage at the corner it runs at.

The length trades drive at ss and -40 C, where stage 2 in negative mode has its doubler PMOS up to
2V below a grounded well, against leakage at ff and 125 C, where one PMOS of each doubler sits at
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

# The sweep runs the schematic, which lacks the wiring on the x nodes. A beta of 0.05 from
# extraction lowers a stage by about 40 mV, so the chosen length must leave 50 mV on both criteria.
MARGIN = 0.05

# windows, in clock periods of 1 us
PERIOD = 1e-6
UNLOADED_END = 25
LOADED_END = 50
LOAD = 100e-9
LOAD_CAP = 10e-12

# predicted stage swing for the start levels, VDRV/(1 + beta) with the design estimate of beta
BETA = 0.1


class LengthError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    vin: int          # levels in stage swings
    vpol: int
    sign: int         # +1 where the stage adds +V
    start: float = 1.0    # output step at t = 0, in stage swings

    def level(self, node):
        """Start level of a node as a deck expression; x1 is high while fp is high at t = 0."""
        step = self.sign * self.start
        high = self.vin + max(step, 0)
        low = self.vin + min(step, 0)
        stages = {"in": self.vin, "out": self.vin + step, "pol": self.vpol,
                  "vp": high, "vn": low, "x1": high, "x2": low}[node]
        return f"{{{stages:g}*vstage}}"


# Stage 1 in positive mode, and stage 2 in negative mode with its well held at 0 V by wprev. The
# positive case starts at half a swing and must pump itself up: started at its level, a stage
# that does not pump holds it unloaded and would pass the leakage criterion.
CASES = (Case("pos", 0, -1, 1, 0.5), Case("neg", -1, 0, -1))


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


def changed(changes, sizes=None):
    """Sizes with fields changed by 'role.field=value' words, for studies of the other roles."""
    sizes = dict(SIZES if sizes is None else sizes)
    for change in changes:
        key, _, text = change.partition("=")
        role, _, field = key.partition(".")
        if role not in sizes or field not in ("model", "w", "l", "fingers") or not text:
            raise LengthError(f"{change!r} is not role.field=value with a role of the size table "
                              f"and a field model, w, l or fingers")
        try:
            value = {"model": str, "fingers": int}.get(field, float)(text)
        except ValueError:
            raise LengthError(f"{change!r}: {text!r} is not a {field}") from None
        sizes[role] = replace(sizes[role], **{field: value})
    return sizes


# deck

def deck(case, instances, header, netlist, subcircuits, results):
    """One deck of a case with every instance (label, subcircuit name) side by side, which
    prints its measures into the file results."""
    clock = f"{PERIOD * 0.49:g} 10n 10n {PERIOD * 0.49:g} {PERIOD:g}"
    lines = [f"Doubler length sweep, {case.name} case",
             f".include {header}",
             f".include {netlist}",
             *subcircuits,
             f".param vstage = {{vdrv/(1 + {BETA})}}",
             f"vin in 0 {case.level('in')}",
             f"vpol pol 0 {case.level('pol')}",
             f"vfp fp 0 pulse({{vdrv}} 0 {clock})",
             f"vfn fn 0 pulse(0 {{vdrv}} {clock})"]
    step = UNLOADED_END * PERIOD
    measures = []
    for tag, name in instances:
        out = f"out_{tag}"
        # the load pulls the output back towards the input, so its sign follows the mode
        load = f"{out} 0" if case.sign > 0 else f"0 {out}"
        starts = " ".join(f"v(x{tag}.{node})={case.level(node)}"
                          for node in ("vp", "vn", "x1", "x2"))
        lines += [f"x{tag} in {out} pol fp fn 0 w_{tag} 0 {name}",
                  f"c{tag} {out} 0 {LOAD_CAP:g}",
                  f"i{tag} {load} pwl(0 0 {step:g} 0 {step + 10e-9:g} {LOAD:g})",
                  f".ic v({out})={case.level('out')} {starts}"]
        for window, end in (("unloaded", UNLOADED_END), ("loaded", LOADED_END)):
            measures.append(f"meas tran {window}_{tag} avg v({out}) "
                            f"from={(end - 1) * PERIOD:g} to={end * PERIOD:g}")
    measures.append(f"meas tran input avg v(in) from=0 to={LOADED_END * PERIOD:g}")
    names = [line.split()[2] for line in measures]
    # meas echoes some results in the same form as print, so only the file is read
    prints = [f"print {name} {'>' if index == 0 else '>>'} {results}"
              for index, name in enumerate(names)]
    lines += [".control", "set num_threads=1", f"tran 5n {LOADED_END * PERIOD:g}", *measures,
              *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n", names


_PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def _values(text, where, key):
    """Numbers of the 'name = value' lines whose name key() maps to a key, each key once."""
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        wanted = key(match.group(1).lower()) if match else None
        if wanted is None:
            continue
        if wanted in found:
            raise LengthError(f"{where}: {match.group(1)} printed twice")
        try:
            found[wanted] = float(match.group(2))
        except ValueError:
            raise LengthError(f"{where}: {line.strip()!r} has no number") from None
    return found


def printed(text, names):
    """Values of the named vectors that ngspice printed, each exactly once."""
    found = _values(text, "ngspice", lambda name: name if name in names else None)
    missing = [name for name in names if name not in found]
    if missing:
        raise LengthError(f"not printed by ngspice: {', '.join(missing)}")
    return found


def figures(case, tag, values):
    """Stage gain unloaded and its drop at the load, both positive in a working stage."""
    unloaded, loaded = values[f"unloaded_{tag}"], values[f"loaded_{tag}"]
    gain = case.sign * (unloaded - values["input"])
    drop = case.sign * (unloaded - loaded)
    result = {f"{case.name}_gain": gain, f"{case.name}_drop_mv": drop * 1e3}
    if case.sign < 0:
        result["neg_slow_gain"] = gain - SLOW * drop
    return result


def run_case(case, folder, header, netlist, lengths, sizes=None):
    subcircuits, instances = [], [("drawn", STAGE)]
    for length in lengths:
        name, text = variant(length, sizes)
        subcircuits.append(text.rstrip("\n"))
        instances.append((label(length), name))
    results = folder / f"length_{case.name}.txt"
    results.unlink(missing_ok=True)
    text, names = deck(case, instances, header, netlist, subcircuits, results.name)
    path = folder / f"length_{case.name}.sp"
    path.write_text(text)
    log = folder / f"length_{case.name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LengthError(f"ngspice failed on {path} (exit {result.returncode}), see {log}")
    if not results.is_file():
        raise LengthError(f"ngspice wrote no {results}, see {log}")
    values = printed(results.read_text(), names)
    return {tag: figures(case, tag, values) for tag, _ in instances}


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def sweep(folder, header, netlist, lengths=LENGTHS, sizes=None, cases=CASES):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    table = {}
    for case in cases:
        for tag, values in run_case(case, folder, header, netlist, lengths, sizes).items():
            table.setdefault(tag, {}).update(values)
    return table


# choice

def choose(weak, leaky):
    """Shortest length that meets both criteria with MARGIN to spare, and every length's margin.

    weak maps each length to neg_slow_gain at ss_cold, leaky to pos_gain at ff_hot. A length's
    margin is the smaller of its two."""
    if not weak or set(weak) != set(leaky):
        raise LengthError(f"the two corners give lengths {sorted(weak)} and {sorted(leaky)}")
    margins = {length: min(weak[length] - LOADED_SHARE, leaky[length] - UNLOADED_SHARE)
               for length in sorted(weak)}
    for length, margin in margins.items():
        if margin >= MARGIN:
            return length, margins
    best = max(margins, key=margins.get)
    raise LengthError(f"no length meets both criteria with {MARGIN * 1e3:.0f} mV to spare, the "
                      f"best is {best:g} um with {margins[best] * 1e3:.0f} mV")


def figures_of(path, name):
    """Per-length values of one figure from a printout of the bench."""
    path = Path(path)
    if not path.is_file():
        raise LengthError(f"{path}: printout not found")
    pattern = re.compile(rf"^{name}_l(\d+)p(\d+)$")

    def length(word):
        match = pattern.match(word)
        return float(f"{match.group(1)}.{match.group(2)}") if match else None

    found = _values(path.read_text(), path, length)
    missing = [length for length in LENGTHS if length not in found]
    if missing:
        raise LengthError(f"{path}: no {name} for the lengths {', '.join(map(str, missing))} um")
    return found


# command line

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise LengthError(f"{name} is not set; run this as a signoff command bench")
    return value


def run(changes):
    table = sweep(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                  environment("SIGNOFF_NETLIST"), sizes=changed(changes))
    for tag, values in table.items():
        suffix = "" if tag == "drawn" else f"_{tag}"
        for name, value in values.items():
            print(f"{name}{suffix} = {value:.6g}")


def report_choice(ss_cold, ff_hot):
    weak, leaky = figures_of(ss_cold, "neg_slow_gain"), figures_of(ff_hot, "pos_gain")
    print(f"{'l um':>6} {'ss_cold neg_slow_gain V':>24} {'ff_hot pos_gain V':>18}")
    for length in sorted(weak):
        print(f"{length:6.2f} {weak[length]:24.3f} {leaky[length]:18.3f}")
    print(f"criteria: neg_slow_gain >= {LOADED_SHARE:.3f} V, pos_gain >= {UNLOADED_SHARE:.3f} V, "
          f"both with {MARGIN * 1e3:.0f} mV to spare")
    best, margins = choose(weak, leaky)
    print(f"chosen_l_um = {best:g}")
    print(f"margin_mv = {margins[best] * 1e3:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spotbiaslib.sizing.length")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep_command = commands.add_parser("run", help="the sweep at the corner signoff sets")
    sweep_command.add_argument("--size", action="append", default=[], metavar="ROLE.FIELD=VALUE",
                               help="a changed size of another role, for a study")
    choice = commands.add_parser("choose", help="the length from the printouts of both corners")
    choice.add_argument("--ss-cold", required=True)
    choice.add_argument("--ff-hot", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            run(arguments.size)
        else:
            report_choice(arguments.ss_cold, arguments.ff_hot)
    except LengthError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
