"""Cold start testbenches: decks, envelopes and the settle figure."""

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from spotbiaslib.study import cold
from spotbiaslib.study.post import StudyError
from spotbiaslib.study.sequencer import NEGATIVE, POSITIVE

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def sources(text):
    """pwl points (us, level) of every swing and idle source of a deck."""
    found = {}
    for name, points in re.findall(r"^v((?:swing|idle)_\w+) \S+ 0 pwl\((.*)\)$", text, re.M):
        words = points.split()
        found[name] = [(float(t.rstrip("u")), float(v)) for t, v in zip(words[::2], words[1::2])]
    return found


@pytest.mark.parametrize("name", cold.DECKS)
def test_committed_decks_are_the_writer_output(name):
    assert (BENCHES / f"{name}.sp").read_text() == cold.deck(cold.DECKS[name])


def test_positive_envelopes():
    found = sources(cold.deck(POSITIVE))
    assert found["swing_negative_unit"] == [(0, 0), (0, 0), (40, 1)]
    assert found["idle_negative_unit"] == [(0, 1)]
    assert found["swing_positive_unit"] == [(0, 0)]
    assert found["swing_34"] == [(0, 0), (40, 0), (190, 1)]
    assert found["swing_12"] == [(0, 0), (60, 0), (210, 1)]
    assert found["idle_12"] == found["idle_34"] == [(0, 0)]


def test_negative_envelopes():
    found = sources(cold.deck(NEGATIVE))
    assert found["swing_positive_unit"] == [(0, 0), (0, 0), (40, 1)]
    assert found["idle_negative_unit"] == [(0, 0), (60, 0), (80, 1)]
    assert found["swing_34"] == found["idle_34"] == [(0, 0)]
    assert found["swing_12"] == [(0, 0), (60, 0), (210, 1)]
    assert found["idle_12"] == [(0, 0.7)]


def test_plates_follow_their_group_and_every_clock_is_driven():
    text = cold.deck(POSITIVE)
    for group, nets in cold.GROUPS.items():
        for net in nets:
            assert re.search(rf"^b{net} {net}_drive 0 v=.*v\(idle_{group}\)", text, re.M), net
            assert re.search(rf"^r{net} {net}_drive {net} 1000$", text, re.M), net


def test_plan_changes_reach_the_deck():
    found = sources(cold.deck(POSITIVE, replace(cold.PLAN, lead_34=0, ramp=100)))
    assert found["swing_34"] == found["swing_12"] == [(0, 0), (60, 0), (160, 1)]


@pytest.mark.parametrize("points, message", [
    (((1, 0.0),), "starts at cycle 0"),
    (((0, 0.0), (20, 1.0), (10, 0.5)), "out of order"),
    (((0, 0.0), (10, 1.5)), "outside 0 to 1"),
])
def test_garbled_envelope_fails(points, message):
    with pytest.raises(StudyError, match=message):
        cold.Envelope(points).pwl()


def test_unknown_mode_fails():
    with pytest.raises(StudyError, match="no mode"):
        cold.schedule("nokit")


# settle time

TIME = np.linspace(0, 100e-6, 101)


def test_settle_just_inside_and_just_outside_the_band():
    vout = np.full_like(TIME, 3.0)
    vout[:40] = 3.0 * (1 - cold.BAND) + 1e-4
    assert cold.settle_time(TIME, vout) == 0.0
    vout[:40] = 3.0 * (1 - cold.BAND) - 1e-4
    assert cold.settle_time(TIME, vout) == pytest.approx(40e-6)


@pytest.mark.parametrize("first, second", [(20, 60), (60, 20)])
def test_settle_takes_the_last_exit_in_either_order(first, second):
    vout = np.full_like(TIME, -1.6)
    vout[first] = vout[second] = 0.0
    assert cold.settle_time(TIME, vout) == pytest.approx((max(first, second) + 1) * 1e-6)


def test_settle_of_a_negative_output_uses_its_magnitude():
    vout = np.full_like(TIME, -1.6)
    vout[10] = -1.6 * (1 + cold.BAND) - 1e-3
    assert cold.settle_time(TIME, vout) == pytest.approx(11e-6)


@pytest.mark.parametrize("time, vout, message", [
    (TIME[:1], np.ones(1), "two samples"),
    (TIME, np.ones(50), "two samples"),
    (TIME, np.zeros(101), "ends at 0 V"),
])
def test_settle_of_garbled_input_fails(time, vout, message):
    with pytest.raises(StudyError, match=message):
        cold.settle_time(time, vout)


def test_post_without_waves_fails(tmp_path, capsys):
    assert cold.main(["post", "cold_pos", "--folder", str(tmp_path)]) == 1
    assert "cold:" in capsys.readouterr().err


def test_post_of_an_unknown_bench_fails(tmp_path, capsys):
    assert cold.main(["post", "cold_sideways", "--folder", str(tmp_path)]) == 1
    assert "no cold start bench" in capsys.readouterr().err


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cold.main(["post", "cold_pos"]) == 2
