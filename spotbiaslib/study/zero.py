"""Cycle model of the flip sequence through a discharged chain, written as the envelopes that
bench sources follow in place of the driver.

Every flip ramps the running plate groups down, ties the stages of the old polarity to ground,
then runs the cold start of the new mode. A deglitched VPOL edge or a brown-out restarts the
sequence from wherever the chain is, so no count has to run out first."""

from bisect import bisect_left
from dataclasses import dataclass, field, fields
from fractions import Fraction
from math import ceil, isfinite
from numbers import Real

from spotbiaslib.study.cold import GROUPS, ColdPlan
from spotbiaslib.study.cold import PLAN as COLD_PLAN
from spotbiaslib.study.cold import schedule as cold_schedule
from spotbiaslib.study.sequencer import NEGATIVE, PERIOD, POSITIVE, SequenceError

RESET = "reset"
KEYS = ("positive", "negative", "vstart")


@dataclass(frozen=True)
class ZeroPlan:
    """Counts of the flip through zero, in oscillator cycles."""
    deglitch: int = 4          # VPOL must hold a level this many whole cycles
    ramp_down: int = 40        # full swing to zero, and the rate of every partial ramp
    zero: int = 2
    discharge: int = 35        # tie key of the held mode closed
    vstart_delay: int = 15     # VSTART tie closes this long after the stage ties
    idle_delay: int = 20       # plates move to the new idle levels once the ties are on
    idle_ramp: int = 10        # at this many cycles for the whole swing
    key_lead: int = 3          # after a release the key lines run this long before a close
    cold_start: ColdPlan = COLD_PLAN

    def check(self):
        counts = [(item.name, getattr(self, item.name)) for item in fields(self)
                  if item.name != "cold_start"]
        counts += [(f"cold_start.{name}", getattr(self.cold_start, name))
                   for name in ("unit_ramp", "lead", "ramp", "lead_34", "park_ramp")]
        for name, value in counts:
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise SequenceError(f"{name} = {value!r}: a count is a whole number of cycles")
        for name in ("ramp_down", "cold_start.unit_ramp", "cold_start.ramp",
                     "cold_start.park_ramp"):
            if dict(counts)[name] == 0:
                raise SequenceError(f"{name} = 0: a swing ramp of 0 cycles is a full-swing step")
        if self.deglitch == 0:
            raise SequenceError("deglitch = 0: VPOL must hold a level for at least a cycle")
        if self.idle_delay + self.idle_ramp > self.discharge:
            raise SequenceError(f"idle_delay + idle_ramp = {self.idle_delay + self.idle_ramp} "
                                f"ends after the discharge of {self.discharge} cycles")
        if self.vstart_delay >= self.discharge:
            raise SequenceError(f"vstart_delay = {self.vstart_delay} is not inside the "
                                f"discharge of {self.discharge} cycles, so VSTART is never tied")
        cold = self.cold_start
        if cold.lead_34 > cold.unit_ramp + cold.lead:
            raise SequenceError(f"cold_start.lead_34 = {cold.lead_34} starts stages 3 and 4 "
                                "before the tie opens")
        if not 0 <= cold.idle_12_negative <= 1:
            raise SequenceError(f"cold_start.idle_12_negative = {cold.idle_12_negative} is "
                                "outside 0 to 1")
        return self


PLAN = ZeroPlan()


def exact(value):
    return Fraction(value).limit_denominator(10**6)


class Envelope:
    """A piecewise-linear level from 0 to 1 over time in cycles. Two points at one time are a
    step, and the level at that time is the later one."""

    def __init__(self, level=0):
        self.points = [(Fraction(0), exact(level))]

    def at(self, time):
        for index, (end, level) in enumerate(self.points):
            if end > time:
                if index == 0:
                    return self.points[0][1]
                start, first = self.points[index - 1]
                return first + (level - first) * (time - start) / (end - start)
        return self.points[-1][1]

    def cut(self, time):
        """Drops whatever was planned after time and holds the level reached there."""
        level = self.at(time)
        self.points = [point for point in self.points if point[0] <= time]
        if self.points[-1][0] < time:
            self.points.append((Fraction(time), level))

    def add(self, time, level):
        point = (Fraction(time), exact(level))
        if not self.points or point != self.points[-1]:
            self.points.append(point)

    def set(self, time, level):
        """A step at time. A second step at the same time replaces the first."""
        self.cut(time)
        while len(self.points) > 1 and self.points[-2][0] == time:
            self.points.pop()
        if time == 0:
            self.points = []
        self.add(time, level)

    def ramp(self, time, level, full):
        """From the level at time to level at the rate of full cycles for the whole swing.
        Returns the time the ramp ends."""
        self.cut(time)
        here = self.points[-1][1]
        end = time + abs(exact(level) - here) * full
        self.add(end, level)
        return end

    def follow(self, time, points):
        self.cut(time)
        for offset, level in points:
            self.add(time + offset, level)

    def pwl(self):
        words, last = [], None
        for time, level in self.points:
            if not 0 <= level <= 1:
                raise SequenceError(f"envelope level {float(level):g} outside 0 to 1")
            picoseconds = round(time * PERIOD * 1e12)
            # ngspice wants the times to rise, so the second point of a step goes 1 ps later
            if last is not None and picoseconds <= last:
                picoseconds = last + 1
            words.append(f"{picoseconds / 1e6:.6f}u {float(level):.6g}")
            last = picoseconds
        return " ".join(words)


@dataclass
class Schedule:
    """Swing and idle envelopes of each plate group and the three tie keys (1 = closed), with
    what the sequencer did. Envelope times are in cycles, actions and flips in seconds."""
    swing: dict
    idle: dict
    ties: dict
    actions: list = field(default_factory=list)
    flips: list = field(default_factory=list)        # (VPOL edge, accepted, new mode)

    def envelopes(self):
        found = {}
        for group in GROUPS:
            found[f"swing_{group}"] = self.swing[group]
            found[f"idle_{group}"] = self.idle[group]
        for key in KEYS:
            found[f"ties_{key}"] = self.ties[key]
        return found


# inputs

def cycles(time, what):
    if isinstance(time, bool) or not isinstance(time, Real) or not isfinite(time):
        raise SequenceError(f"{what} = {time!r} is not a time in seconds")
    if time < 0:
        raise SequenceError(f"{what} = {time!r} s is before the start at 0")
    # kept to 1 ps, so that a time written as a float falls on its cycle
    return Fraction(round(time / PERIOD * 10**6), 10**6)


def read_vpol(vpol):
    """(cycles, level, seconds) at each change of VPOL."""
    changes, last = [], None
    for point in vpol:
        try:
            time, level = point
        except (TypeError, ValueError):
            raise SequenceError(f"VPOL point {point!r} is not (time, level)") from None
        if not isinstance(level, bool):
            raise SequenceError(f"VPOL level {level!r} at {time!r} s is not True or False")
        at = cycles(time, "VPOL time")
        if last is not None and at <= last:
            raise SequenceError(f"VPOL times must rise, {time!r} s comes after a later one or "
                                "repeats it")
        if last is None and at != 0:
            raise SequenceError(f"VPOL starts at {time!r} s, so it has no level at 0")
        if not changes or level != changes[-1][1]:
            changes.append((at, level, time))
        last = at
    if not changes:
        raise SequenceError("VPOL has no points")
    return changes


def read_brownouts(brownouts):
    """(start, release) in cycles, in time order."""
    found = []
    for point in brownouts:
        try:
            start, length = point
        except (TypeError, ValueError):
            raise SequenceError(f"brown-out {point!r} is not (start, length)") from None
        first = cycles(start, "brown-out start")
        if isinstance(length, bool) or not isinstance(length, Real) or not length > 0:
            raise SequenceError(f"brown-out at {start!r} s lasts {length!r} s, so it ends "
                                "before it starts")
        found.append((first, first + cycles(length, "brown-out length"), start))
    found.sort()
    for (_, release, start), (following, _, later) in zip(found, found[1:]):
        if following < release:
            raise SequenceError(f"brown-outs at {start!r} s and {later!r} s overlap")
    return [(start, release) for start, release, _ in found]


# sequencer

class ZeroSequencer:
    """Flips through zero, reversals, brown-outs and resets from a VPOL waveform.

    A VPOL level counts at the end of a cycle once it has held over the last deglitch cycles,
    all of them after the last release. An accepted edge counts in the phase that ran through
    that cycle, so an edge in the cycle that closes the ties still reverses the ramp."""

    def __init__(self, plan=PLAN):
        self.plan = plan.check()

    def run(self, vpol, end, start=RESET, brownouts=()):
        changes = read_vpol(vpol)
        last = cycles(end, "end")
        if last <= 0:
            raise SequenceError(f"the run ends at {end!r} s, which is not after its start")
        outages = read_brownouts(brownouts)
        if start not in (POSITIVE, NEGATIVE, RESET):
            raise SequenceError(f"no start state {start!r}, known: {POSITIVE}, {NEGATIVE}, "
                                f"{RESET}")
        self._changes = changes
        self._times = [change[0] for change in changes]
        if start == RESET:
            self.schedule = self._blank()
            self._log(0, "reset: chain state unknown")
            self._release(0, None)
        else:
            self._settle(start)

        cycle = 0
        while True:
            cycle += 1
            if outages and outages[0][0] <= min(cycle, last):
                dip, release = outages.pop(0)
                self._brownout(dip)
                restart = ceil(release)
                while outages and outages[0][0] <= restart:
                    dip, release = outages.pop(0)
                    self._log(dip, "brown-out again before the restart")
                    restart = ceil(release)
                if restart > last:
                    break
                cycle = restart
                self._release(cycle, self.held)
                continue
            if cycle > last:
                break
            mode = self._sample(cycle)
            if mode is not None:
                self._edge(cycle, mode)
            self._advance(cycle)
        return self.schedule

    def _blank(self):
        return Schedule({group: Envelope() for group in GROUPS},
                        {group: Envelope() for group in GROUPS},
                        {key: Envelope() for key in KEYS})

    def _log(self, time, text):
        self.schedule.actions.append((float(time) * PERIOD, text))

    def _steady_levels(self, mode):
        """(swing, idle) of each group once the cold start of a mode has finished."""
        return {group: (swing.points[-1][1], idle.points[-1][1])
                for group, (swing, idle) in cold_schedule(mode, self.plan.cold_start).items()}

    def _settle(self, mode):
        self.schedule = self._blank()
        for group, (swing, idle) in self._steady_levels(mode).items():
            self.schedule.swing[group] = Envelope(swing)
            self.schedule.idle[group] = Envelope(idle)
        self.held = self.target = self.level = mode
        self.release = 0
        self.phase, self.phase_end = "steady", None
        self._log(0, f"settled {mode}")

    # VPOL

    def _sample(self, cycle):
        """The mode a newly accepted VPOL level asks for, else None."""
        at, level, edge = self._changes[bisect_left(self._times, cycle) - 1]
        if cycle - max(at, self.release) < self.plan.deglitch:
            return None
        mode = POSITIVE if level else NEGATIVE
        if mode == self.level:
            return None
        before, self.level = self.level, mode
        if before is None:
            self._log(cycle, f"VPOL {'high' if level else 'low'} after the release")
        else:
            self.schedule.flips.append((edge, float(cycle) * PERIOD, mode))
            self._log(cycle, f"VPOL {'high' if level else 'low'} accepted, edge at "
                      f"{edge * 1e6:g} us")
        return mode

    def _edge(self, cycle, mode):
        if self.phase == "discharge":
            if self.target is not None:
                self._log(cycle, f"target {mode}, the discharge runs on")
            self.target = mode
            self._cold_idle(cycle, mode)
        elif self.phase in ("down", "zero"):
            self._reverse(cycle)
        else:
            self._ramp_down(cycle, mode)

    # phases

    def _advance(self, cycle):
        while True:
            phase, end = self.phase, self.phase_end
            if phase == "down" and end <= cycle:
                self._zero(end)
            elif phase == "zero" and end <= cycle:
                self._close(end, [self.held])
            elif phase == "discharge" and self.vstart_at is not None and self.vstart_at <= cycle:
                self.schedule.ties["vstart"].set(self.vstart_at, 1)
                self._log(self.vstart_at, "VSTART tie closed")
                self.vstart_at = None
            elif phase == "discharge" and end <= cycle and self.target is not None:
                self._open(cycle)
            elif phase in ("cold", "up") and end <= cycle:
                self.phase, self.phase_end = "steady", None
                self._log(end, f"{self.held} at full swing")
            else:
                return

    def _ramp_down(self, cycle, mode):
        ends = [cycle]
        for group in GROUPS:
            self.schedule.idle[group].cut(cycle)
            ends.append(self.schedule.swing[group].ramp(cycle, 0, self.plan.ramp_down))
        self.target, self.phase, self.phase_end = mode, "down", ceil(max(ends))
        self._log(cycle, f"ramp down from {self.held} over {self.phase_end - cycle} cycles, "
                  f"target {mode}")

    def _reverse(self, cycle):
        ends = [cycle]
        for group, (swing, idle) in self._steady_levels(self.held).items():
            ends.append(self.schedule.swing[group].ramp(cycle, swing, self.plan.ramp_down))
            ends.append(self.schedule.idle[group].ramp(cycle, idle, self.plan.ramp_down))
        self.target, self.phase, self.phase_end = self.held, "up", ceil(max(ends))
        self._log(cycle, f"reverse: back up to {self.held} over {self.phase_end - cycle} "
                  "cycles, no discharge")

    def _zero(self, cycle):
        self.phase, self.phase_end = "zero", cycle + self.plan.zero
        self._log(cycle, "swing at zero")

    def _close(self, cycle, keys):
        for key in keys:
            self.schedule.ties[key].set(cycle, 1)
        self.keys, self.held = keys, None
        self.phase, self.phase_end = "discharge", cycle + self.plan.discharge
        self.vstart_at = cycle + self.plan.vstart_delay
        self._log(cycle, f"{' and '.join(keys)} ties closed")
        if self.target is not None:
            self._cold_idle(cycle, self.target)

    def _cold_idle(self, cycle, mode):
        """Plates ramp to the idle levels of the mode's cold start while the ties hold the x
        nodes, so the chain leaves the discharge as the cold start testbenches begin. A step
        there forward-biased x nodes by 0.5 to 0.64 V before the ties were on."""
        start = max(cycle, self.phase_end - self.plan.discharge + self.plan.idle_delay)
        for group, (_, idle) in cold_schedule(mode, self.plan.cold_start).items():
            self.schedule.idle[group].ramp(start, idle.points[0][1], self.plan.idle_ramp)

    def _open(self, cycle):
        for key in self.keys + ["vstart"]:
            self.schedule.ties[key].set(cycle, 0)
        length = 0
        for group, (swing, idle) in cold_schedule(self.target, self.plan.cold_start).items():
            self.schedule.swing[group].follow(cycle, swing.points)
            self.schedule.idle[group].follow(cycle, idle.points)
            length = max([length] + [time for time, _ in swing.points + idle.points])
        self.held, self.phase, self.phase_end = self.target, "cold", cycle + length
        self._log(cycle, f"ties open, cold start {self.target}")

    # brown-out and reset

    def _brownout(self, time):
        for group in GROUPS:
            self.schedule.swing[group].set(time, 0)
            self.schedule.idle[group].cut(time)
        for key in KEYS:
            self.schedule.ties[key].set(time, 0)
        self.phase, self.phase_end = "held", None
        self._log(time, "brown-out: clocks stop, ties open")

    def _release(self, cycle, held):
        """Discharge with the key of the mode the chain holds, and with both stage keys when it
        holds none (a reset, or a brown-out after the ties had closed)."""
        self.level = self.target = None
        self.release = cycle
        if cycle:
            self._log(cycle, "release")
        # the key lines must run and ramp before their gates can be pumped
        self._close(cycle + self.plan.key_lead, [held] if held else [POSITIVE, NEGATIVE])


def run(vpol, end, start=RESET, brownouts=(), plan=PLAN):
    return ZeroSequencer(plan).run(vpol, end, start, brownouts)
