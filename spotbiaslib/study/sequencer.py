"""Cycle model of the flip sequencer, written as the clock envelopes that the flip study's bench
sources follow in place of the driver."""

from dataclasses import dataclass, field

from spotbiaslib.primitives.drawing import ParameterError

PERIOD = 1e-6
POSITIVE, NEGATIVE = "positive", "negative"


class SequenceError(ParameterError):
    pass


@dataclass(frozen=True)
class Plan:
    """Counts of the sequencer, in oscillator cycles."""
    deglitch: int = 4          # VPOL must hold its level this long to count as a level
    ramp_start: int = 150      # swing ramp after a reset
    fall_down: int = 120       # at a fall, the swing ramps down in positive mode
    fall_up: int = 60          # and up again in negative mode
    rise_down: int = 60        # at a rise, down in negative mode
    rise_up: int = 120         # and up in positive mode
    ramp_34: int = 10          # stages 3 and 4 ramp their swing this long when they stop or start
    settle_fall: int = 200     # settling count after a fall, VPOL is sampled when it runs out
    settle_rise: int = 200     # settling count after a rise or a start
    park_ramp: int = 20        # the parked negative unit's plates rise to VDRV in this long

    def check(self):
        for name, value in vars(self).items():
            if not isinstance(value, int) or value < 0:
                raise SequenceError(f"{name} = {value!r}: a count is a whole number of cycles")
        for name in ("ramp_start", "fall_down", "fall_up", "rise_down", "rise_up", "ramp_34"):
            if getattr(self, name) == 0:
                raise SequenceError(f"{name} = 0: a swing ramp of 0 cycles is a full-swing step")
        for direction in ("fall", "rise"):
            ramps = getattr(self, f"{direction}_down") + getattr(self, f"{direction}_up")
            if getattr(self, f"settle_{direction}") < ramps:
                raise SequenceError(f"settle_{direction} ends before the {direction}'s ramps")
        return self


class Envelope:
    """A piecewise-linear level from 0 to 1 that holds between its points."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def at(self, time):
        last = self.points[0][1]
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if time < t0:
                break
            if time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
            last = v1
        return last

    def ramp(self, start, length, level):
        """From its level at start to level over length, holding afterwards. A ramp still
        running at start is cut there."""
        here = self.at(start)
        self.points = [point for point in self.points if point[0] < start - 1e-15]
        self.points.append((start, here))
        self.points.append((start + length, level))

    def pwl(self):
        points, last = [], None
        for time, level in self.points:
            if last is not None and time <= last:
                time = last + 1e-12
            points.append(f"{time * 1e6:.6f}u {level:.4f}")
            last = time
        return " ".join(points)


@dataclass
class Schedule:
    """Envelopes of the swing, the start-up units and the negative unit's parked plates, with
    what the sequencer did. Stages 3 and 4 follow the sensed sign of VOUT, in the deck."""
    swing: Envelope = field(default_factory=Envelope)
    positive_unit: Envelope = field(default_factory=Envelope)
    negative_unit: Envelope = field(default_factory=Envelope)
    negative_park: Envelope = field(default_factory=Envelope)
    actions: list = field(default_factory=list)
    flips: list = field(default_factory=list)        # (vpol edge, accepted, new mode)


@dataclass(frozen=True)
class Start:
    """State at t = 0: settled in a mode, or cold (mode None) with the reset released."""
    mode: str = None
    parked_high: bool = False  # the negative unit's plates already sit at VDRV


class Sequencer:
    """Reset, flips and the stage 3 and 4 handover from a VPOL waveform.

    VPOL is a list of (time, level) steps, level True for high. A level counts once it has held
    for the deglitch count, and the sequencer samples it only when the settling count since the
    last start or flip has run out, so a count gives at most one flip. Brown-outs are
    (start, length) pairs: the clocks stop at once, and the release is a new reset."""

    def __init__(self, plan):
        self.plan = plan.check()

    def run(self, vpol, end, start=Start(), brownouts=()):
        plan, schedule = self.plan, Schedule()
        cycles = int(round(end / PERIOD))
        self._vpol = sorted(vpol)
        self._mode = None
        self._busy = 0
        self._parked_high = start.parked_high
        if start.parked_high:
            schedule.negative_park.points = [(0.0, 1.0)]
        outages = {int(round(t / PERIOD)): int(round(length / PERIOD))
                   for t, length in brownouts}
        if start.mode is None:
            self._release(schedule, 0, None, 0.0)
        else:
            self._steady(schedule, start.mode)

        cycle = 1
        while cycle < cycles:
            if cycle in outages:
                cycle = self._brownout(schedule, cycle, outages[cycle])
                continue
            if cycle >= self._busy:
                level = self._level(cycle)
                wanted = POSITIVE if level else NEGATIVE
                if level is not None and wanted != self._mode:
                    self._flip(schedule, cycle, wanted)
            cycle += 1
        return schedule

    # VPOL as the deglitched level the sequencer sees at a cycle, None while it is moving
    def _level(self, cycle):
        time = cycle * PERIOD
        level, since = None, 0.0
        for edge, value in self._vpol:
            if edge > time + 1e-15:
                break
            if value != level:
                level, since = value, edge
        if level is None or time - since < self.plan.deglitch * PERIOD - 1e-15:
            return None
        return level

    def _edge(self, cycle):
        """The VPOL edge that this acceptance answers."""
        time, found = cycle * PERIOD, None
        level = None
        for edge, value in self._vpol:
            if edge > time + 1e-15:
                break
            if value != level:
                level, found = value, edge
        return found

    def _release(self, schedule, cycle, mode, vout):
        plan, time = self.plan, cycle * PERIOD
        if mode == NEGATIVE and vout < 0:
            # vin3 negative at release: resume negative with stages 3 and 4 bypassed, and take a
            # high VPOL as an ordinary rise once the count has run out
            self._ramp(schedule, time, plan.ramp_start, 1.0, positive_unit=True)
            self._mode = NEGATIVE
            self._busy = cycle + plan.settle_fall
            schedule.actions.append((time, "release, vin3 negative: resume negative"))
            return
        # every other release runs the rise: all four stages on the ramp, negative unit
        self._ramp(schedule, time, plan.ramp_start, 1.0, negative_unit=True)
        self._mode = POSITIVE
        self._busy = cycle + plan.settle_rise
        schedule.actions.append((time, "release: rise sequence, four stages on the start ramp"))

    def _steady(self, schedule, mode):
        """Settled in a mode at t = 0, at full swing."""
        schedule.swing.points = [(0.0, 1.0)]
        unit = schedule.negative_unit if mode == POSITIVE else schedule.positive_unit
        unit.points = [(0.0, 1.0)]
        self._mode = mode
        schedule.actions.append((0.0, f"settled {mode}"))

    def _ramp(self, schedule, time, length, level, positive_unit=False, negative_unit=False):
        schedule.swing.ramp(time, length * PERIOD, level)
        if positive_unit:
            schedule.positive_unit.ramp(time, 0.0, 1.0)
            schedule.negative_unit.ramp(time, 0.0, 0.0)
        if negative_unit:
            schedule.negative_unit.ramp(time, 0.0, 1.0)
            schedule.positive_unit.ramp(time, 0.0, 0.0)

    def _flip(self, schedule, cycle, mode):
        plan, time = self.plan, cycle * PERIOD
        schedule.flips.append((self._edge(cycle), time, mode))
        schedule.actions.append((time, f"accept VPOL {'high' if mode == POSITIVE else 'low'}"))
        direction = "fall" if mode == NEGATIVE else "rise"
        down = getattr(plan, f"{direction}_down")
        up = getattr(plan, f"{direction}_up")
        schedule.swing.ramp(time, down * PERIOD, 0.0)
        reverse = time + down * PERIOD
        schedule.actions.append((reverse, "start-up cell reverses"))
        self._ramp(schedule, reverse, up, 1.0, positive_unit=mode == NEGATIVE,
                   negative_unit=mode == POSITIVE)
        if mode == NEGATIVE and not self._parked_high:
            # park the negative unit's plates at VDRV once VSTART is up and the clamps hold
            park = reverse + up * PERIOD
            schedule.negative_park.ramp(park, plan.park_ramp * PERIOD, 1.0)
            self._parked_high = True
        self._busy = cycle + getattr(plan, f"settle_{direction}")
        self._mode = mode

    def _brownout(self, schedule, cycle, length):
        time = cycle * PERIOD
        schedule.actions.append((time, "brown-out: clocks stop"))
        schedule.swing.ramp(time, 0.0, 0.0)
        release = cycle + length
        # the output holds through the dip, so vin3 keeps the sign of the mode
        held = -1.0 if self._mode == NEGATIVE else 1.0
        self._release(schedule, release, self._mode, held)
        return release + 1

