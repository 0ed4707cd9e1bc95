"""Device stress of a transient run, read from the flattened netlist of its deck.

Every MOS of the deck's top-level instances is found in the subcircuits of the deck and the
given netlists, and every junction is taken from the diffusions of those MOS and from the well
records that the layout generators write. The largest voltage between two terminals of a MOS
and the largest forward bias of a junction are then read from a wrdata file of the run."""

import argparse
import itertools
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spotbiaslib.checks.steady import (GROUND, TERMINALS, SteadyError, Waveforms, Worst,
                                       _greatest, _statements, read_waveforms)

KIT = "sky130_fd_pr__"
MOS_KINDS = {"nfet_": "n", "pfet_": "p"}
OTHER_KIT_DEVICES = ("cap_mim_m3_", "cap_var", "res_", "diode_")
SKIPPED_ELEMENTS = "crvibeg"
DIFFUSIONS = {"d": "drain", "s": "source"}


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    source: str


@dataclass
class Cell:
    name: str
    written: str
    ports: tuple
    instances: list
    nets: set
    source: str


@dataclass(frozen=True)
class Mos:
    name: str
    place: str
    kind: str
    nets: dict
    local: dict


@dataclass(frozen=True)
class Junction:
    anode: str
    cathode: str
    name: str
    place: str


# netlist reading

def _read(path, title):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from None
    if title:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    return _statements(text)


def _instance(statement, source):
    """An X line split into name, nets and model, its parameters dropped."""
    words = re.sub(r"\s*=\s*", "=", statement).split()
    count = len(words)
    while count and "=" in words[count - 1]:
        count -= 1
    if any("=" in word for word in words[:count]) or count < 3:
        raise StressError(f"{source}: cannot read {statement!r}")
    return Instance(words[0], tuple(net.lower() for net in words[1:count - 1]),
                    words[count - 1].lower(), source)


def _definition(words, source):
    if len(words) < 2:
        raise StressError(f"{source}: a .subckt without a name")
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())
    return Cell(words[1].lower(), words[1], tuple(ports), [], set(ports), source)


def read_netlist(path, cells, globals_, title=False):
    """Subcircuits of a file into cells and its .global nets into globals_; returns the
    top-level instances before .control."""
    top = []
    cell = None
    for statement in _read(path, title):
        words = statement.split()
        keyword = words[0].lower()
        source = f"{path}: {cell.name if cell else 'top level'}"
        if keyword == ".subckt":
            if cell is not None:
                raise StressError(f"{source}: a .subckt inside a .subckt")
            cell = _definition(words, source)
        elif keyword == ".ends":
            if cell is None:
                raise StressError(f"{path}: .ends outside a .subckt")
            _keep(cells, cell)
            cell = None
        elif keyword == ".control":
            if title:
                break
            raise StressError(f"{path}: a .control block in a netlist")
        elif keyword == ".global":
            globals_.update(word.lower() for word in words[1:])
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("x"):
            instance = _instance(statement, source)
            if cell is None and not title:
                raise StressError(f"{source}: an instance outside a .subckt in a netlist")
            if cell is None:
                top.append(instance)
            else:
                cell.instances.append(instance)
                cell.nets.update(instance.nets)
        elif keyword[0] in SKIPPED_ELEMENTS and len(words) >= 3:
            if cell is not None:
                ends = 5 if keyword[0] in "eg" else 3
                cell.nets.update(word.lower() for word in words[1:ends])
        else:
            raise StressError(f"{source}: cannot read {statement!r}")
    if cell is not None:
        raise StressError(f"{path}: .subckt {cell.name} has no .ends")
    return top


def _keep(cells, cell):
    """A cell read twice must be the same cell both times."""
    def body(cell):
        return cell.ports, [(item.name, item.nets, item.model) for item in cell.instances]

    known = cells.setdefault(cell.name, cell)
    if body(known) != body(cell):
        raise StressError(f"{cell.source}: {cell.name} is defined again, differently, "
                          f"after {known.source}")


def _kit_kind(model, where=""):
    """'n' or 'p' for a kit MOS, None for another kit device, an error for an unknown one."""
    device = model[len(KIT):]
    for prefix, kind in MOS_KINDS.items():
        if device.startswith(prefix):
            return kind
    if device.startswith(OTHER_KIT_DEVICES):
        return None
    raise StressError(f"{where}{model} is a kit device that is neither a MOS nor a known passive")


# flattening

@dataclass
class Design:
    transistors: list
    junctions: list
    records: list
    cells: list


def _place(path):
    return ".".join(path) if path else "the deck"


def flatten(deck, netlists, wells=None):
    """Every MOS and junction under the deck's top-level instances, with global net names."""
    cells, globals_ = {}, set()
    for path in netlists:
        read_netlist(path, cells, globals_)
    top = read_netlist(deck, cells, globals_, title=True)
    design = Design([], [], [], [])
    found = {}
    records = {}

    def net_of(net, mapping, path):
        if net in GROUND or net in globals_:
            return "0" if net in GROUND else net
        if net in mapping:
            return mapping[net]
        return ".".join(path + (net,))

    def add(anode, cathode, name, place):
        if anode != cathode:
            found.setdefault((anode, cathode), Junction(anode, cathode, name, place))

    def walk(instances, mapping, path, stack):
        for instance in instances:
            nets = [net_of(net, mapping, path) for net in instance.nets]
            where = f"{instance.source}: {instance.name}"
            if instance.model.startswith(KIT):
                kind = _kit_kind(instance.model, f"{where}: ")
                if kind is None:
                    continue
                if len(nets) != 4:
                    raise StressError(f"{where}: {len(nets)} nets on {instance.model}, a MOS "
                                      "has d g s b")
                mos = Mos(instance.name, _place(path), kind, dict(zip(TERMINALS, nets)),
                          dict(zip(TERMINALS, instance.nets)))
                design.transistors.append(mos)
                for terminal, label in DIFFUSIONS.items():
                    diffusion = f"{label} {mos.local[terminal]} of {mos.name}"
                    if kind == "n":
                        add(mos.nets["b"], mos.nets[terminal],
                            f"n+ {diffusion} to body {mos.local['b']}", mos.place)
                    else:
                        add(mos.nets[terminal], mos.nets["b"],
                            f"p+ {diffusion} to n-well {mos.local['b']}", mos.place)
                continue

            cell = cells.get(instance.model)
            if cell is None:
                raise StressError(f"{where}: {instance.model} is neither a subcircuit read "
                                  "here nor a kit device")
            if len(nets) != len(cell.ports):
                raise StressError(f"{where}: {len(nets)} nets for the {len(cell.ports)} ports "
                                  f"of {cell.name}")
            if cell.name in stack:
                raise StressError(f"{where}: {cell.name} contains itself")
            inner = path + (instance.name.lower(),)
            inner_mapping = dict(zip(cell.ports, nets))
            walk(cell.instances, inner_mapping, inner, stack + (cell.name,))

            if cell.name not in records:
                records[cell.name] = well_record(cell, wells, _has_mos(cell))
            for well in records[cell.name] or ():
                add(net_of(well["anode"].lower(), inner_mapping, inner),
                    net_of(well["cathode"].lower(), inner_mapping, inner),
                    well["name"], _place(inner))

    walk(top, {}, (), ())
    design.junctions = list(found.values())
    design.records = sorted(name for name, record in records.items() if record is not None)
    design.cells = sorted(records)
    return design


def _has_mos(cell):
    return any(instance.model.startswith(KIT) and _kit_kind(instance.model)
               for instance in cell.instances)


def well_record(cell, folder, required):
    """Well junctions of a cell from FOLDER/CELL.json, or None where there is none to read."""
    if folder is None:
        return None
    path = Path(folder) / f"{cell.written}.json"
    if not path.is_file():
        if required:
            raise StressError(f"{path}: no well record for {cell.name}, which holds MOS")
        return None
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StressError(f"{path}: cannot read the well record: {error}") from None

    if not isinstance(record, dict) or str(record.get("cell", "")).lower() != cell.name:
        raise StressError(f"{path}: not a well record of {cell.name}")
    wells = record.get("wells")
    if not isinstance(wells, list):
        raise StressError(f"{path}: no list of wells")
    for well in wells:
        if not isinstance(well, dict) or not all(
                isinstance(well.get(key), str) and well[key].strip()
                for key in ("kind", "anode", "cathode", "name")):
            raise StressError(f"{path}: a well needs kind, anode, cathode and name: {well!r}")
        for end in ("anode", "cathode"):
            net = well[end].lower()
            if net not in cell.nets and net not in GROUND:
                raise StressError(f"{path}: {well['name']}: {well[end]} is no net of {cell.name}")
    return wells


# waveforms

def named_waveforms(path, start=None, stop=None):
    """The waveforms of a wrdata file with v(...) names unwrapped, cut to start..stop."""
    waves = read_waveforms(path)
    columns = {}
    for name, values in waves.columns.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        net = match.group(1) if match else name
        if net in columns:
            raise StressError(f"{path}: {net} is written twice")
        columns[net] = values

    keep = np.ones(len(waves.time), dtype=bool)
    if start is not None:
        keep &= waves.time >= start
    if stop is not None:
        keep &= waves.time <= stop
    if not keep.any():
        raise StressError(f"{path}: no point between {start} and {stop} s")
    return Waveforms(waves.time[keep], {net: values[keep] for net, values in columns.items()})


def check_nets(waves, design):
    nets = {net for mos in design.transistors for net in mos.nets.values()}
    nets |= {net for junction in design.junctions for net in (junction.anode, junction.cathode)}
    missing = sorted(net for net in nets if net not in GROUND and net not in waves.columns)
    if missing:
        raise StressError(f"not in the waveforms: {', '.join(missing)}")


# figures

def worst_pair(waves, transistors):
    """The largest voltage between two terminals of any MOS."""
    def candidates():
        for mos in transistors:
            for first, second in itertools.combinations(TERMINALS, 2):
                values = np.abs(waves(mos.nets[first]) - waves(mos.nets[second]))
                yield values, mos.place, f"{mos.name} {first}-{second}"
    value, place, what, index = _greatest(candidates())
    return Worst(value, place, what, float(waves.time[index]))


def worst_forward(waves, junctions):
    """The largest forward bias of any junction, 0 when all stay reversed."""
    candidates = ((waves(junction.anode) - waves(junction.cathode), junction.place, junction.name)
                  for junction in junctions)
    value, place, what, index = _greatest(candidates)
    time = float(waves.time[index])
    if value <= 0:
        return Worst(0.0, place, None, time)
    return Worst(value, place, what, time)


def listing(design):
    lines = []
    for mos in design.transistors:
        nets = ", ".join(f"{terminal} {mos.nets[terminal]}" for terminal in TERMINALS)
        lines.append(f"{mos.kind}fet {mos.name} in {mos.place}: {nets}")
    for junction in design.junctions:
        lines.append(f"junction {junction.anode} to {junction.cathode}: {junction.name} "
                     f"in {junction.place}")
    return lines


def measure(deck, netlists, waves_path, wells=None, start=None, stop=None, prefix="",
            full=False):
    design = flatten(deck, netlists, wells)
    if not design.transistors:
        raise StressError(f"{deck}: no MOS under its top-level instances")
    if not design.junctions:
        raise StressError(f"{deck}: no junction between two different nets")
    waves = named_waveforms(waves_path, start, stop)
    check_nets(waves, design)

    if wells is None:
        records = "well records: none read, no --wells given"
    else:
        others = [cell for cell in design.cells if cell not in design.records]
        records = "; ".join(part for part in (", ".join(design.records),
                                               others and f"none for {', '.join(others)}")
                            if part)
        records = f"well records: {records or 'no cell read'}"
    lines = listing(design) if full else []
    lines.append(records)

    pair = worst_pair(waves, design.transistors)
    forward = worst_forward(waves, design.junctions)
    name = f"{prefix}_" if prefix else ""
    lines += [f"{name}devices = {len(design.transistors)}",
              f"{name}junctions = {len(design.junctions)}",
              f"{name}max_pair_v = {pair.value:.4f}",
              pair.line(f"{name}max_pair_v"),
              f"{name}max_forward_v = {forward.value:.4f}",
              forward.line(f"{name}max_forward_v")]
    return lines


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(1, f"stress: {message}\n")


def main(argv=None):
    parser = _Parser(prog="stress", description=__doc__.splitlines()[0])
    parser.add_argument("--deck", required=True, help="the ngspice deck of the run")
    parser.add_argument("--netlist", action="append", default=[],
                        help="a file of subcircuits, repeated as needed")
    parser.add_argument("--wells", help="folder of the CELL.json well records")
    parser.add_argument("--waves", required=True, help="wrdata file of the run, with names")
    parser.add_argument("--from", dest="start", type=float, help="window start, s")
    parser.add_argument("--to", dest="stop", type=float, help="window end, s")
    parser.add_argument("--prefix", default="", help="put before every figure name")
    parser.add_argument("--list", action="store_true",
                        help="print every MOS and junction before the figures")
    args = parser.parse_args(argv)

    try:
        print("\n".join(measure(args.deck, args.netlist, args.waves, args.wells, args.start,
                                args.stop, args.prefix, args.list)))
    except (StressError, SteadyError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
