"""Time from a VPOL edge held behind an accepted flip to 90% of the new swing, from the counts."""

import sys

from spotbiaslib.study.cases import HIGH, LOW, PLAN, SETTLED_NEGATIVE, SETTLED_POSITIVE, US, Case
from spotbiaslib.study.sequencer import PERIOD

LIMIT = 300 * US
BAND = 0.9

# the second edge comes 6 us after the first, inside the first flip's settling count
HELD = [
    Case("held_rise", "rise held behind a fall", (), SETTLED_POSITIVE,
         ((0.0, HIGH), (10 * US, LOW), (16 * US, HIGH)), 600 * US),
    Case("held_fall", "fall held behind a rise", (), SETTLED_NEGATIVE,
         ((0.0, LOW), (10 * US, HIGH), (16 * US, LOW)), 600 * US),
]


def swing_time(case):
    """Edge time and the first time after the last accepted flip with the swing at BAND."""
    schedule = case.schedule(PLAN)
    edge, accepted, _ = schedule.flips[-1]
    time = accepted + PLAN.rise_down * PERIOD if schedule.flips[-1][2] == "positive" else \
        accepted + PLAN.fall_down * PERIOD
    while schedule.swing.at(time) < BAND:
        time += 0.1 * US
        if time > case.end:
            raise SystemExit(f"{case.name}: swing never reaches {BAND}")
    return edge, time


def main():
    worst = 0.0
    for case in HELD:
        edge, time = swing_time(case)
        worst = max(worst, time - edge)
        print(f"{case.name}: edge {edge / US:.0f} us, swing at {BAND:.0%} at {time / US:.1f} us, "
              f"{(time - edge) / US:.1f} us after the edge")
    return 1 if worst > LIMIT else 0


if __name__ == "__main__":
    sys.exit(main())
