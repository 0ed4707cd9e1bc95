"""Discharge study: the discharge network of the sizing module, written into the extracted stage
and start-up cells, takes the chain from a settled output to zero.

    python -m spotbiaslib.study.discharge run CASE --corner C --cells CELLS --folder F
    python -m spotbiaslib.study.discharge all --cells CELLS [--jobs N]
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spotbiaslib.checks.steady import SteadyError, read_waveforms
from spotbiaslib.checks.stress import StressError, measure
from spotbiaslib.sizing import chain, discharge
from spotbiaslib.sizing.decks import library
from spotbiaslib.sizing.nodes import CHAIN_STAGES
from spotbiaslib.sizing.relations import C_LOAD, I_LOAD, SizingError, corners
from spotbiaslib.sizing.stage import BYPASS, STAGE
from spotbiaslib.sizing.startup import STARTUP
from spotbiaslib.study.deck import (CLOCKS, DRIVE_R, EDGE, STEP, _initial, instance_lines,
                                    stage_nets, startup_nets, top_nets)
from spotbiaslib.study.post import StudyError
from spotbiaslib.study import zero
from spotbiaslib.study.cold import GROUPS, plate_sources, settle_time
from spotbiaslib.study.sequencer import NEGATIVE, PERIOD, POSITIVE, Start

# wrdata wraps past about 34 vectors, so each group of nets has a file of its own
WAVES = "discharge_chain.txt"
ALL_WAVES = "discharge_all.txt"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
FOLDER = Path("build") / "discharge"
# front-end nodes whose line is static at VDD while the chain is settled, and their level over
# the well, about the swing of a front end
HIGH = ("kb2", "kp1", "kn1", "sb2", "ss1")
STATIC_HIGH = 1.2
# a stage step or VOUT within this of zero at the end of the window counts as discharged
RESIDUAL = 0.05


@dataclass(frozen=True)
class DischargePlan:
    """Counts of the bench in clock cycles, the key line ramps included."""
    settle: int = 30           # full swing from the predicted steady state
    ramp_down: int = 40
    zero: int = 2
    key_down: int = 3          # key lines ramp to zero swing before they change phase
    key_up: int = 20           # and back to full swing in phase
    vstart_delay: int = 15
    hold: int = 60             # from the close of the stage ties to the end of the window

    def close(self):
        """Cycle at which the stage ties' key lines change phase, a quarter cycle after an
        edge of the clock."""
        return self.settle + self.ramp_down + self.zero + 0.25

    def keys_start(self):
        """The key lines start to run with the ramp down, a quarter cycle into it."""
        return self.settle + 0.25

    def end(self):
        return self.close() + self.hold


PLAN = DischargePlan()

CASES = {"from_pos": (POSITIVE, 0.0), "from_pos_loaded": (POSITIVE, I_LOAD),
         "from_neg": (NEGATIVE, 0.0), "from_neg_loaded": (NEGATIVE, I_LOAD)}


# cells with the network written in

def _subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends(?: {name})?\s*$", text, re.S | re.M)
    if not match:
        raise StudyError(f"no subcircuit {name} in the extracted cells")
    return match


def with_network(cells):
    """Extracted cells with each stage's network and the start-up tie added; the key lines are
    global nets of the deck."""
    networks = {STAGE: discharge.stage_network(), BYPASS: discharge.stage_network(),
                STARTUP: discharge.startup_network()}
    for name, network in networks.items():
        match = _subckt(cells, name)
        block = match.group(0)
        body, ends = block.rsplit("\n", 1) if not block.endswith("\n") else \
            block.rstrip("\n").rsplit("\n", 1)
        for net in discharge.STAGE_INNER + discharge.STARTUP_INNER:
            if re.search(rf"(?<![\w.]){net}(?![\w.])", body):
                raise StudyError(f"{name} already has a net {net}")
        added = "\n".join(["* discharge network, from spotbiaslib.sizing.discharge",
                           *discharge.lines(network)])
        cells = cells[:match.start()] + f"{body}\n{added}\n{ends}" + cells[match.end():]
    return cells


# deck

def keys(mode, plan):
    """Phase (0 antiphase, 1 in phase) and swing of each key line pair, as pwl text."""
    close, vstart = plan.close(), plan.close() + plan.vstart_delay

    def phase(at):
        return f"0u 0 {at * PERIOD * 1e6:g}u 0 {(at * PERIOD + EDGE) * 1e6:g}u 1"

    def swing(at):
        return (f"0u 1 {(at - plan.key_down) * PERIOD * 1e6:g}u 1 {at * PERIOD * 1e6:g}u 0 "
                f"{(at + plan.key_up) * PERIOD * 1e6:g}u 1")
    keyed = "dkp" if mode == POSITIVE else "dkn"
    idle = "dkn" if mode == POSITIVE else "dkp"
    return {keyed: (phase(close), swing(close)), idle: ("0u 0", "0u 1"),
            "dks": (phase(vstart), swing(vstart))}


def key_sources(keyed, start):
    """Key line sources; keyed maps a line to (phase, swing) pwl text, and every line runs from
    start (s) on, static before."""
    lines = ["* key lines at VDD swing: static while the chain is settled, then B with the",
             "* clock and the others in antiphase while their ties are open",
             ".global " + " ".join(sorted(set(discharge.STAGE_LINES + discharge.STARTUP_LINES))),
             f"vkeys keys 0 pwl(0u 0 {start * 1e6:g}u 0 {(start + EDGE) * 1e6:g}u 1)",
             "bdkb dkb 0 v={vdd}*v(keys)*v(sq)",
             "bdkbb dkbb 0 v={vdd}*(1-v(keys)*v(sq))"]
    for line, (phase, level) in keyed.items():
        lines += [f"v{line}_phase {line}_phase 0 pwl({phase})",
                  f"v{line}_swing {line}_swing 0 pwl({level})",
                  f"b{line} {line} 0 v={{vdd}}*v({line}_swing)*(v({line}_phase)*v(sq)+"
                  f"(1-v({line}_phase))*(1-v(keys)*v(sq)))",
                  f"b{line}b {line}b 0 v={{vdd}}*v({line}_swing)*(v({line}_phase)*(1-v(sq))+"
                  f"(1-v({line}_phase))*v(keys)*v(sq))"]
    return lines


def chain_lines(mode, load, network=True):
    """Start-up cell, stages, load and the predicted steady state of mode at t = 0."""
    lines = [*instance_lines(), "", f"cload vout 0 {C_LOAD:g}"]
    if load:
        sink = "vout 0" if mode == POSITIVE else "0 vout"
        lines.append(f"iload {sink} {load:g}")
    levels = _initial(_Case(Start(mode)))
    levels.pop("gate34", None)
    for net in stage_net_names() if network else []:
        stage, inner = net.split(".")
        levels[net] = levels[f"{stage}.vn"] + (STATIC_HIGH if inner in HIGH else 0.0)
    for net in startup_net_names() if network else []:
        inner = net.split(".")[1]
        levels[net] = levels["xsu.pw"] + (STATIC_HIGH if inner in HIGH else 0.0)
    lines += ["", f"* start: predicted {mode} steady state, network nodes at their well"]
    names = sorted(levels)
    for first in range(0, len(names), 6):
        lines.append(".ic " + " ".join(f"v({net})={levels[net]:.4f}"
                                      for net in names[first:first + 6]))
    return lines


def control_lines(end, network=True):
    return [f".options method=gear maxstep={STEP:g}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {STEP:g} {end:g}",
            *[f"wrdata {name} " + " ".join(nets) for name, nets in wave_files(network)],
            ".endc", ".end"]


def deck(case, plan=PLAN, network=True):
    if case in FLIPS:
        return flip_deck(case, plan, network)
    if case not in CASES:
        raise StudyError(f"no discharge case {case!r}, known: {', '.join(CASES)}, "
                         f"{', '.join(FLIPS)}")
    mode, load = CASES[case]
    ramp_start, ramp_end = plan.settle * PERIOD, (plan.settle + plan.ramp_down) * PERIOD
    swing = f"0u 1 {ramp_start * 1e6:g}u 1 {ramp_end * 1e6:g}u 0"
    stages_34 = 1 if mode == POSITIVE else 0
    units = {"positive": 1 if mode == NEGATIVE else 0, "negative": 1 if mode == POSITIVE else 0}
    park = 1 if mode == NEGATIVE else 0
    lines = [f"Discharge study, {case}: the chain from the settled {mode} output to zero",
             "* written by python3 -m spotbiaslib.study.discharge; the sources stand in for the "
             "driver",
             "",
             "vss vss 0 0",
             f"vsq sq 0 pulse(0 1 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
             f"vswing swing 0 pwl({swing})",
             "",
             "* plates: stages 3 and 4 stopped in negative mode, the idle unit parked",
             "bfp12 fp12_drive 0 v={vdrv}*v(swing)*v(sq)",
             "bfn12 fn12_drive 0 v={vdrv}*v(swing)*(1-v(sq))",
             f"bfp34 fp34_drive 0 v={{vdrv}}*v(swing)*v(sq)*{stages_34}",
             f"bfn34 fn34_drive 0 v={{vdrv}}*v(swing)*(1-v(sq))*{stages_34}",
             f"bfpp fpp_drive 0 v={{vdrv}}*v(swing)*v(sq)*{units['positive']}",
             f"bfnp fnp_drive 0 v={{vdrv}}*v(swing)*(1-v(sq))*{units['positive']}",
             f"bfpn fpn_drive 0 v={{vdrv}}*({park}+v(swing)*{units['negative']}*(v(sq)-{park}))",
             f"bfnn fnn_drive 0 v={{vdrv}}*({park}+v(swing)*{units['negative']}*"
             f"(1-v(sq)-{park}))",
             *[f"r{net} {net}_drive {net} {DRIVE_R:g}" for net in CLOCKS],
             "",
             *key_sources(keys(mode, plan), plan.keys_start() * PERIOD),
             "",
             *chain_lines(mode, load, network),
             "",
             *control_lines(plan.end() * PERIOD, network)]
    return "\n".join(lines) + "\n"


# whole flips through zero, on the envelopes of the cycle model

FLIPS = {"flip_to_neg": POSITIVE, "flip_to_pos": NEGATIVE}
# the VPOL edge, after the settle with static key lines, and the window after it, in cycles
FLIP_EDGE = 30
FLIP_WINDOW = 400
TIE_LINES = {"positive": "dkp", "negative": "dkn", "vstart": "dks"}


def key_shape(envelope, plan=PLAN):
    """Phase and swing pwl text of a key line from a tie envelope (0 open, 1 closed). A close
    takes its edge at zero swing, the swing ramped down key_down cycles before it and up over
    key_up cycles after it. An open is a plain edge."""
    changes = [(time, level) for (time, level), (_, before)
               in zip(envelope.points[1:], envelope.points) if level != before]
    if any(level not in (0, 1) for _, level in envelope.points):
        raise StudyError(f"a tie envelope steps between 0 and 1, not {envelope.points}")
    phase, swing = [(0.0, float(envelope.points[0][1]))], [(0.0, 1.0)]
    for time, level in changes:
        time = float(time)
        phase += [(time, 1.0 - level), (time + EDGE / PERIOD, float(level))]
        if level == 1:
            # a close inside the ramp of the close before ramps down from where that one is
            start = time - plan.key_down
            if start < swing[-1][0]:
                (t0, v0), (t1, v1) = swing[-2], swing[-1]
                here = v0 + (v1 - v0) * (max(start, t0) - t0) / (t1 - t0)
                swing = swing[:-1] + [(max(start, t0), here)]
            else:
                swing.append((start, 1.0))
            swing += [(time, 0.0), (time + plan.key_up, 1.0)]

    def text(points):
        return " ".join(f"{time * PERIOD * 1e6:.6g}u {level:g}" for time, level in points)
    return text(phase), text(swing)


def flip_deck(case, plan=PLAN, network=True):
    start = FLIPS[case]
    end = (FLIP_EDGE + FLIP_WINDOW) * PERIOD
    vpol = [(0.0, start == POSITIVE), (FLIP_EDGE * PERIOD, start != POSITIVE)]
    schedule = zero.run(vpol, end, start=start)
    envelopes = schedule.envelopes()
    target = NEGATIVE if start == POSITIVE else POSITIVE
    lines = [f"Discharge study, {case}: a flip through zero from the settled {start} output",
             "* written by python3 -m spotbiaslib.study.discharge; the sources follow the "
             "envelopes of spotbiaslib.study.zero in place of the driver",
             "",
             "vss vss 0 0",
             f"vsq sq 0 pulse(0 1 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"]
    lines += plate_sources({name: (envelopes[f"swing_{name}"].pwl(),
                                   envelopes[f"idle_{name}"].pwl()) for name in GROUPS})
    keyed = {line: key_shape(envelopes[f"ties_{key}"], plan) for key, line in TIE_LINES.items()}
    accepted = schedule.flips[0][1] if schedule.flips else FLIP_EDGE * PERIOD
    lines += ["", *key_sources(keyed, accepted), "", *chain_lines(start, 0.0, network), "",
              f"* flip to {target}: VPOL edge at {FLIP_EDGE * PERIOD * 1e6:g} us",
              *[f"* {time * 1e6:9.3f} us  {text}" for time, text in schedule.actions],
              "", *control_lines(end, network)]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class _Case:
    start: Start


def wave_files(network=True):
    """(file, nets) of every wrdata file of a run, with or without the network's nets."""
    files = [(WAVES, [net for net in top_nets() if net not in CLOCKS] + stage_nets()),
             ("discharge_startup.txt",
              startup_nets() + (startup_net_names() if network else []))]
    if network:
        files += [(f"discharge_stage{stage}.txt",
                   [f"xs{stage}.{net}" for net in discharge.STAGE_INNER])
                  for stage in range(1, CHAIN_STAGES + 1)]
    return files


def merge_waves(folder, network=True):
    """One wrdata file of every file of a run, which share their time points."""
    folder = Path(folder)
    first, names, columns = None, [], []
    for name, _ in wave_files(network):
        waves = read_waveforms(folder / name)
        if first is None:
            first = waves.time
        elif len(waves.time) != len(first) or np.any(waves.time != first):
            raise StudyError(f"{folder / name} does not share the time points of {WAVES}")
        names += list(waves.columns)
        columns += [waves.columns[net] for net in waves.columns]
    np.savetxt(folder / ALL_WAVES, np.column_stack([first] + columns),
               header=" ".join(["time"] + names), comments="", fmt="%.9e")
    return read_waveforms(folder / ALL_WAVES)


def stage_net_names():
    return [f"xs{stage}.{net}" for stage in range(1, CHAIN_STAGES + 1)
            for net in discharge.STAGE_INNER]


def startup_net_names():
    return [f"xsu.{net}" for net in discharge.STARTUP_INNER]


def header(corner):
    return [f".lib {library()} {corner.process}", f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g} vdrv={corner.vdrv:g}", ".include cells.spice"]


def corner_named(name):
    for corner in corners():
        if corner.name == name:
            return corner
    raise StudyError(f"no corner {name!r} in the kit-and-corner file")


# figures

def figures(case, folder, plan=PLAN, wells=Path("build") / "wells", network=True):
    """Pair and forward bias from the start of the ramp down (a discharge) or the VPOL edge (a
    flip), the residual steps of a discharge and the settle time of a flip."""
    folder = Path(folder)
    waves = merge_waves(folder, network)
    time = waves.time
    flip = case in FLIPS
    end = (FLIP_EDGE + FLIP_WINDOW) * PERIOD if flip else plan.end() * PERIOD
    if time[-1] < end * 0.999:
        raise StudyError(f"{case}: the run ends at {time[-1] * 1e6:.1f} us, before the window")
    start = (FLIP_EDGE if flip else plan.settle) * PERIOD
    if flip:
        window = time >= start
        settle = settle_time(time[window], waves("vout")[window])
        lines = [f"{case}: flip through zero from {FLIPS[case]} over {time[-1] * 1e6:.1f} us",
                 f"vout_end_v = {float(waves('vout')[-1]):.4f}",
                 f"settle_us = {settle * 1e6:.2f}"]
    else:
        residual = residuals(waves)
        close = plan.close() * PERIOD
        vout = np.abs(waves("vout"))
        after = (time >= close) & (vout <= RESIDUAL)
        zero_time = f"{(time[after][0] - close) * 1e6:.2f}" if after.any() else "none"
        lines = [f"{case}: discharge from {CASES[case][0]} over {time[-1] * 1e6:.1f} us",
                 f"residual_v = {max(residual.values()):.4f}",
                 "residual_steps = " + " ".join(f"{name}={value:.4f}"
                                                for name, value in residual.items()),
                 f"vout_zero_us = {zero_time}"]
    lines += measure(folder / "run.sp", [folder / "cells.spice"], folder / ALL_WAVES, wells,
                     start=start)
    # the settled state with the key lines static, after the first third of the settle
    lines += measure(folder / "run.sp", [folder / "cells.spice"], folder / ALL_WAVES, wells,
                     start=start / 3, stop=start, prefix="settled")[-4:]
    return lines


def residuals(waves):
    """|VOUT| and the |vout - vin| of each stage at the end of a run."""
    found = {"vout": abs(float(waves("vout")[-1]))}
    for stage in range(1, CHAIN_STAGES + 1):
        nets = chain.connections(stage)
        low = 0.0 if nets["vin"] == "VSS" else float(waves(nets["vin"])[-1])
        found[f"step{stage}"] = abs(float(waves(nets["vout"])[-1]) - low)
    return found


def run(case, corner, cells, folder, plan=PLAN, network=True):
    """One case at a corner in folder. Without the network the same deck runs on the cells
    as extracted, which tells what the ramps do on their own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(case, plan, network)
    title, body = text.split("\n", 1)
    (folder / "run.sp").write_text("\n".join([title, *header(corner_named(corner)), body]))
    cells_text = Path(cells).read_text()
    (folder / "cells.spice").write_text(with_network(cells_text) if network else cells_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / WAVES).is_file():
        raise StudyError(f"ngspice failed on {folder / 'run.sp'} (exit {done.returncode})")
    return figures(case, folder, plan, network=network)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("run")
    one.add_argument("case")
    one.add_argument("--corner", default="tt")
    one.add_argument("--cells", required=True)
    one.add_argument("--folder")
    one.add_argument("--without-network", action="store_true",
                     help="the same deck on the cells as extracted")
    every = sub.add_parser("all")
    every.add_argument("--cells", required=True)
    every.add_argument("--corners", default="tt,ss_cold,ff_hot")
    every.add_argument("--jobs", type=int, default=2)
    every.add_argument("--table", help="also write the figures as a reStructuredText table")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            folder = args.folder or FOLDER / f"{args.case}_{args.corner}"
            print("\n".join(run(args.case, args.corner, args.cells, folder,
                                 network=not args.without_network)))
            return 0
        jobs = [(case, corner) for corner in args.corners.split(",")
                for case in list(CASES) + list(FLIPS)]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(
                lambda job: (job, _safe_run(job, args.cells)), jobs))
        failed = 0
        for (case, corner), lines in results:
            print(f"== {case} {corner}")
            print("\n".join(lines))
            failed += lines[0].startswith("error")
        print("\n".join(table(results)))
        if args.table:
            Path(args.table).write_text(rst_table(results, args.cells))
        return 1 if failed else 0
    except (StudyError, StressError, SteadyError, SizingError, OSError) as error:
        print(f"discharge: {error}", file=sys.stderr)
        return 1


FIGURES = ("settled_max_pair_v", "settled_max_forward_v", "max_pair_v", "max_forward_v",
           "residual_v", "vout_zero_us", "vout_end_v", "settle_us")


def found_figures(lines):
    """Figures of a run by name; a figure that the case does not make is '-', and every figure
    of a run that failed is 'error'."""
    if not lines or lines[0].startswith("error"):
        return {name: "error" for name in FIGURES}
    found = dict(line.split(" = ", 1) for line in lines if " = " in line)
    return {name: found.get(name, "-") for name in FIGURES}


def table(results):
    """One line of the main figures for each case and corner."""
    rows = ["| case | corner | " + " | ".join(FIGURES) + " |",
            "|---|---|" + "---|" * len(FIGURES)]
    for (case, corner), lines in results:
        found = found_figures(lines)
        rows.append(f"| {case} | {corner} | " + " | ".join(found[name] for name in FIGURES) + " |")
    return rows


def rst_table(results, cells):
    """The figures of every case as a list-table, with the run that made them."""
    lines = [".. written by python -m spotbiaslib.study.discharge all (make discharge-study)",
             f".. from the cells of {cells}", "",
             ".. list-table:: Discharge study, network at schematic level on the extracted cells",
             "   :header-rows: 1", "",
             "   * - Case", "     - Corner", "     - Settled, largest pair (V)",
             "     - Settled, largest forward bias (V)", "     - Largest pair (V)",
             "     - Largest forward bias (V)", "     - Residual (V)",
             "     - VOUT within 50 mV after (us)", "     - VOUT at the end (V)",
             "     - Settle from the VPOL edge (us)"]
    for (case, corner), found in results:
        figures_found = found_figures(found)
        lines += [f"   * - {case}", f"     - {corner}"]
        lines += [f"     - {figures_found[name]}" for name in FIGURES]
    return "\n".join(lines) + "\n"


def _safe_run(job, cells):
    case, corner = job
    try:
        return run(case, corner, cells, FOLDER / f"{case}_{corner}")
    except (StudyError, StressError, SteadyError, SizingError, OSError) as error:
        return [f"error: {error}"]


if __name__ == "__main__":
    sys.exit(main())
