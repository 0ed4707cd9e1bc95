"""Cycle model of the flip through zero: phases, restarts, brown-outs and the written envelopes."""

from dataclasses import replace
from fractions import Fraction

import numpy as np
import pytest

from spotbiaslib.study import zero
from spotbiaslib.study.cold import PLAN as COLD_PLAN
from spotbiaslib.study.cold import schedule as cold_schedule
from spotbiaslib.study.sequencer import NEGATIVE, POSITIVE, SequenceError

US = 1e-6
OTHER = {POSITIVE: NEGATIVE, NEGATIVE: POSITIVE}
HIGH = {POSITIVE: True, NEGATIVE: False}

# a fall from positive with VPOL low at cycle 10
ACCEPT, ZERO, CLOSE, VSTART, OPEN, FULL = 14, 54, 56, 71, 91, 301


def flip(mode, *edges, end=700, brownouts=()):
    """Settled in mode, VPOL toggling at each edge (in cycles)."""
    level = HIGH[mode]
    vpol = [(0.0, level)]
    for edge in edges:
        level = not level
        vpol.append((edge * US, level))
    dips = [(start * US, length * US) for start, length in brownouts]
    return zero.run(vpol, end * US, mode, dips)


def closed(envelope):
    """(close, open) cycles of a tie key."""
    spans, since = [], None
    for time, level in envelope.points:
        if level == 1 and since is None:
            since = time
        elif level == 0 and since is not None:
            spans.append((since, time))
            since = None
    return spans + ([(since, None)] if since is not None else [])


def accepted(schedule):
    return [(round(edge / US, 3), round(time / US, 3), mode)
            for edge, time, mode in schedule.flips]


def opened(schedule):
    """Cycle and mode of every cold start."""
    return [(round(time / US), text.split()[-1]) for time, text in schedule.actions
            if text.startswith("ties open")]


# phases of a flip

def test_a_fall_runs_each_phase_for_its_count():
    schedule = flip(POSITIVE, 10)
    swing = schedule.swing["12"]
    assert accepted(schedule) == [(10, ACCEPT, NEGATIVE)]
    assert swing.at(ACCEPT + 20) == Fraction(1, 2)
    assert swing.at(ZERO - 1) == Fraction(1, 40) and swing.at(ZERO) == 0
    assert closed(schedule.ties["positive"]) == [(CLOSE, OPEN)]
    assert closed(schedule.ties["negative"]) == []
    assert closed(schedule.ties["vstart"]) == [(VSTART, OPEN)]
    assert schedule.swing["positive_unit"].at(OPEN) == 0
    assert schedule.swing["positive_unit"].at(OPEN + 1) == Fraction(1, 40)
    assert (FULL * US, "negative at full swing") in schedule.actions


@pytest.mark.parametrize("mode", [POSITIVE, NEGATIVE])
def test_ramp_up_is_the_cold_start_shifted(mode):
    schedule = flip(OTHER[mode], 10, end=OPEN + COLD_PLAN.window)
    cycles = np.arange(OPEN, OPEN + COLD_PLAN.window + 1)
    for group, (swing, idle) in cold_schedule(mode).items():
        for envelope, reference in ((schedule.swing[group], swing), (schedule.idle[group], idle)):
            times, levels = zip(*reference.points)
            expected = np.interp(cycles - OPEN, times, levels)
            found = [float(envelope.at(int(cycle))) for cycle in cycles]
            assert found == pytest.approx(expected), group


def test_the_plates_ramp_to_their_cold_idle_level_once_the_ties_are_on():
    idle = flip(POSITIVE, 10).idle
    on = CLOSE + zero.PLAN.idle_delay
    assert idle["12"].at(on) == 0 and float(idle["12"].at(on + 7)) == pytest.approx(0.7)
    assert float(idle["12"].at(on + 3.5)) == pytest.approx(0.35)
    assert idle["negative_unit"].at(on) == 1 and idle["negative_unit"].at(on + 10) == 0


def test_an_idle_ramp_past_the_discharge_fails():
    with pytest.raises(SequenceError, match="idle_delay"):
        replace(zero.PLAN, idle_delay=30, idle_ramp=6).check()
    replace(zero.PLAN, idle_delay=30, idle_ramp=5).check()


@pytest.mark.parametrize("mode", [POSITIVE, NEGATIVE])
def test_both_modes_in_both_orders(mode):
    schedule = flip(mode, 10, 400)
    assert closed(schedule.ties[mode]) == [(CLOSE, OPEN)]
    assert closed(schedule.ties[OTHER[mode]]) == [(446, 481)]
    assert opened(schedule) == [(OPEN, OTHER[mode]), (481, mode)]


def test_a_settled_start_against_vpol_flips_after_the_deglitch():
    schedule = zero.run([(0.0, False)], 100 * US, POSITIVE)
    assert accepted(schedule) == [(0, 4, NEGATIVE)]


# deglitch

@pytest.mark.parametrize("low, high, flips", [
    (10, 13, []),
    (10.05, 13.95, []),
    (10.5, 14.5, []),
    (10, 14, [(10, 14, NEGATIVE), (14, 18, POSITIVE)]),
    (10.5, 15.5, [(10.5, 15, NEGATIVE), (15.5, 20, POSITIVE)]),
])
def test_deglitch_takes_a_level_held_over_four_whole_cycles(low, high, flips):
    schedule = flip(POSITIVE, low, high, end=200)
    assert accepted(schedule) == flips
    assert closed(schedule.ties["positive"]) == []
    assert schedule.swing["12"].at(30) == 1


# a second edge in each phase

def test_a_pulse_in_the_ramp_down_costs_only_that_ramp():
    schedule = flip(POSITIVE, 10, 30)
    assert schedule.swing["12"].at(34) == Fraction(1, 2)
    assert schedule.swing["12"].at(53) == Fraction(39, 40) and schedule.swing["12"].at(54) == 1
    assert closed(schedule.ties["positive"]) == []
    assert opened(schedule) == []
    assert (54 * US, "positive at full swing") in schedule.actions


def test_an_edge_as_the_ties_close_reverses_and_one_cycle_later_discharges():
    reversed_ = flip(POSITIVE, 10, 52)
    assert closed(reversed_.ties["positive"]) == [] and opened(reversed_) == []
    assert reversed_.swing["12"].at(CLOSE + 40) == 1

    discharged = flip(POSITIVE, 10, 53)
    assert accepted(discharged)[-1] == (53, CLOSE + 1, POSITIVE)
    assert closed(discharged.ties["positive"]) == [(CLOSE, OPEN)]
    assert opened(discharged) == [(OPEN, POSITIVE)]


@pytest.mark.parametrize("edges, mode", [((66,), POSITIVE), ((66, 76), NEGATIVE)])
def test_an_edge_in_the_discharge_changes_only_the_target(edges, mode):
    schedule = flip(POSITIVE, 10, *edges)
    assert closed(schedule.ties["positive"]) == [(CLOSE, OPEN)]
    assert opened(schedule) == [(OPEN, mode)]
    assert schedule.idle["12"].at(75) == 0


def test_an_edge_in_the_lead_ramps_down_from_where_the_unit_is():
    schedule = flip(POSITIVE, 10, 100)
    unit = schedule.swing["positive_unit"]
    assert unit.at(104) == Fraction(13, 40)
    assert unit.at(116) == Fraction(1, 40) and unit.at(117) == 0
    assert not any(schedule.swing["12"].at(cycle) for cycle in range(OPEN, 155))
    assert closed(schedule.ties["negative"]) == [(119, 154)]
    assert opened(schedule) == [(OPEN, NEGATIVE), (154, POSITIVE)]


def test_an_edge_in_the_ramp_up_ramps_each_group_down_at_the_same_rate():
    schedule = flip(POSITIVE, 10, 196)
    stages = schedule.swing["12"]
    assert stages.at(200) == Fraction(49, 150)
    assert stages.at(213) > 0 and stages.at(213.1) == 0
    assert schedule.swing["positive_unit"].at(240) == 0
    assert closed(schedule.ties["negative"]) == [(242, 277)]
    assert opened(schedule)[-1] == (277, POSITIVE)


def test_an_edge_while_ramping_back_up_ramps_down_again():
    schedule = flip(POSITIVE, 10, 20, 28)
    stages = schedule.swing["12"]
    assert stages.at(24) == Fraction(3, 4) and stages.at(32) == Fraction(19, 20)
    assert stages.at(70) == 0
    assert closed(schedule.ties["positive"]) == [(72, 107)]


# brown-outs and reset

@pytest.mark.parametrize("start, keys", [
    (5, [POSITIVE]),                     # steady, VPOL falls during the dip
    (30, [POSITIVE]),                    # ramp down
    (55, [POSITIVE]),                    # zero
    (70, [POSITIVE, NEGATIVE]),          # discharge
    (120, [NEGATIVE]),                   # lead
    (200, [NEGATIVE]),                   # ramp up
    (320, [NEGATIVE]),                   # steady negative
])
def test_a_brownout_discharges_with_the_held_key_then_starts_cold(start, keys):
    schedule = flip(POSITIVE, 10, brownouts=[(start, 10)])
    release = start + 10 + zero.PLAN.key_lead
    for group in zero.GROUPS:
        assert schedule.swing[group].at(start + 0.5) == 0
    for key in zero.KEYS:
        assert schedule.ties[key].at(start + 0.5) == 0
    for key in (POSITIVE, NEGATIVE):
        spans = closed(schedule.ties[key])
        assert ((release, release + 35) in spans) == (key in keys), key
    assert opened(schedule)[-1] == (release + 35, NEGATIVE)
    assert accepted(schedule) == ([] if start < ACCEPT else [(10, ACCEPT, NEGATIVE)])


def test_back_to_back_brownouts_restart_once():
    schedule = flip(POSITIVE, brownouts=[(20, 10), (30, 5)])
    assert [text for _, text in schedule.actions].count("release") == 1
    assert closed(schedule.ties["positive"]) == [(38, 73)]


def test_a_brownout_past_the_end_leaves_the_clocks_stopped():
    schedule = flip(POSITIVE, end=100, brownouts=[(60, 100)])
    assert schedule.swing["12"].points[-1] == (60, 0)
    assert closed(schedule.ties["positive"]) == []


@pytest.mark.parametrize("mode", [POSITIVE, NEGATIVE])
def test_a_reset_ties_both_keys_then_starts_the_vpol_mode(mode):
    schedule = zero.run([(0.0, HIGH[mode])], 300 * US)
    assert closed(schedule.ties["positive"]) == closed(schedule.ties["negative"]) == [(3, 38)]
    assert closed(schedule.ties["vstart"]) == [(18, 38)]
    assert schedule.ties["positive"].pwl() == ("0.000000u 0 3.000000u 0 3.000001u 1 38.000000u 1 "
                                               "38.000001u 0")
    assert opened(schedule) == [(38, mode)]
    assert schedule.flips == []


def test_after_a_reset_the_ties_wait_for_a_vpol_level():
    vpol = [(cycle * US, cycle % 4 == 0) for cycle in range(0, 42, 2)]
    schedule = zero.run(vpol, 300 * US)
    assert closed(schedule.ties["positive"]) == [(3, 44)]
    assert opened(schedule) == [(44, POSITIVE)]


# inputs and plan

@pytest.mark.parametrize("vpol, end, start, brownouts, message", [
    ([(0.0, True), (20 * US, False), (10 * US, True)], 1e-4, "reset", (), "must rise"),
    ([(0.0, True), (0.0, False)], 1e-4, "reset", (), "must rise"),
    ([(0.0, 1)], 1e-4, "reset", (), "not True or False"),
    ([(0.0, "high")], 1e-4, "reset", (), "not True or False"),
    ([(0.0, True, 1)], 1e-4, "reset", (), "not .time, level."),
    ([(-1 * US, True)], 1e-4, "reset", (), "before the start"),
    ([(5 * US, True)], 1e-4, "reset", (), "no level at 0"),
    ([], 1e-4, "reset", (), "no points"),
    ([(0.0, True)], 0.0, "reset", (), "not after its start"),
    ([(0.0, True)], -1e-4, "reset", (), "before the start"),
    ([(0.0, True)], "soon", "reset", (), "not a time"),
    ([(0.0, True)], 1e-4, "sideways", (), "no start state"),
    ([(0.0, True)], 1e-4, "reset", [(-5 * US, 10 * US)], "before the start"),
    ([(0.0, True)], 1e-4, "reset", [(5 * US, 0.0)], "ends before it starts"),
    ([(0.0, True)], 1e-4, "reset", [(5 * US, -2 * US)], "ends before it starts"),
    ([(0.0, True)], 1e-4, "reset", [(30 * US, 5 * US), (10 * US, 25 * US)], "overlap"),
])
def test_garbled_input_fails(vpol, end, start, brownouts, message):
    with pytest.raises(SequenceError, match=message):
        zero.run(vpol, end, start, brownouts)


@pytest.mark.parametrize("counts", [
    {"ramp_down": 0}, {"discharge": 35.0}, {"zero": -1}, {"deglitch": 0}, {"deglitch": True},
    {"vstart_delay": 35}, {"cold_start": replace(COLD_PLAN, ramp=0)},
    {"cold_start": replace(COLD_PLAN, lead=2.5)},
    {"cold_start": replace(COLD_PLAN, lead_34=61)},
])
def test_plan_refuses_bad_counts(counts):
    with pytest.raises(SequenceError):
        replace(zero.PLAN, **counts).check()


# envelopes

def test_pwl_writes_each_step_one_picosecond_wide():
    schedule = flip(POSITIVE, 10)
    assert len(schedule.envelopes()) == 11
    assert schedule.envelopes()["ties_positive"].pwl() == \
        "0.000000u 0 56.000000u 0 56.000001u 1 91.000000u 1 91.000001u 0"
    assert schedule.swing["12"].pwl().startswith("0.000000u 1 14.000000u 1 54.000000u 0 ")


def test_a_level_outside_0_to_1_is_refused():
    envelope = zero.Envelope()
    envelope.set(5, 1.5)
    with pytest.raises(SequenceError, match="outside 0 to 1"):
        envelope.pwl()
