"""Sizing module: relations, beta from extraction, Cfly choice, nodes, chain and decks."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spotbiaslib.sizing import chain, check, choice, decks, devicecap, nodes, relations
from spotbiaslib.sizing.__main__ import main as sizing_main
from spotbiaslib.sizing.extraction import NetlistError, XNode, stage_beta, worst
from spotbiaslib.sizing.relations import SizingError, figures
from spotbiaslib.sizing.stage import BYPASS, STAGE
from spotbiaslib.tech.models import ModelError

CASES = Path(__file__).parent / "cases" / "sizing"
CLEAN = CASES / "stage_clean.spice"
ROOT = Path(__file__).resolve().parents[1]
PF = 1e-12
FF = 1e-15


# relations

def test_relations_match_the_hand_numbers():
    positive = figures("positive", 0.9, 1e6, 1 * PF, 0.1)
    assert positive.vout_unloaded == pytest.approx(3.2727, abs=1e-4)
    assert positive.rout == pytest.approx(1.8182e6, rel=1e-4)
    assert positive.vout_loaded == pytest.approx(3.0909, abs=1e-4)
    assert positive.ripple == pytest.approx(5e-3, rel=1e-9)
    assert positive.chain_cycles == pytest.approx(18.18, abs=0.01)
    negative = figures("negative", 0.9, 1e6, 1 * PF, 0.1)
    assert negative.vout_unloaded == pytest.approx(-1.6364, abs=1e-4)
    assert negative.vout_loaded == pytest.approx(-1.5455, abs=1e-4)
    assert negative.rout == pytest.approx(0.9091e6, rel=1e-4)


@pytest.mark.parametrize("arguments", [("sideways", 0.9, 1e6, PF, 0.1),
                                       ("positive", 0.9, 0, PF, 0.1),
                                       ("positive", 0.9, 1e6, 0, 0.1),
                                       ("positive", 0.9, 1e6, PF, -0.1)])
def test_relations_refuse_nonsense(arguments):
    with pytest.raises(SizingError):
        figures(*arguments)


def test_corners_and_limits_come_from_the_locked_files():
    names = [corner.name for corner in relations.corners()]
    assert names == ["tt", "ss_cold", "ff_hot"]
    assert relations.typical().vdrv == 0.9
    assert relations.spec_limit("vout_loaded", "min") == 2.4
    assert relations.spec_limit("ripple_loaded", "max") == 30


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("[[corner]\nname = 'tt'\n", "Expected"),
    ("kind = 'analog'\n", "has no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\n", "lacks"),
])
def test_missing_or_garbled_corner_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=message):
        relations.corners(path)


def test_missing_spec_row_or_bound_fails():
    with pytest.raises(SizingError, match="no row nothere"):
        relations.spec_limit("nothere", "min")
    with pytest.raises(SizingError, match="has no max"):
        relations.spec_limit("vout_loaded", "max")


# Cfly choice, each row just past its limit with 10 % margin at 0.6 MHz

LIMITS = {"vout_unloaded_pos": 2.8, "vout_loaded": 2.4, "ripple_loaded": 30.0}


def test_unloaded_row_just_past_its_limit():
    edge = 3.6 / (2.8 * 1.1) - 1
    assert choice.choose_cfly((edge - 1e-4) * PF, PF, 0.9, limits=LIMITS).units == 1
    assert choice.choose_cfly((edge + 1e-4) * PF, PF, 0.9, limits=LIMITS).units == 2


def test_loaded_row_just_past_its_limit():
    beta, slow = 0.1, 0.6e6
    edge = (3.6 - 2.4 * 1.1 * (1 + beta)) * slow * 2 * PF / 4
    assert choice.choose_cfly(beta * PF, PF, 0.9, limits=LIMITS,
                              iout=edge * 0.999).units == 1
    assert choice.choose_cfly(beta * PF, PF, 0.9, limits=LIMITS,
                              iout=edge * 1.001).units == 2


def test_ripple_row_just_past_its_limit_has_no_cfly():
    edge = 100e-9 / (2 * 0.6e6 * 30e-3 * 0.9)
    assert choice.choose_cfly(0.1 * PF, PF, 0.9, limits=LIMITS, cload=edge * 1.001).units == 1
    with pytest.raises(SizingError, match="no flying capacitor of 1 to 4 units"):
        choice.choose_cfly(0.1 * PF, PF, 0.9, limits=LIMITS, cload=edge * 0.999)


def test_choice_reads_the_specification_and_refuses_negative_parasitic():
    assert choice.choose_cfly(0.1 * PF, PF, 0.9).units == 1
    with pytest.raises(SizingError):
        choice.choose_cfly(-1 * FF, PF, 0.9)


def test_every_role_has_a_reason():
    assert {row[0] for row in choice.size_rows()} == set(choice.REASONS)
    sizes = dict(choice.SIZES)
    sizes.pop("well")
    with pytest.raises(SizingError, match="well"):
        choice.size_rows(sizes)


# beta from extraction

def node(net, wiring):
    return XNode(net, 1 * PF, 0.0, wiring * FF, 0.0, 0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_the_larger_beta_in_both_orders(order):
    pair = [node("x1", 30), node("x2", 40)]
    pair = pair[::-1] if order else pair
    assert worst(pair).net == "x2"
    assert worst(pair).beta == pytest.approx(0.04)


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        worst([])


def test_clean_netlist_reads_by_hand():
    result = stage_beta(CLEAN, 0.9)
    x1, x2 = result.nodes
    assert (x1.plate, x1.wiring) == (pytest.approx(42 * FF), pytest.approx(14.6 * FF))
    assert (x2.plate, x2.wiring) == (pytest.approx(42 * FF), pytest.approx(12.1 * FF))
    # two drains and one source (the swapped finger) on each node, three gates
    swing = result.swing
    junction = (devicecap.junction_capacitance("nfet_01v8", 2, 0.15, 0.58, 4.58, swing)
                + devicecap.junction_capacitance("pfet_01v8_lvt", 2, 0.5, 0.58, 4.58, swing)
                + devicecap.junction_capacitance("pfet_01v8_lvt", 2, 0.5, 0.56, 4.56, swing))
    gate = (devicecap.gate_capacitance("nfet_01v8", 2, 0.15)
            + 2 * devicecap.gate_capacitance("pfet_01v8_lvt", 2, 0.5))
    assert x1.junction == pytest.approx(junction) and x1.gate == pytest.approx(gate)
    assert x1.mim == pytest.approx(0.99987 * PF, rel=1e-4)
    assert result.worst.net == "x1"
    assert swing == pytest.approx(0.9 / (1 + result.beta), rel=1e-6)
    assert 0.03 < result.beta < 0.045


def test_netlist_with_the_larger_wiring_on_x2_picks_x2(tmp_path):
    path = tmp_path / "stage.spice"
    path.write_text(CLEAN.read_text().replace("Cw2 x1 untied_substrate 1.25e-14",
                                              "Cw2 x2 untied_substrate 1.25e-14"))
    result = stage_beta(path, 0.9)
    assert result.worst.net == "x2"
    assert result.nodes[1].wiring == pytest.approx(24.6 * FF)


@pytest.mark.parametrize("case, message", [
    ("nothere.spice", r"extracted netlist .*nothere.spice not found"),
    ("stage_no_x2.spice", r"stage_no_x2.spice: no x node 'x2'"),
    ("stage_garbled.spice", r"stage_garbled.spice:21: .*9.5e-15x"),
    ("stage_no_mim.spice", r"stage_no_mim.spice: no flying capacitor \(MIM\) on x1"),
])
def test_missing_or_garbled_netlist_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        stage_beta(CASES / case, 0.9)


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 x1 x2 2.1e-15", "Q1 x1 x2 vn", r":17: cannot parse"),
    ("Cw0 x1 x2 2.1e-15", "Cw0 x1 x2", r":17: .* is not NAME A B VALUE"),
    ("Cw0 x1 x2 2.1e-15", "R9 x1 x2 10", r"resistor R9 splits x1"),
    ("w=2 l=0.15\nX1", "w=2 l=0.15 nf=2\nX1", r":3: nf = 2"),
    ("w=2 l=0.15\nX1", "w=2 l=0.15 sa=1\nX1", r":3: cannot read parameter 'sa=1'"),
    ("X0 x1 x2 vn vn", "X0 x1 x2 vn x1", r":3: X0 has its body on x1"),
    ("X12 x1 fp", "X12 x1 fn", r":15: MIM X12 joins x1 and fn"),
    ("X0 x1 x2 vn vn sky130_fd_pr__nfet_01v8", "X0 x1 x2 vn vn sky130_fd_pr__nfet_05v0_nvt",
     r":3: X0 \(nfet_05v0_nvt\) on x1 is not a device whose capacitance we know"),
    ("X0 x1 x2 vn vn sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 ",
     "X0 x1 x2 vn vn sky130_fd_pr__nfet_01v8 ", r":3: X0 has no ad"),
    (".ends spot_cp_stage", "", r"no complete .subckt"),
    (".ends spot_cp_stage", ".ends spot_cp_stage\nCw99 x1 x2 1f", r"after .ends"),
    ("* spot_cp_stage, written", "+ x\n* spot_cp_stage, written", r"continuation before"),
])
def test_unreadable_lines_fail_with_file_and_line(tmp_path, old, new, message):
    text = CLEAN.read_text()
    assert old in text
    path = tmp_path / "stage.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(NetlistError, match=message):
        stage_beta(path, 0.9)


# device capacitance

def test_charge_equivalent_junction():
    assert devicecap.charge_equivalent(2.0, 1.0, 0.5, 0.0) == 2.0
    assert devicecap.charge_equivalent(3.0, 1.0, 0.5, 3.0) == pytest.approx(2.0)
    with pytest.raises(ModelError, match="grading"):
        devicecap.charge_equivalent(1.0, 1.0, 1.0, 1.0)


def test_device_cards_need_exactly_one_bin_and_a_known_model():
    assert devicecap.card("nfet_01v8", 2, 0.15)["bin"].startswith("nshort_model.")
    with pytest.raises(ModelError, match="0 bins match"):
        devicecap.card("nfet_01v8", 2, 500)
    with pytest.raises(ModelError, match="no device capacitance for 'nokit_fet'"):
        devicecap.card("nokit_fet", 2, 0.15)


def test_junction_perimeter_below_the_gate_edge_fails():
    with pytest.raises(ModelError, match="less than the device has"):
        devicecap.junction_capacitance("nfet_01v8", 2, 0.15, 0.58, 1.0, 0.8)


# predicted nodes and the chain

IDEAL = {"positive": [(0, 0.9, -0.9, 0.9), (0.9, 1.8, 0, 1.8), (1.8, 2.7, 0.9, 2.7),
                      (2.7, 3.6, 1.8, 3.6)],
         "negative": [(0, -0.9, 0.9, 0), (-0.9, -1.8, 0, 0), (-1.8, -1.8, -0.9, 0),
                      (-1.8, -1.8, -1.8, 0)]}


@pytest.mark.parametrize("mode", ["positive", "negative"])
def test_predicted_nodes_follow_the_ideal_table(mode):
    found = nodes.predicted_nodes(mode, 0.9, 0.0)
    assert [(n.vin, n.vout, n.vpol, n.w) for n in found] == [
        tuple(pytest.approx(v) for v in row) for row in IDEAL[mode]]
    scaled = nodes.predicted_nodes(mode, 0.9, 0.1)
    assert scaled[3].vout == pytest.approx(found[3].vout / 1.1)
    assert [n.bgate for n in found] == [None, None, found[0].w, found[1].w]


def test_predicted_inner_nets():
    positive = nodes.predicted_nodes("positive", 0.9, 0.0)[1]
    assert (positive.vp, positive.vn, positive.x1, positive.x2) == (1.8, 0.9, (0.9, 1.8),
                                                                     (0.9, 1.8))
    negative = nodes.predicted_nodes("negative", 0.9, 0.0)
    assert (negative[1].vp, negative[1].vn) == (-0.9, -1.8)
    assert (negative[3].vp, negative[3].vn, negative[3].x1) == (-1.8, -1.8, (-1.8, -1.8))
    with pytest.raises(SizingError):
        nodes.predicted_nodes("sideways", 0.9, 0.1)


def test_chain_connections():
    text = chain.subcircuit()
    assert " m=" not in text
    lines = [line.split() for line in text.splitlines() if line.startswith("xs")]
    assert [line[-1] for line in lines] == [STAGE, STAGE, BYPASS, BYPASS]
    # vin vout vpol fp fn wprev w VSS [bgate]
    assert lines[0][1:8] == ["VSS", "vout1", "vstart", "fp12", "fn12", "VSS", "w1"]
    assert lines[2][1:10] == ["vout2", "vout3", "vout1", "fp34", "fn34", "w2", "w3", "VSS", "w1"]
    assert lines[3][1:10] == ["vout3", "vout", "vout2", "fp34", "fn34", "w3", "w4", "VSS", "w2"]


@pytest.mark.parametrize("mode", ["positive", "negative"])
def test_ic_lines_name_each_net_once(mode):
    lines = chain.ic_lines(mode, 0.9, 0.1)
    targets = [re.match(r"\.ic v\((\S+)\)=", line).group(1) for line in lines]
    assert len(targets) == len(set(targets)) == 3 + 4 + 16 + 1
    assert "xchain.xs3.x2" in targets and "vout" in targets


# decks

def test_every_deck_loads_the_kit_once_at_its_corner(tmp_path):
    betas = {mode: (0.1, "estimate") for mode in relations.STAGES}
    written = decks.write_decks(tmp_path, tmp_path, betas)
    expected = {(mode, corner.name): corner for corner in relations.corners()
                for mode in relations.STAGES}
    assert sorted(p.name for p in written) == sorted(f"chain_{m}_{c}.sp" for m, c in expected)
    for (mode, name), corner in expected.items():
        text = (tmp_path / f"chain_{mode}_{name}.sp").read_text()
        libs = [line for line in text.splitlines() if line.lower().startswith(".lib")]
        assert len(libs) == 1
        assert libs[0].endswith(f"combined/sky130.lib.spice {corner.process}")
        assert f".temp {corner.temp:g}" in text
        assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_one_deck_runs_in_ngspice(tmp_path):
    build = tmp_path / "build"
    sizing_main(["write", str(build)])
    done = subprocess.run(["ngspice", "-b", "chain_positive_tt.sp"], cwd=build / "sizing",
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    match = re.search(r"^vout\s*=\s*([-+0-9.e]+)", done.stdout, re.M)
    assert match, done.stdout[-2000:]
    assert 3.0 < float(match.group(1)) < 3.6


# command line

def test_command_line_needs_an_extracted_netlist(tmp_path, capsys):
    assert sizing_main(["--build", str(tmp_path)]) == 1
    assert "no extracted netlist yet" in capsys.readouterr().err
    assert sizing_main(["--build", str(tmp_path), "--beta-estimate"]) == 0
    assert "ESTIMATE" in capsys.readouterr().out


@pytest.mark.parametrize("larger_cell", [BYPASS, STAGE])
def test_command_line_reads_beta_from_the_netlists(tmp_path, capsys, larger_cell):
    folder = tmp_path / "signoff" / "stages" / "netlists"
    folder.mkdir(parents=True)
    larger = CLEAN.read_text().replace("Cw5 x2 untied_substrate 5e-16",
                                       "Cw5 x2 untied_substrate 5e-14")
    for cell in (STAGE, BYPASS):
        (folder / f"{cell}.spice").write_text(larger if cell == larger_cell else CLEAN.read_text())
    assert sizing_main(["--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # positive mode takes the worse of both cells, negative mode only the plain stage
    assert re.search(rf"beta, positive: \S+ from .*{larger_cell}.spice, node x2", out)
    node = "x2" if larger_cell == STAGE else "x1"
    assert re.search(rf"beta, negative: \S+ from .*{STAGE}.spice, node {node}", out)


# second simulation

def test_device_capacitance_alone_agrees_with_a_one_stage_simulation(tmp_path):
    result = check.compare(CASES / "stage_devices_only.spice", tmp_path)
    assert 0.7 < result.beta_ratio < 1.4


def test_hand_beta_and_rout_agree_with_a_one_stage_simulation(tmp_path):
    result = check.compare(CLEAN, tmp_path)
    assert 0.7 < result.beta_ratio < 1.4
    assert 0.7 < result.rout_ratio < 1.4
    # counting the plate wiring as parasitic would be off by about two
    every_line = stage_beta(CLEAN, 0.9).worst.beta_every_line
    assert every_line / result.beta_simulated > 1.6


RAMP = """* ramp in place of a stage
vout vout 0 pwl(0 0 40u {end})
.control
tran 100n 40u
meas tran unloaded avg v(vout) from=19u to=20u
meas tran unloaded_before avg v(vout) from=18u to=19u
meas tran loaded avg v(vout) from=39u to=40u
{last}
.endc
.end
"""


@pytest.mark.parametrize("deck, message", [
    ("* broken\nvout vout\n.end\n", "ngspice failed"),
    (RAMP.format(end=0.001, last=""), "no loaded_before"),
    (RAMP.format(end=0.4, last="meas tran loaded_before avg v(vout) from=38u to=39u"),
     "unloaded vout still moves"),
])
def test_one_stage_run_fails_on_a_broken_or_unsettled_deck(tmp_path, deck, message):
    with pytest.raises(SizingError, match=message):
        check.run(deck, tmp_path)


def test_one_stage_run_reads_a_settled_deck(tmp_path):
    deck = RAMP.format(end=0.001, last="meas tran loaded_before avg v(vout) from=38u to=39u")
    assert check.run(deck, tmp_path)["loaded"] == pytest.approx(0.001 * 39.5 / 40, rel=1e-3)


def test_one_stage_deck_needs_known_ports(tmp_path):
    path = tmp_path / "stage.spice"
    path.write_text(CLEAN.read_text().replace("wprev w VSS", "wprev w VSS extra"))
    with pytest.raises(SizingError, match="ports extra have no bench net"):
        check.deck(path, [], 0.9, 0.85)


def test_ic_lines_for_stages_placed_in_the_deck():
    lines = chain.ic_lines("positive", 0.9, 0.0, instance=None)
    assert ".ic v(xs2.vp)=1.8000" in lines and ".ic v(vout1)=0.9000" in lines


def test_write_fails_on_a_garbled_netlist_and_waits_for_a_missing_one(tmp_path, capsys):
    decks_written = sizing_main(["write", str(tmp_path)])
    assert decks_written == 0
    assert "no extracted netlist yet" in (tmp_path / "sizing" / "chain_positive_tt.sp").read_text()
    folder = tmp_path / "signoff" / "stages" / "netlists"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "stage_garbled.spice", folder / f"{STAGE}.spice")
    shutil.copy(CLEAN, folder / f"{BYPASS}.spice")
    assert sizing_main(["write", str(tmp_path)]) == 1
    assert "spot_cp_stage.spice:21" in capsys.readouterr().err
