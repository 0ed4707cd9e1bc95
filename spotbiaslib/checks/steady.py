"""Settled output and steady-state stress of a pump chain, from the windows its testbench writes."""

import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spotbiaslib.primitives.drawing import ParameterError
from spotbiaslib.sizing.stage import SIZES, VARIANTS, devices, ports

GROUND = ("0", "gnd")
SUBSTRATE = "VSS"
TERMINALS = ("d", "g", "s", "b")

# a cycle mean that moves less than this is taken as settled
SETTLED_V = 0.2e-3
# An approach slower than a 38-cycle time constant (less than a tenth gained over the 4 cycles
# between the means), or one that is still more than 50 mV from its extrapolated end, is not
# extrapolated, because a small error in the ratio then moves the result by volts.
RATIO_MAX = 0.9
EXTRAPOLATION_MAX = 0.05


class SteadyError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    number: int
    instance: str
    variant: str
    nets: dict

    @property
    def label(self):
        return f"stage {self.number} ({self.instance})"

    def column(self, net):
        """Column of a net of the stage: a chain net through its port, else the inner net."""
        if net in self.nets:
            return self.nets[net]
        return f"{self.instance}.{net.lower()}"


@dataclass(frozen=True)
class Worst:
    value: float
    stage: str
    what: str
    time: float

    def line(self, figure):
        if self.what is None:
            return f"{figure}: every junction stays reversed"
        return f"{figure} set by {self.what} in {self.stage} at {self.time * 1e6:.3f} us"


@dataclass(frozen=True)
class Waveforms:
    time: np.ndarray
    columns: dict

    def __call__(self, column):
        if column in GROUND:
            return np.zeros_like(self.time)
        if column not in self.columns:
            raise SteadyError(f"node {column} is not in the written waveforms")
        return self.columns[column]


def read_waveforms(path):
    """A wrdata file with one scale, its first line the vector names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SteadyError(f"cannot read {path}: {error}") from None
    if not lines:
        raise SteadyError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise SteadyError(f"{path}: the first line is no header of distinct names after time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SteadyError(f"{path}:{number}: {len(fields)} fields, the header has "
                              f"{len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SteadyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)):
        raise SteadyError(f"{path}: fewer than two rows, or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SteadyError(f"{path}: time does not rise")
    return Waveforms(data[:, 0], {name: data[:, index] for index, name in enumerate(names)
                                  if index})


def _statements(text):
    """Deck lines with comments dropped and continuations joined."""
    statements = []
    for line in text.splitlines():
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and statements:
            statements[-1] += " " + line.lstrip()[1:]
        else:
            statements.append(line.strip())
    return statements


def chain_stages(deck):
    """Stage instances of a deck in the order written, each with its ports' nets."""
    stages = []
    inside = 0
    for statement in _statements(Path(deck).read_text())[1:]:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside += 1
        elif keyword == ".ends":
            inside -= 1
        elif keyword == ".control":
            break
        elif not inside and keyword.startswith("x") and words[-1].lower() in VARIANTS:
            variant = words[-1].lower()
            names = ports(variant)
            if len(words) != len(names) + 2:
                raise SteadyError(f"{words[0]}: {len(words) - 2} nets for the "
                                  f"{len(names)} ports of {variant}")
            stages.append(Stage(len(stages) + 1, keyword, variant,
                                dict(zip(names, (net.lower() for net in words[1:-1])))))
    if not stages:
        raise SteadyError(f"{deck}: no instance of {' or '.join(VARIANTS)}")
    return stages


def _kind(device, sizes):
    model = sizes[device.role].model
    if model.startswith("nfet"):
        return "n"
    if model.startswith("pfet"):
        return "p"
    raise SteadyError(f"{device.name}: {model} is neither an nfet nor a pfet")


def transistors(stage, sizes=SIZES):
    """Every MOS of a stage with the columns of its drain, gate, source and body."""
    found = []
    for device in devices(stage.variant):
        _kind(device, sizes)
        nets = (device.drain, device.gate, device.source, device.body)
        found.append((device.name, dict(zip(TERMINALS, map(stage.column, nets)))))
    if not found:
        raise SteadyError(f"{stage.label}: the device table lists no MOS")
    return found


@dataclass(frozen=True)
class Junction:
    anode: str
    cathode: str
    kind: str
    name: str


def junctions(stage, sizes=SIZES):
    """Every junction of a stage, forward when its anode rises above its cathode: each n+ and
    p+ diffusion to its well, the p-well to the deep n-well and the deep n-well to the
    substrate."""
    found = {}

    def add(anode, cathode, kind, name):
        if anode != cathode:
            key = (stage.column(anode), stage.column(cathode))
            found.setdefault(key, Junction(*key, kind, name))

    # wells in order of appearance
    pwells, nwells = {}, {}
    for device in devices(stage.variant):
        if _kind(device, sizes) == "n":
            pwells[device.body] = True
            for diffusion in (device.drain, device.source):
                add(device.body, diffusion, "n+",
                    f"n+ {diffusion} of {device.name} to p-well {device.body}")
        else:
            nwells[device.body] = True
            for diffusion in (device.drain, device.source):
                add(diffusion, device.body, "p+",
                    f"p+ {diffusion} of {device.name} to n-well {device.body}")
    for pwell, nwell in itertools.product(pwells, nwells):
        add(pwell, nwell, "well", f"p-well {pwell} to deep n-well {nwell}")
    for nwell in nwells:
        add(SUBSTRATE, nwell, "substrate", f"deep n-well {nwell} to substrate")
    if not found:
        raise SteadyError(f"{stage.label}: no junction found in the device table")
    return list(found.values())


def _greatest(candidates):
    """The largest of (values over time, stage, what), with the time it peaks."""
    worst = None
    for values, stage, what in candidates:
        index = int(np.argmax(values))
        if worst is None or values[index] > worst[0]:
            worst = (float(values[index]), stage, what, index)
    if worst is None:
        raise SteadyError("nothing to measure")
    return worst


def worst_pair(waves, stages, sizes=SIZES):
    """The largest voltage between two terminals of any MOS."""
    def candidates():
        for stage in stages:
            for name, columns in transistors(stage, sizes):
                for first, second in itertools.combinations(TERMINALS, 2):
                    values = np.abs(waves(columns[first]) - waves(columns[second]))
                    yield values, stage.label, f"{name} {first}-{second}"
    value, stage, what, index = _greatest(candidates())
    return Worst(value, stage, what, float(waves.time[index]))


def worst_forward(waves, stages, sizes=SIZES, pwell_of=None):
    """The largest forward bias of any junction, 0 when all stay reversed. With pwell_of set,
    only the n+ diffusions in the p-well of that stage number count."""
    def candidates():
        for stage in stages:
            if pwell_of is not None and stage.number != pwell_of:
                continue
            for junction in junctions(stage, sizes):
                if pwell_of is not None and junction.kind != "n+":
                    continue
                yield waves(junction.anode) - waves(junction.cathode), stage.label, junction.name
    value, stage, what, index = _greatest(candidates())
    if value <= 0:
        return Worst(0.0, stage, None, float(waves.time[index]))
    return Worst(value, stage, what, float(waves.time[index]))


def cycle_means(time, values, period, count):
    """Means over the last count whole cycles, oldest first."""
    end = time[-1]
    if end - count * period < time[0] - 1e-3 * period:
        raise SteadyError(f"the waveforms span {(end - time[0]) / period:.2f} cycles, "
                          f"{count} are needed")
    means = []
    for cycle in range(count, 0, -1):
        start = end - cycle * period
        grid = np.linspace(start, start + period, 401)
        means.append(float(np.trapezoid(np.interp(grid, time, values), grid) / period))
    return means


def settled(time, values, period, spacing=4):
    """Settled value of a first-order approach, the mean of the last cycle, and whether it settles.

    The value is Aitken's extrapolation from the cycle means spacing cycles apart at the end of
    the window. An output that runs away, rings, creeps or is still far from its end is not
    extrapolated: its value is the last cycle mean, and the flag says that it did not settle."""
    means = cycle_means(time, values, period, 2 * spacing + 1)
    first, middle, last = means[0], means[spacing], means[-1]
    early, late = middle - first, last - middle
    if abs(late) <= SETTLED_V:
        return last, last, True
    ratio = late / early if early else math.inf
    if not 0 < ratio <= RATIO_MAX:
        return last, last, False
    extrapolation = late * ratio / (1 - ratio)
    if abs(extrapolation) > EXTRAPOLATION_MAX:
        return last, last, False
    return last + extrapolation, last, True


def measure(deck, folder, windows, period, pwell_of=None):
    """Figure lines of each window: settled output, largest pair, largest forward bias."""
    stages = chain_stages(deck)
    output = stages[-1].column("vout")
    lines = []
    for window in windows:
        waves = read_waveforms(Path(folder) / f"steady_{window}.txt")
        vout, last, converged = settled(waves.time, waves(output), period)
        pair = worst_pair(waves, stages)
        forward = worst_forward(waves, stages)
        lines += [f"vout_{window} = {vout:.5f}",
                  f"vout_{window} extrapolated by {(vout - last) * 1e3:.2f} mV from the last "
                  "cycle mean" if converged else
                  f"vout_{window} does not settle, the last cycle mean is taken",
                  f"settled_{window} = {int(converged)}",
                  f"max_pair_v_{window} = {pair.value:.4f}",
                  pair.line(f"max_pair_v_{window}"),
                  f"max_forward_v_{window} = {forward.value:.4f}",
                  forward.line(f"max_forward_v_{window}")]
        if pwell_of is not None:
            pwell = worst_forward(waves, stages, pwell_of=pwell_of)
            figure = f"stage{pwell_of}_pwell_forward_v_{window}"
            lines += [f"{figure} = {pwell.value:.4f}", pwell.line(figure)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the chain deck, for its stage instances")
    parser.add_argument("windows", nargs="+", help="window names of the steady_NAME.txt files")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--period", type=float, default=1e-6, help="clock period, s")
    parser.add_argument("--pwell", type=int, metavar="STAGE",
                        help="also the forward bias of the n+ diffusions in this stage's p-well")
    args = parser.parse_args(argv)

    folder = args.folder
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("steady: no --folder and no SIGNOFF_DIR", file=sys.stderr)
            return 2
    try:
        lines = measure(args.deck, folder, args.windows, args.period, args.pwell)
    except (SteadyError, ParameterError, OSError) as error:
        print(f"steady: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
