"""Unit cases R2 and R4 of the pump stage: the fall time of w1 and the doubler length choice."""

import subprocess
from pathlib import Path

import pytest

from spotbiaslib.checks import crossing
from spotbiaslib.checks.crossing import WaveError, fall_time, read_wave, value_at
from spotbiaslib.sizing import length as sweep
from spotbiaslib.sizing.length import (CASES, LOADED_SHARE, MARGIN, UNLOADED_SHARE, LengthError,
                                       changed, choose, deck, figures, figures_of, printed,
                                       variant)
from spotbiaslib.sizing.stage import SIZES, STAGE, schematic
from spotbiaslib.tech.models import model_folder

ROOT = Path(__file__).resolve().parent.parent


def wave(folder, rows, name="w.dat"):
    path = folder / name
    path.write_text("".join(f" {time:.10e}  {value:.10e} \n" for time, value in rows))
    return path


# fall time

def test_fall_is_interpolated():
    assert fall_time([0, 1e-6, 2e-6], [1.0, 0.6, 0.0], 0.3) == pytest.approx(1.5e-6)


@pytest.mark.parametrize("lowest, falls", [(0.0499, True), (0.0501, False)])
def test_level_just_past_the_limit(lowest, falls):
    found = fall_time([0, 1e-6, 2e-6], [0.82, 0.3, lowest], 0.05)
    assert (found is not None) == falls


def test_first_fall_counts_when_the_wave_comes_back():
    assert fall_time([0, 1, 2, 3, 4], [1.0, 0.0, 1.0, 0.0, 1.0], 0.5) == pytest.approx(0.5)


def test_wave_that_starts_low_is_refused():
    with pytest.raises(WaveError, match="starts at"):
        fall_time([0, 1], [0.05, 0.0], 0.05)


def test_value_between_points_and_outside():
    assert value_at([0, 2], [0.0, 1.0], 0.5) == pytest.approx(0.25)
    with pytest.raises(WaveError, match="outside"):
        value_at([0, 2], [0.0, 1.0], 2.5)


# waves

def test_wave_is_read(tmp_path):
    times, values = read_wave(wave(tmp_path, [(0, 0.82), (1e-9, 0.5)]))
    assert times == [0, 1e-9] and values == [0.82, 0.5]


def test_missing_wave_fails(tmp_path):
    with pytest.raises(WaveError, match="not found"):
        read_wave(tmp_path / "nothere.dat")


@pytest.mark.parametrize("text, message", [
    (" 0 0.82\n 1e-9 0.5 0.1\n", "not a line of time and value"),
    (" 0 0.82\n 1e-9 abc\n", "not a line of time and value"),
    (" 0 0.82\n 1e-9 nan\n", "not a finite number"),
    (" 0 0.82\n 0 0.5\n", "does not follow"),
    (" 0 0.82\n", "1 points"),
    ("", "0 points"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        read_wave(path)


def test_wave_that_never_falls_reports_its_window(tmp_path, capsys):
    path = wave(tmp_path, [(0, 0.82), (10e-6, 0.5), (30e-6, 0.3)])
    assert crossing.main([str(path), "--name", "w1", "--level", "0.05", "--at", "20e-6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["w1_fall_us = 30", "w1_20us_mv = 400"]


def test_wave_that_ends_at_the_printed_time_fails(tmp_path, capsys):
    path = wave(tmp_path, [(0, 0.82), (20e-6, 0.5)])
    assert crossing.main([str(path), "--name", "w1", "--level", "0.05", "--at", "20e-6"]) == 1
    assert "must run past" in capsys.readouterr().err


def test_missing_wave_exits_non_zero(tmp_path, capsys):
    assert crossing.main([str(tmp_path / "no.dat"), "--name", "w1", "--level", "0.05",
                          "--at", "20e-6"]) == 1
    assert capsys.readouterr().out == ""


# the well fall deck on the schematic

def ss_cold_header():
    """The kit's library at ss and -40 C, in place of the header that signoff writes."""
    library = model_folder("combined") / "sky130.lib.spice"
    return f".lib {library} ss\n.temp -40\n.param vdd=1.8\n.param vdrv=0.9\n"


def run_well_fall(folder, stage, measure=False):
    """The well_fall deck at ss_cold, with ngspice's own crossing measure as a second reading
    of the fall."""
    title, *body = (ROOT / "benches/well_fall.sp").read_text().splitlines(keepends=True)
    text = title + ss_cold_header() + stage + "".join(body)
    if measure:
        text = text.replace(".endc", "meas tran wfall when v(w)=0.05 fall=1\n"
                                     "print wfall > wfall.txt\n.endc")
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(sweep.SPICEINIT)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    times, values = read_wave(folder / "well_fall.dat")
    return fall_time(times, values, 0.05), value_at(times, values, 20e-6)


def test_well_fall_holds_on_the_schematic(tmp_path):
    fall, level = run_well_fall(tmp_path, schematic(STAGE), measure=True)
    assert fall is not None and fall < 20e-6, "w1 never fell below 50 mV within 20 us"
    assert abs(level) < 0.05, f"w1 at {level * 1e3:.0f} mV after 20 us"
    second = printed((tmp_path / "wfall.txt").read_text(), ["wfall"])["wfall"]
    assert fall == pytest.approx(second, rel=0.02)


def test_well_fall_fails_with_the_gate_on_vp(tmp_path):
    stage = schematic(STAGE)
    old = stage.replace("XMw2 w vout wprev w", "XMw2 w vp wprev w")
    assert old != stage
    fall, level = run_well_fall(tmp_path, old)
    assert fall is None and level > 0.05


# doubler length: the choice

def margin_table(weak_margins, leaky_margins):
    weak = {length: LOADED_SHARE + margin for length, margin in weak_margins.items()}
    leaky = {length: UNLOADED_SHARE + margin for length, margin in leaky_margins.items()}
    return weak, leaky


@pytest.mark.parametrize("margin, chosen", [(MARGIN + 1e-4, 0.5), (MARGIN - 1e-4, 1.0)])
def test_margin_just_past_the_limit(margin, chosen):
    weak, leaky = margin_table({0.5: 0.2, 1.0: 0.2}, {0.5: margin, 1.0: 0.1})
    assert choose(weak, leaky)[0] == chosen


@pytest.mark.parametrize("weak_margin, leaky_margin", [(0.2, 0.01), (0.01, 0.2)])
def test_smaller_margin_of_the_two_counts(weak_margin, leaky_margin):
    weak, leaky = margin_table({0.5: weak_margin, 1.0: 0.1}, {0.5: leaky_margin, 1.0: 0.1})
    length, margins = choose(weak, leaky)
    assert length == 1.0
    assert margins[0.5] == pytest.approx(0.01)


@pytest.mark.parametrize("order", [(0.5, 1.0, 2.0), (2.0, 1.0, 0.5)])
def test_shortest_passing_length_in_either_order(order):
    weak, leaky = margin_table({length: 0.2 for length in order},
                               {length: 0.1 + length for length in order})
    assert choose(weak, leaky)[0] == 0.5


def test_no_passing_length_fails():
    weak, leaky = margin_table({0.5: 0.2, 1.0: 0.2}, {0.5: -0.1, 1.0: 0.04})
    with pytest.raises(LengthError, match="the best is 1 um with 40 mV"):
        choose(weak, leaky)


@pytest.mark.parametrize("weak, leaky", [({}, {}), ({0.5: 1.0}, {1.0: 1.0})])
def test_unequal_or_empty_tables_fail(weak, leaky):
    with pytest.raises(LengthError, match="the two corners give lengths"):
        choose(weak, leaky)


# doubler length: printouts

def printout(folder, name, values, extra=""):
    path = folder / "command.log"
    path.write_text("".join(f"{name}_{sweep.label(length)} = {value}\n"
                            for length, value in values.items()) + extra)
    return path


def test_printout_is_read(tmp_path):
    values = {length: 0.8 - length / 10 for length in sweep.LENGTHS}
    path = printout(tmp_path, "pos_gain", values, "pos_gain = 0.6\nneg_gain_l0p50 = 0.1\n")
    assert figures_of(path, "pos_gain") == pytest.approx(values)


def test_printout_missing_a_length_fails(tmp_path):
    path = printout(tmp_path, "pos_gain", {length: 0.8 for length in sweep.LENGTHS[1:]})
    with pytest.raises(LengthError, match="no pos_gain for the lengths 0.35"):
        figures_of(path, "pos_gain")


def test_garbled_printout_fails(tmp_path):
    values = {length: 0.8 for length in sweep.LENGTHS if length != 1.0}
    path = printout(tmp_path, "pos_gain", values, "pos_gain_l1p00 = 0.8x\n")
    with pytest.raises(LengthError, match="has no number"):
        figures_of(path, "pos_gain")


def test_length_printed_twice_fails(tmp_path):
    path = printout(tmp_path, "pos_gain", {length: 0.8 for length in sweep.LENGTHS},
                    "pos_gain_l1p00 = 0.8\n")
    with pytest.raises(LengthError, match="printed twice"):
        figures_of(path, "pos_gain")


def test_missing_printout_fails(tmp_path):
    with pytest.raises(LengthError, match="not found"):
        figures_of(tmp_path / "command.log", "pos_gain")


def test_choice_command_prints_the_length(tmp_path, capsys):
    (tmp_path / "ss").mkdir()
    (tmp_path / "ff").mkdir()
    weak = printout(tmp_path / "ss", "neg_slow_gain", {length: 0.8 for length in sweep.LENGTHS})
    leaky = printout(tmp_path / "ff", "pos_gain",
                     {length: 0.7 + length / 12 for length in sweep.LENGTHS})
    assert sweep.main(["choose", "--ss-cold", str(weak), "--ff-hot", str(leaky)]) == 0
    assert "chosen_l_um = 0.75" in capsys.readouterr().out.splitlines()


# doubler length: ngspice output and figures

def test_printed_values():
    text = "unloaded_drawn = -8.1e-01\nloaded_drawn = -7.9e-01\nother = 1\n"
    assert printed(text, ["unloaded_drawn", "loaded_drawn"]) == {"unloaded_drawn": -0.81,
                                                                 "loaded_drawn": -0.79}


@pytest.mark.parametrize("text, message", [
    ("unloaded_drawn = -8.1e-01\n", "not printed by ngspice: loaded_drawn"),
    ("unloaded_drawn = 1\nunloaded_drawn = 1\nloaded_drawn = 1\n", "printed twice"),
    ("unloaded_drawn = 1\nloaded_drawn = nope\n", "has no number"),
])
def test_bad_ngspice_output_fails(text, message):
    with pytest.raises(LengthError, match=message):
        printed(text, ["unloaded_drawn", "loaded_drawn"])


def test_figures_take_the_sign_of_the_mode():
    positive, negative = CASES
    found = figures(positive, "a", {"unloaded_a": 0.8, "loaded_a": 0.76, "input": 0.0})
    assert found == pytest.approx({"pos_gain": 0.8, "pos_drop_mv": 40.0})
    found = figures(negative, "a", {"unloaded_a": -1.62, "loaded_a": -1.58, "input": -0.82})
    assert found == pytest.approx({"neg_gain": 0.8, "neg_drop_mv": 40.0,
                                   "neg_slow_gain": 0.8 - sweep.SLOW * 0.04})


def test_deck_loads_towards_the_input_and_starts_from_the_predicted_levels():
    positive, negative = CASES
    text, names = deck(positive, [("drawn", STAGE)], "h.spice", "c.spice", [], "r.txt")
    assert "idrawn out_drawn 0 pwl" in text
    assert ("print unloaded_drawn > r.txt\nprint loaded_drawn >> r.txt\n"
            "print input >> r.txt\n") in text
    # the positive case starts half a swing up and must pump itself the rest of the way
    assert ".ic v(out_drawn)={0.5*vstage} v(xdrawn.vp)={0.5*vstage} v(xdrawn.vn)={0*vstage}" in text
    assert names == ["unloaded_drawn", "loaded_drawn", "input"]
    text, _ = deck(negative, [("drawn", STAGE)], "h.spice", "c.spice", [], "r.txt")
    assert "idrawn 0 out_drawn pwl" in text
    assert ".ic v(out_drawn)={-2*vstage} v(xdrawn.vp)={-1*vstage} v(xdrawn.vn)={-2*vstage}" in text
    assert "vin in 0 {-1*vstage}" in text and "vpol pol 0 {0*vstage}" in text


# doubler length: variants and sizes

def test_variant_changes_only_the_doubler_pmos_length():
    name, text = variant(1.5)
    assert name == "spot_cp_stage_l1p50"
    drawn = schematic(STAGE).splitlines()
    lines = text.splitlines()
    assert len(lines) == len(drawn)
    differing = [(a, b) for a, b in zip(drawn, lines) if a != b]
    assert differing[0] == (f".subckt {STAGE} " + drawn[1].split(None, 2)[2],
                            f".subckt {name} " + drawn[1].split(None, 2)[2])
    doubler = [b for a, b in differing[1:]]
    assert doubler and all(line.startswith(("XMp21", "XMp22")) and line.endswith("l=1.5")
                           for line in doubler)
    assert len(doubler) == 2 * SIZES["doubler_p"].fingers


def test_changed_sizes():
    sizes = changed(["well.l=1.0", "doubler_p.fingers=1", "well.model=pfet_01v8"])
    assert (sizes["well"].l, sizes["well"].model, sizes["doubler_p"].fingers) == (
        1.0, "pfet_01v8", 1)
    assert SIZES["well"].l != 1.0 or SIZES["well"].model != "pfet_01v8"


@pytest.mark.parametrize("change", ["pump.l=1", "well.depth=1", "well.l=", "well.l=long",
                                    "well.fingers=1.5", "well"])
def test_bad_size_change_fails(change):
    with pytest.raises(LengthError):
        changed([change])


def test_sweep_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sweep.main(["run"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# doubler length: the drive criterion on the schematic

def test_drive_criterion_refuses_a_plain_pfet(tmp_path):
    (tmp_path / "header.spice").write_text(ss_cold_header())
    drawn = SIZES["doubler_p"].l
    for model in ("pfet_01v8_lvt", "pfet_01v8"):
        sizes = changed([f"doubler_p.model={model}"])
        (tmp_path / model).mkdir()
        (tmp_path / model / "cells.spice").write_text(schematic(STAGE, sizes))
        table = sweep.sweep(tmp_path / model, tmp_path / "header.spice",
                            tmp_path / model / "cells.spice", lengths=(drawn,), sizes=sizes,
                            cases=[case for case in CASES if case.name == "neg"])
        assert table["drawn"] == pytest.approx(table[sweep.label(drawn)])
        passes = table["drawn"]["neg_slow_gain"] >= LOADED_SHARE
        assert passes == (model == "pfet_01v8_lvt"), f"{model}: {table['drawn']}"
