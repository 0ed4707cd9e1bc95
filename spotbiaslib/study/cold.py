"""Cold start testbenches: the start-up cell and four stages into 10 pF from a discharged chain,
clocked from bench sources that follow the cold start sequence of the driver.

    python -m spotbiaslib.study.cold write FOLDER     writes cold_pos.sp and cold_neg.sp
    python -m spotbiaslib.study.cold post NAME        figures of a run, in $SIGNOFF_DIR
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spotbiaslib.checks.steady import SteadyError
from spotbiaslib.checks.stress import StressError, measure
from spotbiaslib.sizing.relations import C_LOAD
from spotbiaslib.study.deck import (CLOCKS, DRIVE_R, EDGE, STEP, instance_lines, stage_nets,
                                    startup_nets, top_nets)
from spotbiaslib.study.post import BAND, StudyError, merged
from spotbiaslib.study.sequencer import NEGATIVE, PERIOD, POSITIVE

WAVES = "cold.txt"
STARTUP_WAVES = "cold_startup.txt"
ALL_WAVES = "cold_all.txt"


@dataclass(frozen=True)
class ColdPlan:
    """Counts of the cold start, in oscillator cycles."""
    unit_ramp: int = 40        # the start-up unit of the mode ramps its swing
    lead: int = 20             # and runs this long before the stages start
    ramp: int = 150            # swing ramp of stages 1 and 2
    lead_34: int = 20          # stages 3 and 4 start their ramp this much earlier, positive only
    park_ramp: int = 20        # the parked negative unit's plates rise to VDRV, negative only
    idle_12_negative: float = 0.7   # plate level of stages 1 and 2 before a negative ramp
    window: int = 360


PLAN = ColdPlan()

# plate groups: the deck's clock nets (plate, complement) of each
GROUPS = {"12": ("fp12", "fn12"), "34": ("fp34", "fn34"), "positive_unit": ("fpp", "fnp"),
          "negative_unit": ("fpn", "fnn")}


@dataclass(frozen=True)
class Envelope:
    """A piecewise-linear level (0 to 1) that holds between its points, times in cycles."""
    points: tuple

    def pwl(self):
        if not self.points or self.points[0][0] != 0:
            raise StudyError(f"an envelope starts at cycle 0, not {self.points[:1]}")
        last = None
        for time, level in self.points:
            if last is not None and time < last:
                raise StudyError(f"envelope points out of order: {self.points}")
            if not 0 <= level <= 1:
                raise StudyError(f"envelope level {level} outside 0 to 1")
            last = time
        return " ".join(f"{time * PERIOD * 1e6:g}u {level:g}" for time, level in self.points)


def ramp(start, length):
    return Envelope(((0, 0.0), (start, 0.0), (start + length, 1.0)))


def constant(level):
    return Envelope(((0, float(level)),))


def schedule(mode, plan=PLAN):
    """(swing, idle) envelopes of each plate group. The swing of a group moves between its
    idle level and the full swing: each plate is at VDRV*(idle + swing*(phase - idle)), so a
    group idles on the side of the rail that stays put and its x nodes start inside its rails."""
    start = plan.unit_ramp + plan.lead
    if mode == POSITIVE:
        return {"negative_unit": (ramp(0, plan.unit_ramp), constant(1)),
                "positive_unit": (constant(0), constant(0)),
                "34": (ramp(start - plan.lead_34, plan.ramp), constant(0)),
                "12": (ramp(start, plan.ramp), constant(0))}
    if mode == NEGATIVE:
        park = Envelope(((0, 0.0), (start, 0.0), (start + plan.park_ramp, 1.0)))
        return {"positive_unit": (ramp(0, plan.unit_ramp), constant(0)),
                "negative_unit": (constant(0), park),
                "34": (constant(0), constant(0)),
                "12": (ramp(start, plan.ramp), constant(plan.idle_12_negative))}
    raise StudyError(f"no mode {mode!r}, known: {POSITIVE}, {NEGATIVE}")


def plate_sources(envelopes):
    """Swing and idle sources of each plate group (pwl text by group) and its plates through
    the driver's output resistance."""
    lines = []
    for name, (swing, idle) in envelopes.items():
        lines.append(f"vswing_{name} swing_{name} 0 pwl({swing})")
        lines.append(f"vidle_{name} idle_{name} 0 pwl({idle})")
    lines += ["", "* plates through the driver's output resistance"]
    for name, (plate, complement) in GROUPS.items():
        for net, phase in ((plate, "v(sq)"), (complement, "(1-v(sq))")):
            lines.append(f"b{net} {net}_drive 0 v={{vdrv}}*(v(idle_{name})+v(swing_{name})*"
                         f"({phase}-v(idle_{name})))")
            lines.append(f"r{net} {net}_drive {net} {DRIVE_R:g}")
    return lines


def initial_levels():
    """Every net at 0 V but the plates, which the operating point puts at their idle level."""
    return {net: 0.0 for net in top_nets() + stage_nets() + startup_nets()
            if net not in CLOCKS and net != "vss"}


def deck(mode, plan=PLAN):
    groups = schedule(mode, plan)
    title = {POSITIVE: "positive, VPOL high", NEGATIVE: "negative, VPOL low"}[mode]
    lines = [f"Cold start {title}: the start-up cell and four stages into 10 pF from a "
             "discharged chain",
             "* written by python3 -m spotbiaslib.study.cold write; the sources stand in for the "
             "driver",
             "",
             "vss vss 0 0",
             f"vsq sq 0 pulse(0 1 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
             ""]
    lines += plate_sources({name: (swing.pwl(), idle.pwl())
                            for name, (swing, idle) in groups.items()})
    lines += ["", *instance_lines()]
    lines += ["", f"cload vout 0 {C_LOAD:g}", "", "* start: discharged, plates at their idle level"]
    levels = initial_levels()
    names = sorted(levels)
    for first in range(0, len(names), 6):
        lines.append(".ic " + " ".join(f"v({net})={levels[net]:g}"
                                      for net in names[first:first + 6]))
    # trapezoidal integration, and steps above 5 ns, stall when a unit starts
    chain_written = [net for net in top_nets() if net not in CLOCKS] + stage_nets()
    lines += ["",
              f".options method=gear maxstep={STEP:g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {STEP:g} {plan.window * PERIOD:g}",
              # wrdata wraps past about 34 vectors, so the start-up cell has a file of its own
              f"wrdata {WAVES} " + " ".join(chain_written),
              f"wrdata {STARTUP_WAVES} " + " ".join(startup_nets()),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"cold_pos": POSITIVE, "cold_neg": NEGATIVE}


def write(folder, plan=PLAN):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, mode in DECKS.items():
        (folder / f"{name}.sp").write_text(deck(mode, plan))
        print(folder / f"{name}.sp")


# figures

def settle_time(time, vout, band=BAND):
    """Time until VOUT stays within band of its value at the end of the window. A printed
    figure only; the rows hold the end value itself."""
    if len(time) < 2 or len(time) != len(vout):
        raise StudyError("a settle time needs at least two samples of time and VOUT")
    final = vout[-1]
    if final == 0:
        raise StudyError("VOUT ends at 0 V, so it has no band to settle in")
    outside = np.nonzero(np.abs(vout - final) > band * abs(final))[0]
    if not len(outside):
        return 0.0
    return float(time[outside[-1] + 1] - time[0])


def figures(name, folder, wells):
    if name not in DECKS:
        raise StudyError(f"no cold start bench {name!r}, known: {', '.join(DECKS)}")
    folder = Path(folder)
    waves = merged(folder / WAVES, folder / STARTUP_WAVES, folder / ALL_WAVES)
    time, vout = waves.time, waves("vout")
    lines = [f"{name}: {DECKS[name]} cold start over {time[-1] * 1e6:.1f} us",
             f"vout_end_v = {float(vout[-1]):.4f}",
             f"settle_us = {settle_time(time, vout) * 1e6:.2f}"]
    lines += measure(folder / "run.sp", [folder / "cells.spice"], folder / ALL_WAVES, wells)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    writer = sub.add_parser("write")
    writer.add_argument("folder")
    post = sub.add_parser("post")
    post.add_argument("name")
    post.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    post.add_argument("--wells", default=str(Path("build") / "wells"))
    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            write(args.folder)
            return 0
        if not args.folder:
            print("cold: no run folder (SIGNOFF_DIR)", file=sys.stderr)
            return 2
        print("\n".join(figures(args.name, args.folder, args.wells)))
    except (StudyError, StressError, SteadyError, OSError) as error:
        print(f"cold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
