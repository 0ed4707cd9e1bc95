"""Cases of the flip study: a start, a VPOL waveform, brown-outs and the load, for each review
case that the study holds."""

from dataclasses import dataclass

from spotbiaslib.study.sequencer import NEGATIVE, POSITIVE, Plan, Sequencer, Start

US = 1e-6

# counts chosen by the study, see the choices table of the charge pump notes
PLAN = Plan()


@dataclass(frozen=True)
class Case:
    name: str
    about: str
    reviews: tuple
    start: Start
    vpol: tuple                # (time, level) steps, True for high
    end: float
    load: float = 0.0          # drawn from t = 0
    brownouts: tuple = ()      # (start, length)

    def schedule(self, plan=PLAN):
        return Sequencer(plan).run(list(self.vpol), self.end, self.start, self.brownouts)

    def windows(self, plan=PLAN):
        """(name, from, to, mode, edge): a window from each start or accepted flip to the next."""
        schedule = self.schedule(plan)
        marks = []
        if self.start.mode is None:
            marks.append(("start", 0.0, POSITIVE, 0.0))
        for time, action in schedule.actions:
            if action.startswith("release") and time > 0:
                mode = NEGATIVE if "negative" in action else POSITIVE
                marks.append(("release", time, mode, time))
        for edge, accepted, mode in schedule.flips:
            marks.append(("fall" if mode == NEGATIVE else "rise", accepted, mode, edge))
        marks.sort(key=lambda mark: mark[1])
        found, names = [], {}
        for index, (kind, begin, mode, edge) in enumerate(marks):
            names[kind] = names.get(kind, 0) + 1
            name = kind if names[kind] == 1 else f"{kind}{names[kind]}"
            stop = marks[index + 1][1] if index + 1 < len(marks) else self.end
            found.append((name, begin, stop, mode, edge))
        if not found:
            found.append(("hold", 0.0, self.end, self.start.mode, None))
        return found


HIGH, LOW = True, False
SETTLED_POSITIVE = Start(POSITIVE)
# a settled negative chain has run a fall, so its parked negative unit sits with plates high
SETTLED_NEGATIVE = Start(NEGATIVE, parked_high=True)

CASES = [
    Case("cold_pos", "cold start with VPOL high", ("S3",), Start(), ((0.0, HIGH),), 300 * US),
    Case("cold_neg", "cold start with VPOL low: the rise, a settling count, then the fall",
         ("S2", "S3"), Start(), ((0.0, LOW),), 560 * US),
    Case("flip_neg", "flip to negative from the settled positive output", ("C1", "C4"),
         SETTLED_POSITIVE, ((0.0, HIGH), (10 * US, LOW)), 330 * US),
    Case("flip_pos", "flip to positive from the settled negative output", ("C1", "C2"),
         SETTLED_NEGATIVE, ((0.0, LOW), (10 * US, HIGH)), 330 * US),
    Case("short_pulse", "VPOL high for 10 us from negative: the rise, then the fall held to "
         "the end of the rise's count, and a 3 us pulse that the deglitch drops",
         ("S1",), SETTLED_NEGATIVE,
         ((0.0, LOW), (10 * US, HIGH), (20 * US, LOW), (400 * US, HIGH), (403 * US, LOW)),
         540 * US),
    Case("brownout_vpol_low", "brown-out from positive with VPOL falling during the dip",
         ("S2",), SETTLED_POSITIVE, ((0.0, HIGH), (30 * US, LOW)), 600 * US,
         brownouts=((20 * US, 30 * US),)),
    Case("brownout_negative", "brown-out in negative mode: resumes negative",
         ("C5",), SETTLED_NEGATIVE, ((0.0, LOW),), 200 * US,
         brownouts=((20 * US, 30 * US),)),
    Case("held_rise", "a rise held behind an accepted fall, 100 nA drawn", ("C3",),
         SETTLED_POSITIVE, ((0.0, HIGH), (10 * US, LOW), (16 * US, HIGH)), 480 * US,
         load=100e-9),
    Case("vpol_glitch", "VPOL glitches inside the fall's count and just after it",
         ("C6",), SETTLED_POSITIVE,
         ((0.0, HIGH), (10 * US, LOW), (60 * US, HIGH), (80 * US, LOW), (165 * US, HIGH),
          (167 * US, LOW)), 330 * US),
]


def case(name):
    for found in CASES:
        if found.name == name:
            return found
    raise KeyError(f"no flip study case {name!r}, known: {', '.join(c.name for c in CASES)}")
