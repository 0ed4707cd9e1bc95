"""Figures of one flip study run: for each window the settle time against the chain testbench of
the same corner, and the device stress."""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from spotbiaslib.checks.steady import SteadyError, read_waveforms
from spotbiaslib.checks.stress import StressError, measure
from spotbiaslib.primitives.drawing import ParameterError
from spotbiaslib.study.cases import PLAN, case
from spotbiaslib.study.deck import STARTUP_WAVES, WAVES

# a window has settled once VOUT stays within this fraction of its final value
BAND = 0.10
REFERENCE = Path("build") / "flip" / "reference"
# the stage 3 and 4 gate has started to move once it is this far from its held level
GATE_MOVED = 0.01
# rows of the chain testbenches that give the final values
FINAL_ROWS = {("positive", False): "char_chain_vout_unloaded_pos",
              ("positive", True): "char_chain_vout_loaded_pos",
              ("negative", False): "char_chain_vout_unloaded_neg",
              ("negative", True): "char_chain_vout_unloaded_neg"}


class StudyError(Exception):
    pass


def reference(corner, folder=REFERENCE):
    """Final values of the chain testbenches at a corner, by row name."""
    path = Path(folder) / f"{corner}.csv"
    if not path.is_file():
        raise StudyError(f"{path} not found: run the chain testbenches of this corner first "
                         "(make flip-study does)")
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                if row["where"] == corner:
                    found[row["row"]] = float(row["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise StudyError(f"{path}: unreadable row {row} ({error})") from None
    missing = sorted(set(FINAL_ROWS.values()) - set(found))
    if missing:
        raise StudyError(f"{path} lacks {', '.join(missing)} at {corner}")
    return found


def settle_time(time, vout, edge, stop, final):
    """Time from edge until VOUT stays within BAND of final up to stop, or None."""
    inside = np.abs(vout - final) <= BAND * abs(final)
    window = (time >= edge) & (time <= stop)
    if not window.any():
        raise StudyError(f"no sample between {edge * 1e6:.3f} and {stop * 1e6:.3f} us")
    times, within = time[window], inside[window]
    if not within[-1]:
        return None
    outside = np.nonzero(~within)[0]
    if not len(outside):
        return 0.0
    return float(times[outside[-1] + 1] - edge)


def merged(chain, startup, target):
    """One wrdata file of both files of a run, which share their time points."""
    first, second = read_waveforms(chain), read_waveforms(startup)
    if len(first.time) != len(second.time) or np.any(first.time != second.time):
        raise StudyError(f"{chain} and {startup} do not share their time points")
    names = list(first.columns) + list(second.columns)
    data = np.column_stack([first.time] + [first.columns[name] for name in first.columns] +
                           [second.columns[name] for name in second.columns])
    np.savetxt(target, data, header=" ".join(["time"] + names), comments="", fmt="%.9e")
    return read_waveforms(target)


def figures(name, corner, folder, plan=PLAN, references=REFERENCE, wells=None):
    study = case(name)
    finals = reference(corner, references)
    folder = Path(folder)
    waves = merged(folder / WAVES, folder / STARTUP_WAVES, folder / "flip_all.txt")
    time, vout = waves.time, waves("vout")
    lines = [f"case {name}: {study.about}"]
    for window, begin, stop, mode, edge in study.windows(plan):
        final = finals[FINAL_ROWS[(mode, bool(study.load))]]
        lines.append(f"{window}: {mode} from {begin * 1e6:.1f} us to {stop * 1e6:.1f} us, "
                     f"final value {final:.4f} V from {FINAL_ROWS[(mode, bool(study.load))]}")
        if edge is not None:
            settle = settle_time(time, vout, edge, stop, final)
            if settle is None:
                lines += [f"{window}_settle_us = {(stop - edge) * 1e6:.2f}",
                          f"{window}_settled = 0"]
            else:
                lines += [f"{window}_settle_us = {settle * 1e6:.2f}", f"{window}_settled = 1"]
        end = time <= stop
        lines.append(f"{window}_vout_end_v = {float(vout[end][-1]):.4f}")
        # stages 3 and 4 start to change where their gate leaves the level it held
        inside = np.nonzero((time >= begin) & (time <= stop))[0]
        gate = waves("gate34")[inside]
        change = inside[np.abs(gate - gate[0]) > GATE_MOVED]
        if len(change):
            lines.append(f"{window}_stage34_change_us = {(time[change[0]] - begin) * 1e6:.2f}")
            lines.append(f"{window}_vout_at_change_v = {float(vout[change[0]]):.4f}")
        lines += measure(folder / "run.sp", [folder / "cells.spice"], folder / "flip_all.txt",
                         wells, begin, stop, prefix=window)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("case")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--reference", default=str(REFERENCE))
    parser.add_argument("--wells", default=str(Path("build") / "wells"))
    args = parser.parse_args(argv)
    if not args.folder or not args.corner:
        print("post: no run folder or corner (SIGNOFF_DIR, SIGNOFF_CORNER)", file=sys.stderr)
        return 2
    try:
        lines = figures(args.case, args.corner, args.folder, references=args.reference,
                        wells=args.wells)
    except (StudyError, SteadyError, StressError, ParameterError, KeyError, OSError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
