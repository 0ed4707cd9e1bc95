"""Review cases of the flip sequence beyond the study's own, as decks and their post."""

import sys
from pathlib import Path

from spotbiaslib.study import post
from spotbiaslib.study.cases import HIGH, LOW, PLAN, SETTLED_NEGATIVE, SETTLED_POSITIVE, US, Case
from spotbiaslib.study.deck import deck

# VOUT is still near +2.8 V at 60 us in flip_neg at ss_cold, so the release at 80 us must run
# the rise sequence, because the output is positive although the accepted mode is negative
BROWNOUT_IN_FALL = Case(
    "brownout_in_fall", "brown-out at 60 us inside the fall's ramp-down", ("review9",),
    SETTLED_POSITIVE, ((0.0, HIGH), (10 * US, LOW)), 400 * US, brownouts=((60 * US, 20 * US),))
RELEASE = 80 * US

FLIP_POS_LOADED = Case(
    "flip_pos_loaded", "flip to positive from the settled negative output, 100 nA drawn",
    ("review9",), SETTLED_NEGATIVE, ((0.0, LOW), (10 * US, HIGH)), 400 * US, load=100e-9)

# the same rise into 33 Mohm, which draws 100 nA at the loaded positive output and lets a
# negative output pull no current the wrong way
FLIP_POS_RESISTOR = Case(
    "flip_pos_resistor", "flip to positive from the settled negative output, 33 Mohm load",
    ("review9",), SETTLED_NEGATIVE, ((0.0, LOW), (10 * US, HIGH)), 400 * US, load=100e-9)
RESISTOR = 33e6

CASES = {case.name: case for case in (BROWNOUT_IN_FALL, FLIP_POS_LOADED, FLIP_POS_RESISTOR)}


def release_action():
    """What the sequencer model does at the release of BROWNOUT_IN_FALL."""
    schedule = BROWNOUT_IN_FALL.schedule(PLAN)
    found = [action for time, action in schedule.actions
             if action.startswith("release") and abs(time - RELEASE) < 1e-9]
    if len(found) != 1:
        raise SystemExit(f"no single release at {RELEASE * 1e6:.0f} us: {schedule.actions}")
    return found[0]


def main(argv):
    if argv == ["model"]:
        action = release_action()
        print(f"release at {RELEASE * 1e6:.0f} us: {action}")
        return 0 if action.startswith("release: rise") else 1
    if len(argv) == 3 and argv[0] == "write":
        text = deck(CASES[argv[1]], PLAN)
        if argv[1] == FLIP_POS_RESISTOR.name:
            text = text.replace("iload vout 0 1e-07", f"rload vout 0 {RESISTOR:g}")
            if "rload" not in text:
                raise SystemExit("no current load to replace in the deck")
        Path(argv[2]).write_text(text)
        return 0
    if len(argv) == 2 and argv[0] == "post":
        found = CASES[argv[1]]
        post.case = lambda name: found
        return post.main([found.name])
    print("cases.py model | write CASE DECK | post CASE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
