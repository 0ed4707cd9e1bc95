"""Discharge network: its device table, the writer into the extracted cells, and the study decks."""

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from spotbiaslib.primitives.drawing import ParameterError
from spotbiaslib.sizing import discharge
from spotbiaslib.sizing.relations import SizingError
from spotbiaslib.study import discharge as study
from spotbiaslib.study.post import StudyError

CELLS = Path(__file__).parent / "cases" / "discharge" / "cells.spice"


# device table

def test_every_stage_tie_sits_in_the_stage_well_on_its_group_gate():
    devices, _ = discharge.stage_network()
    ties = [device for device in devices if device.name.startswith("Mz")]
    assert len(ties) == 10
    for device in devices:
        assert device.body == "vn"
    for device in ties:
        assert device.gate == ("gp" if device.name[2] == "p" else "gn")


def test_groups_tie_vn_to_the_old_lower_rail():
    devices = {device.name: device for device in discharge.stage_network()[0]}
    assert {devices["Mzp4"].drain, devices["Mzp4"].source} == {"vn", "vin"}
    assert {devices["Mzp5"].drain, devices["Mzp5"].source} == {"vp", "vout"}
    assert {devices["Mzn4"].drain, devices["Mzn4"].source} == {"vn", "vout"}
    assert {devices["Mzn5"].drain, devices["Mzn5"].source} == {"vp", "vin"}


def test_transfers_pass_the_key_front_end_while_b_is_high():
    devices = {device.name: device for device in discharge.stage_network()[0]}
    assert (devices["Mtgp1"].drain, devices["Mtgp1"].gate, devices["Mtgp1"].source) == \
        ("kp1", "kb1", "gp")
    assert (devices["Mtgn2"].drain, devices["Mtgn2"].gate, devices["Mtgn2"].source) == \
        ("kn2", "kb2", "gn")


def test_startup_tie_and_its_shifter_sit_on_pw():
    devices, capacitors = discharge.startup_network()
    tie = [device for device in devices if device.name == "Mzs"][0]
    assert {tie.drain, tie.source} == {"VSTART", "VSS"} and tie.gate == "gs"
    assert all(device.body == "pw" for device in devices)
    assert {bottom for _, _, bottom in capacitors} == {"dkb", "dkbb", "dks", "dksb"}


def test_lines_have_a_line_for_each_device_and_capacitor():
    devices, capacitors = discharge.stage_network()
    written = discharge.lines((devices, capacitors))
    assert len(written) == len(devices) + len(capacitors)
    assert "XCkb1 kb1 dkb sky130_fd_pr__cap_mim_m3_1 w=4 l=4" in written
    assert "XCkp2 kp2 dkpb sky130_fd_pr__cap_mim_m3_1 w=3 l=3" in written


def test_a_missing_size_fails():
    sizes = dict(discharge.SIZES)
    del sizes["bound"]
    with pytest.raises(ParameterError, match="bound"):
        discharge.lines(discharge.stage_network(), sizes)


def test_a_role_without_a_reason_fails():
    sizes = dict(discharge.SIZES, spare=discharge.SIZES["tie"])
    with pytest.raises(SizingError, match="spare"):
        discharge.size_rows(sizes)


# network written into the cells

def test_network_goes_into_each_cell():
    text = study.with_network(CELLS.read_text())
    for name, first in (("spot_cp_stage", "XMckb1 "), ("spot_cp_stage_bypass", "XMckb1 "),
                        ("spot_cp_startup", "XMcsb1 ")):
        block = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M).group(0)
        assert first in block
    assert text.count("XMzs ") == 1
    assert text.count("XMzp1 ") == 2


def test_a_missing_cell_fails():
    text = CELLS.read_text().replace("spot_cp_stage_bypass", "spot_cp_other")
    with pytest.raises(StudyError, match="spot_cp_stage_bypass"):
        study.with_network(text)


def test_a_cell_that_already_has_a_network_net_fails():
    text = CELLS.read_text().replace("X1 vp vpol vin vn", "X1 gp vpol vin vn")
    with pytest.raises(StudyError, match="already has a net gp"):
        study.with_network(text)


# decks

def pwl(text, source):
    words = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return [(float(t.rstrip("u")), float(v)) for t, v in zip(words[::2], words[1::2])]


@pytest.mark.parametrize("case, keyed, idle", [("from_pos", "dkp", "dkn"),
                                               ("from_neg_loaded", "dkn", "dkp")])
def test_the_old_mode_group_closes_at_the_close(case, keyed, idle):
    text = study.deck(case)
    close = study.PLAN.close()
    assert pwl(text, f"v{keyed}_phase")[1:] == [(close, 0), (close + 0.015, 1)]
    assert pwl(text, f"v{idle}_phase") == [(0, 0)]
    swing = pwl(text, f"v{keyed}_swing")
    assert swing[-2:] == [(close, 0), (close + study.PLAN.key_up, 1)]
    vstart = close + study.PLAN.vstart_delay
    assert pwl(text, "vdks_phase")[1:] == [(vstart, 0), (vstart + 0.015, 1)]


def test_key_lines_start_with_the_ramp_down():
    text = study.deck("from_pos")
    start = study.PLAN.keys_start()
    assert pwl(text, "vkeys") == [(0, 0), (start, 0), (start + 0.015, 1)]
    assert pwl(text, "vswing")[1:] == [(study.PLAN.settle, 1),
                                       (study.PLAN.settle + study.PLAN.ramp_down, 0)]


def test_load_sinks_toward_zero_in_both_modes():
    assert re.search(r"^iload vout 0 1e-07$", study.deck("from_pos_loaded"), re.M)
    assert re.search(r"^iload 0 vout 1e-07$", study.deck("from_neg_loaded"), re.M)
    assert "iload" not in study.deck("from_neg")


def test_plan_changes_reach_the_deck():
    plan = replace(study.PLAN, ramp_down=20)
    text = study.deck("from_pos", plan)
    assert pwl(text, "vswing")[-1] == (plan.settle + 20, 0)
    assert re.search(rf"^tran \S+ {plan.end() * 1e-6:g}$", text, re.M)


def test_unknown_case_fails():
    with pytest.raises(StudyError, match="from_zero"):
        study.deck("from_zero")


def test_network_nodes_start_at_their_well():
    text = study.deck("from_pos")
    levels = dict(re.findall(r"v\(([\w.]+)\)=(-?[\d.]+)", text))
    assert float(levels["xs4.kb1"]) == pytest.approx(float(levels["xs4.vn"]))
    assert float(levels["xs4.kb2"]) == pytest.approx(float(levels["xs4.vn"]) + study.STATIC_HIGH)
    assert float(levels["xsu.ss1"]) == pytest.approx(float(levels["xsu.pw"]) + study.STATIC_HIGH)


# residuals

class Waves:
    def __init__(self, levels):
        self.levels = levels

    def __call__(self, net):
        return np.array([1.0, self.levels[net]])


def chain_levels(vout1, vout2, vout3, vout):
    return {"vout1": vout1, "vout2": vout2, "vout3": vout3, "vout": vout}


@pytest.mark.parametrize("levels, worst", [((0.04, 0.01, 0.01, 0.01), "step1"),
                                           ((-0.01, 0.03, 0.03, 0.03), "step2"),
                                           ((0.0, 0.0, -0.02, -0.05), "vout")])
def test_residuals_pick_the_largest_in_any_order(levels, worst):
    found = study.residuals(Waves(chain_levels(*levels)))
    assert max(found, key=found.get) == worst


def test_residual_just_past_the_limit():
    found = study.residuals(Waves(chain_levels(0.0, 0.0, 0.0, study.RESIDUAL + 0.001)))
    assert max(found.values()) > study.RESIDUAL
    found = study.residuals(Waves(chain_levels(0.0, 0.0, 0.0, study.RESIDUAL - 0.001)))
    assert max(found.values()) < study.RESIDUAL


def test_a_run_without_its_waves_fails(tmp_path):
    with pytest.raises(Exception, match="discharge_chain.txt"):
        study.figures("from_pos", tmp_path)


# flips and the report

def test_flip_deck_follows_the_cycle_model():
    text = study.deck("flip_to_neg")
    assert "positive ties closed" in text and "cold start negative" in text
    phase = pwl(text, "vdkp_phase")
    assert [level for _, level in phase] == [0, 0, 1, 1, 0]
    assert pwl(text, "vdkn_phase") == [(0, 0)]
    assert re.search(r"^vswing_12 swing_12 0 pwl\(", text, re.M)


def test_key_shape_ramps_only_at_a_close():
    text = study.deck("flip_to_pos")
    close = [time for time, level in pwl(text, "vdkn_phase")][1]
    swing = pwl(text, "vdkn_swing")
    assert swing[1:] == [(close - study.PLAN.key_down, 1), (close, 0),
                         (close + study.PLAN.key_up, 1)]


def test_report_marks_missing_and_failed_figures():
    found = study.found_figures(["flip_to_neg: x", "settle_us = 300.0", "max_pair_v = 1.8"])
    assert found["settle_us"] == "300.0" and found["residual_v"] == "-"
    assert set(study.found_figures(["error: ngspice failed"]).values()) == {"error"}
    assert set(study.found_figures([]).values()) == {"error"}


def test_a_close_inside_the_ramp_of_the_one_before_ramps_down_from_there():
    from fractions import Fraction

    class Ties:
        points = [(Fraction(0), 0), (Fraction(76), 0), (Fraction(76), 1), (Fraction(80), 1),
                  (Fraction(80), 0), (Fraction(88), 0), (Fraction(88), 1)]
    phase, swing = study.key_shape(Ties())
    words = swing.split()
    points = [(float(t.rstrip("u")), float(v)) for t, v in zip(words[::2], words[1::2])]
    assert points == [(0, 1), (73, 1), (76, 0), (85, 0.45), (88, 0), (108, 1)]
