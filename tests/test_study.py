import numpy as np
import pytest

from spotbiaslib.study import post, report
from spotbiaslib.study.cases import CASES, case
from spotbiaslib.study.deck import deck
from spotbiaslib.study.sequencer import (NEGATIVE, POSITIVE, PERIOD, Envelope, Plan,
                                         SequenceError, Sequencer, Start)

US = 1e-6


# sequencer

def test_cold_start_runs_the_rise_then_samples_vpol_low():
    schedule = Sequencer(Plan()).run([(0.0, False)], 600 * US)
    assert schedule.actions[0][1].startswith("release: rise")
    assert [(mode, round(accepted / US)) for _, accepted, mode in schedule.flips] == \
        [(NEGATIVE, 200)]


def test_a_pulse_shorter_than_the_deglitch_is_dropped():
    schedule = Sequencer(Plan()).run([(0.0, False), (10 * US, True), (13 * US, False)],
                                     300 * US, Start(NEGATIVE))
    assert schedule.flips == []


def test_a_pulse_inside_a_count_gives_one_flip_to_the_level_at_its_end():
    vpol = [(0.0, True), (10 * US, False), (60 * US, True), (80 * US, False)]
    schedule = Sequencer(Plan()).run(vpol, 400 * US, Start(POSITIVE))
    assert [mode for _, _, mode in schedule.flips] == [NEGATIVE]


def test_an_edge_inside_a_count_waits_for_it():
    vpol = [(0.0, True), (10 * US, False), (20 * US, True)]
    schedule = Sequencer(Plan()).run(vpol, 500 * US, Start(POSITIVE))
    accepted = [round(flip[1] / US) for flip in schedule.flips]
    assert accepted == [14, 214]


def test_brownout_in_negative_mode_resumes_negative():
    schedule = Sequencer(Plan()).run([(0.0, False)], 200 * US, Start(NEGATIVE),
                                     ((20 * US, 30 * US),))
    assert any("resume negative" in action for _, action in schedule.actions)
    assert schedule.flips == []


def test_brownout_in_positive_mode_runs_the_rise():
    schedule = Sequencer(Plan()).run([(0.0, True)], 200 * US, Start(POSITIVE),
                                     ((20 * US, 30 * US),))
    assert any(action.startswith("release: rise") and time > 0
               for time, action in schedule.actions)


def test_a_fall_ramps_down_then_up_with_the_positive_unit():
    schedule = Sequencer(Plan()).run([(0.0, True), (10 * US, False)], 300 * US,
                                     Start(POSITIVE))
    plan = Plan()
    reverse = (14 + plan.fall_down) * US
    assert schedule.swing.at(reverse) == pytest.approx(0.0)
    assert schedule.swing.at(reverse + plan.fall_up * US) == pytest.approx(1.0)
    assert schedule.positive_unit.at(reverse + 1 * US) == 1.0
    assert schedule.negative_unit.at(reverse + 1 * US) == 0.0


@pytest.mark.parametrize("counts", [{"fall_up": 0}, {"settle_rise": 10}, {"deglitch": -1},
                                    {"ramp_34": 2.5}])
def test_plan_refuses_bad_counts(counts):
    with pytest.raises(SequenceError):
        Plan(**counts).check()


def test_envelope_cuts_a_running_ramp():
    envelope = Envelope()
    envelope.ramp(0.0, 10 * US, 1.0)
    envelope.ramp(5 * US, 0.0, 0.0)
    assert envelope.at(4 * US) == pytest.approx(0.4)
    assert envelope.at(6 * US) == 0.0


# decks and windows

def test_every_case_writes_a_deck_with_both_wave_files():
    for study in CASES:
        text = deck(study, Plan())
        assert text.splitlines()[0].startswith("Flip study")
        assert "wrdata flip.txt" in text and "wrdata flip_startup.txt" in text
        assert "m=" not in text


def test_windows_of_the_held_rise():
    names = [window[0] for window in case("held_rise").windows()]
    assert names == ["fall", "rise"]


def test_unknown_case():
    with pytest.raises(KeyError):
        case("nokit")


# settle time

TIME = np.linspace(0, 100 * US, 101)


def test_settle_time_from_the_edge():
    vout = np.where(TIME < 40 * US, 0.0, 1.0)
    assert post.settle_time(TIME, vout, 10 * US, 100 * US, 1.0) == pytest.approx(30 * US)


def test_settle_band_just_inside_and_just_outside():
    vout = np.full_like(TIME, 0.901)
    assert post.settle_time(TIME, vout, 0.0, 100 * US, 1.0) == 0.0
    vout = np.full_like(TIME, 0.899)
    assert post.settle_time(TIME, vout, 0.0, 100 * US, 1.0) is None


def test_settle_of_a_negative_final_value():
    vout = np.where(TIME < 50 * US, 0.0, -1.6)
    assert post.settle_time(TIME, vout, 0.0, 100 * US, -1.7) == pytest.approx(50 * US)


def test_a_flat_output_never_settles():
    assert post.settle_time(TIME, np.zeros_like(TIME), 0.0, 100 * US, 3.4) is None


def test_settle_of_an_empty_window_fails():
    with pytest.raises(post.StudyError):
        post.settle_time(TIME, TIME, 200 * US, 300 * US, 1.0)


# references

def test_reference_missing_file(tmp_path):
    with pytest.raises(post.StudyError, match="not found"):
        post.reference("tt", tmp_path)


def test_reference_missing_row(tmp_path):
    (tmp_path / "tt.csv").write_text("row,where,value,unit,netlist\n"
                                     "char_chain_vout_unloaded_pos,tt,3.4,V,layout\n")
    with pytest.raises(post.StudyError, match="lacks"):
        post.reference("tt", tmp_path)


def test_reference_garbled_value(tmp_path):
    (tmp_path / "tt.csv").write_text("row,where,value,unit,netlist\n"
                                     "char_chain_vout_unloaded_pos,tt,high,V,layout\n")
    with pytest.raises(post.StudyError, match="unreadable"):
        post.reference("tt", tmp_path)


# report

def _log(folder, corner, name, text):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / f"{name}.post.log").write_text(text)


def test_report_marks_each_limit(tmp_path):
    text = ("fall_settle_us = 299.0\nfall_settled = 1\nfall_max_pair_v = 1.801\n"
            "fall_max_forward_v = 0.199\n")
    _log(tmp_path, "tt", "flip_neg", text)
    rows = report.window_rows(case("flip_neg"), "tt", tmp_path)
    assert rows[0][-1] == ["pair"]
    _log(tmp_path, "tt", "flip_neg", text.replace("1.801", "1.799").replace("0.199", "0.201")
         .replace("299.0", "301.0"))
    assert report.window_rows(case("flip_neg"), "tt", tmp_path)[0][-1] == ["forward", "settle"]


def test_report_missing_figure_and_garbled_line(tmp_path):
    _log(tmp_path, "tt", "flip_neg", "fall_settle_us = 10\n")
    with pytest.raises(report.ReportError, match="no fall_"):
        report.window_rows(case("flip_neg"), "tt", tmp_path)
    _log(tmp_path, "tt", "flip_neg", "fall_settle_us = soon\n")
    with pytest.raises(report.ReportError, match="not a number"):
        report.window_rows(case("flip_neg"), "tt", tmp_path)


def test_report_missing_run(tmp_path):
    text, passed = report.report(tmp_path)
    assert not passed and "run failed" in text
