"""Fall time of a node voltage through a level, from a wave that ngspice wrote with wrdata."""

import argparse
import math
import sys
from pathlib import Path


class WaveError(Exception):
    pass


def read_wave(path):
    """Times and values of a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: wave not found")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise WaveError(f"{path}:{number}: not a line of time and value: {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveError(f"{path}:{number}: not a finite number: {line!r}")
        if times and time <= times[-1]:
            raise WaveError(f"{path}:{number}: time {time:g} does not follow {times[-1]:g}")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise WaveError(f"{path}: {len(times)} points, a wave needs at least 2")
    return times, values


def fall_time(times, values, level):
    """Time of the first fall through level, by linear interpolation, or None if it never falls.

    A wave that starts at or below the level has no fall to measure and is refused."""
    if values[0] <= level:
        raise WaveError(f"the wave starts at {values[0]:g}, not above {level:g}")
    for index in range(1, len(times)):
        if values[index] <= level:
            before, after = values[index - 1], values[index]
            share = (before - level) / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise WaveError(f"{time:g} s lies outside the wave, {times[0]:g} to {times[-1]:g} s")
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise WaveError(f"{time:g} s not found in the wave")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spotbiaslib.checks.crossing")
    parser.add_argument("wave")
    parser.add_argument("--name", required=True, help="prefix of the printed figures")
    parser.add_argument("--level", type=float, required=True, help="V")
    parser.add_argument("--at", type=float, required=True, help="s, where the level is printed")
    arguments = parser.parse_args(argv)

    try:
        times, values = read_wave(arguments.wave)
        fall = fall_time(times, values, arguments.level)
        level = value_at(times, values, arguments.at)
        # a wave that ends at the time printed could pass a fall bound of that time unfallen
        if times[-1] <= arguments.at:
            raise WaveError(f"the wave ends at {times[-1]:g} s, it must run past "
                            f"{arguments.at:g} s")
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # a wave that never falls reports its whole window, which no bound on the fall time meets
    if fall is None:
        print(f"{arguments.name} stays above {arguments.level:g} V for the whole wave",
              file=sys.stderr)
        fall = times[-1]
    print(f"{arguments.name}_fall_us = {fall * 1e6:.6g}")
    print(f"{arguments.name}_{arguments.at * 1e6:g}us_mv = {level * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
