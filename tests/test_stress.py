"""Stress of a run from its flattened netlist, on small written decks, cells and waveforms."""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from spotbiaslib.checks import stress
from spotbiaslib.checks.steady import SteadyError
from spotbiaslib.checks.stress import StressError

CASES = Path(__file__).parent / "cases" / "stress"
FIXTURES = Path(__file__).parent / "fixtures"
DECK = CASES / "top.sp"
CELLS = CASES / "cells.spice"

# a = 0 V into the two-leaf chain xo and the lone leaf xl
LEVELS = {"a": 0.0, "b": 0.0, "c": 1.7, "vdd": 1.75, "xo.m": 1.7,
          "xo.xl1.mid": 0.0, "xo.xl2.mid": 0.0, "xl.mid": 0.0}
TIME = np.linspace(0, 1e-6, 11)


def write(folder, levels=LEVELS, bumps=(), drop=()):
    """A wrdata file of constant levels, each bump (node, volts) added at t = 0.5 us."""
    columns = {node: np.full_like(TIME, level) for node, level in levels.items()
               if node not in drop}
    for node, volts in bumps:
        columns[node][5] += volts
    lines = [" ".join(["time"] + [f"v({node})" for node in columns])]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in zip(TIME, *columns.values())]
    path = folder / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, deck=DECK, netlists=(CELLS,), wells=None, **window):
    """Figures of a run as a dict, and the lines that name what set them."""
    lines = stress.measure(deck, list(netlists), path, wells, **window)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in lines if " = " in line)}
    return figures, lines


def said(lines, figure):
    return next(line for line in lines if line.startswith(f"{figure} set by")
                or line.startswith(f"{figure}:"))


# flattening

def test_nested_cells_are_flattened():
    design = stress.flatten(DECK, [CELLS])
    places = [(mos.place, mos.name) for mos in design.transistors]
    assert places == [(place, name) for place in ("xo.xl1", "xo.xl2", "xl")
                      for name in ("XMn1", "XMp1", "XMn2")]
    inner = {mos.nets["s"] for mos in design.transistors if mos.name == "XMn1"}
    assert inner == {"xo.xl1.mid", "xo.xl2.mid", "xl.mid"}


def test_ports_map_to_the_parent_nets():
    design = stress.flatten(DECK, [CELLS])
    nets = {(mos.place, mos.name): mos.nets for mos in design.transistors}
    assert nets[("xo.xl1", "XMp1")] == {"d": "xo.m", "g": "a", "s": "vdd", "b": "vdd"}
    assert nets[("xo.xl2", "XMp1")] == {"d": "b", "g": "xo.m", "s": "vdd", "b": "vdd"}
    # gnd at the top and VSS through two ports are the same ground
    assert nets[("xl", "XMn2")] == {"d": "xl.mid", "g": "a", "s": "0", "b": "0"}
    assert nets[("xo.xl2", "XMn2")]["b"] == "0"


def test_junction_sense_of_nfet_and_pfet():
    design = stress.flatten(DECK, [CELLS])
    pairs = {(junction.anode, junction.cathode): junction for junction in design.junctions}
    # n+ diffusions under their p body, p+ diffusions over their n-well, none to itself
    assert set(pairs) == {(anode, cathode) for place, out in
                          (("xo.xl1", "xo.m"), ("xo.xl2", "b"), ("xl", "c"))
                          for anode, cathode in (("0", out), ("0", f"{place}.mid"),
                                                 (out, "vdd"))}
    assert pairs[("0", "b")].name == "n+ drain out of XMn1 to body vss"
    assert pairs[("b", "vdd")].name == "p+ drain out of XMp1 to n-well nwell"
    assert pairs[("b", "vdd")].place == "xo.xl2"


def test_well_records_add_their_junctions(tmp_path):
    shutil.copy(CASES / "leaf.json", tmp_path)
    design = stress.flatten(DECK, [CELLS], tmp_path)
    assert design.records == ["leaf"] and design.cells == ["leaf", "outer"]
    wells = [junction for junction in design.junctions if junction.name.startswith("n-well")]
    assert [(junction.anode, junction.cathode) for junction in wells] == [("0", "vdd")]

    # n-well below the substrate: the record's junction sets the figure
    levels = dict(LEVELS, vdd=-0.15, c=-0.05, b=-0.05) | {"xo.m": -0.05}
    figures, lines = run(write(tmp_path, levels), wells=tmp_path)
    assert figures["max_forward_v"] == pytest.approx(0.15) and figures["junctions"] == 10
    assert said(lines, "max_forward_v").startswith(
        "max_forward_v set by n-well nwell to substrate in xo.xl1")
    assert "well records: leaf; none for outer" in lines


# figures

@pytest.mark.parametrize("drop", [0.101, 0.099])
def test_pair_either_side_of_the_limit(tmp_path, drop):
    # mid of the second leaf below ground: gate-source of its XMn1 grows to 1.7 V + drop
    figures, lines = run(write(tmp_path, bumps=[("xo.xl2.mid", -drop)]))
    assert figures["max_pair_v"] == pytest.approx(1.7 + drop, abs=1e-4)
    assert (figures["max_pair_v"] > 1.8) == (drop > 0.1)
    assert said(lines, "max_pair_v") == "max_pair_v set by XMn1 g-s in xo.xl2 at 0.500 us"
    assert figures["devices"] == 9 and figures["junctions"] == 9


@pytest.mark.parametrize("rise", [0.201, 0.199])
def test_junction_either_side_of_the_limit(tmp_path, rise):
    # m over the n-well of the first leaf
    figures, lines = run(write(tmp_path, bumps=[("xo.m", 0.05 + rise)]))
    assert figures["max_forward_v"] == pytest.approx(rise, abs=1e-4)
    assert (figures["max_forward_v"] > 0.2) == (rise > 0.2)
    assert said(lines, "max_forward_v") == ("max_forward_v set by p+ drain out of XMp1 to "
                                            "n-well nwell in xo.xl1 at 0.500 us")


def test_reversed_junctions_give_zero(tmp_path):
    figures, lines = run(write(tmp_path))
    assert figures["max_forward_v"] == 0.0
    assert said(lines, "max_forward_v") == "max_forward_v: every junction stays reversed"
    assert figures["max_pair_v"] == pytest.approx(1.75)


def test_nfet_diffusion_below_its_body_is_forward(tmp_path):
    figures, lines = run(write(tmp_path, bumps=[("b", -0.12)]))
    assert figures["max_forward_v"] == pytest.approx(0.12)
    assert said(lines, "max_forward_v").startswith(
        "max_forward_v set by n+ drain out of XMn1 to body vss in xo.xl2")

    # the same diffusion raised stays reversed on both junctions
    figures, lines = run(write(tmp_path, bumps=[("b", 1.7)]))
    assert figures["max_forward_v"] == 0.0


@pytest.mark.parametrize("first, second", [(0.06, 0.09), (0.09, 0.06)])
def test_worst_pair_in_either_order(tmp_path, first, second):
    bumps = [("xo.xl1.mid", -first), ("xl.mid", -second)]
    figures, lines = run(write(tmp_path, bumps=bumps))
    assert figures["max_pair_v"] == pytest.approx(1.7 + max(first, second))
    place = "xo.xl1" if first > second else "xl"
    assert said(lines, "max_pair_v").startswith(f"max_pair_v set by XMn1 d-s in {place} at")


@pytest.mark.parametrize("first, second", [(0.21, 0.3), (0.3, 0.21)])
def test_worst_junction_in_either_order(tmp_path, first, second):
    bumps = [("xo.m", 0.05 + first), ("c", 0.05 + second)]
    figures, lines = run(write(tmp_path, bumps=bumps))
    assert figures["max_forward_v"] == pytest.approx(max(first, second))
    place = "xo.xl1" if first > second else "xl"
    assert said(lines, "max_forward_v").endswith(f"in {place} at 0.500 us")


def test_window_leaves_out_what_lies_outside(tmp_path):
    path = write(tmp_path, bumps=[("xo.xl2.mid", -0.2)])
    figures, _ = run(path, start=0.6e-6)
    assert figures["max_pair_v"] == pytest.approx(1.75)
    figures, _ = run(path, start=0.4e-6, stop=0.6e-6)
    assert figures["max_pair_v"] == pytest.approx(1.9)


# garbled input

def edited(folder, old, new):
    """A copy of the cells with one text replaced."""
    text = CELLS.read_text()
    assert old in text
    path = folder / "cells.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, match", [
    ("Rleak mid VSS 1e9", "Qleak mid VSS a npn", "cannot read"),
    ("XMn2 mid in VSS VSS", "XMn2 mid in VSS", "3 nets"),
    ("XMn2 mid in VSS VSS", "XMn2 mid w=1 in VSS VSS", "cannot read"),
    ("sky130_fd_pr__nfet_01v8 w = 1", "nfet_01v8 w = 1", "neither a subcircuit"),
    ("sky130_fd_pr__nfet_01v8 w = 1", "sky130_fd_pr__esd_nfet_01v8 w = 1", "neither a MOS"),
    ("xl2 m b w VSS leaf", "xl2 m b w leaf", "3 nets for the 4 ports"),
    ("xl2 m b w VSS leaf", "xl2 m b w VSS outer", "contains itself"),
    (".ends outer", "", "no .ends"),
    (".ends outer", ".ends outer\nxl3 a b w VSS leaf", "outside a .subckt"),
])
def test_garbled_netlist_fails(tmp_path, old, new, match):
    with pytest.raises(StressError, match=match):
        run(write(tmp_path), netlists=[edited(tmp_path, old, new)])


def test_cell_defined_twice_differently_fails(tmp_path):
    path = edited(tmp_path, "xl2 m b", "xl2 b m")
    with pytest.raises(StressError, match="defined again"):
        run(write(tmp_path), netlists=[CELLS, path])
    # the same definition twice is the same cell
    figures, _ = run(write(tmp_path), netlists=[CELLS, CELLS])
    assert figures["devices"] == 9


def test_missing_node_in_the_waveforms_fails(tmp_path):
    with pytest.raises(StressError, match="xo.xl2.mid"):
        run(write(tmp_path, drop=["xo.xl2.mid"]))


def test_empty_device_list_fails(tmp_path):
    deck = tmp_path / "passive.sp"
    deck.write_text("Passives only\nxp a b passive\n.end\n")
    with pytest.raises(StressError, match="no MOS"):
        run(write(tmp_path), deck=deck, netlists=[CASES / "passive.spice"])


def test_empty_junction_list_fails(tmp_path):
    deck = tmp_path / "tied.sp"
    deck.write_text("One nfet tied to its body\n"
                    "xm1 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n")
    with pytest.raises(StressError, match="no junction"):
        run(write(tmp_path), deck=deck, netlists=[])


def test_missing_well_record_fails(tmp_path):
    with pytest.raises(StressError, match="no well record for leaf"):
        run(write(tmp_path), wells=tmp_path)


@pytest.mark.parametrize("text, match", [
    ("{\"cell\": \"leaf\", \"wells\": [", "cannot read"),
    ('{"cell": "outer", "wells": []}', "not a well record of leaf"),
    ('{"cell": "leaf"}', "no list of wells"),
    ('{"cell": "leaf", "wells": [{"kind": "substrate", "anode": "VSS", "name": "n-well"}]}',
     "needs kind, anode, cathode and name"),
    ('{"cell": "leaf", "wells": [{"kind": "substrate", "anode": "VSS", "cathode": "nw", '
     '"name": "n-well"}]}', "nw is no net of leaf"),
])
def test_garbled_well_record_fails(tmp_path, text, match):
    (tmp_path / "leaf.json").write_text(text)
    with pytest.raises(StressError, match=match):
        run(write(tmp_path), wells=tmp_path)


def test_empty_window_fails(tmp_path):
    with pytest.raises(StressError, match="no point"):
        run(write(tmp_path), start=2e-6, stop=3e-6)


def test_missing_files_fail(tmp_path):
    with pytest.raises(StressError, match="cannot read"):
        run(write(tmp_path), netlists=[tmp_path / "none.spice"])
    with pytest.raises(SteadyError, match="cannot read"):
        run(tmp_path / "none.txt")


def test_a_net_written_twice_fails(tmp_path):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    lines = [lines[0] + " a"] + [line + " 0" for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StressError, match="a is written twice"):
        run(path)


# command

def test_command_prints_figures(capsys):
    argv = ["--deck", str(DECK), "--netlist", str(CELLS), "--waves", str(CASES / "waves.txt"),
            "--prefix", "cold_pos", "--list"]
    assert stress.main(argv) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "nfet XMn1 in xo.xl1: d xo.m, g a, s xo.xl1.mid, b 0"
    assert "junction 0 to xo.xl1.mid: n+ source mid of XMn1 to body vss in xo.xl1" in printed
    assert printed[-6:] == [
        "cold_pos_devices = 9",
        "cold_pos_junctions = 9",
        "cold_pos_max_pair_v = 1.7800",
        "cold_pos_max_pair_v set by XMn1 g-s in xo.xl2 at 0.500 us",
        "cold_pos_max_forward_v = 0.0800",
        "cold_pos_max_forward_v set by n+ source mid of XMn1 to body vss in xo.xl2 at 0.500 us"]
    assert "well records: none read, no --wells given" in printed


def test_command_fails_with_a_message(tmp_path, capsys):
    argv = ["--deck", str(DECK), "--netlist", str(CELLS), "--waves", str(CASES / "waves.txt")]
    assert stress.main(argv + ["--wells", str(tmp_path)]) == 1
    assert "no well record for leaf" in capsys.readouterr().err
    with pytest.raises(SystemExit) as exit:
        stress.main(argv[:4])
    assert exit.value.code == 1


# extracted netlist

def test_extracted_stage():
    # spot_cp_stage.spice is the netlist that Magic extracted in
    # `signoff sim signoff/stages.toml chain_pos --corner tt`, copied from
    # build/signoff/stages.sim.chain_pos/netlists/
    netlist = FIXTURES / "spot_cp_stage.spice"
    design = stress.flatten(CASES / "stage.sp", [netlist])
    # 14 device lines: one a finger for the 12 MOS, and the two MIM capacitors
    devices = [line for line in netlist.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 14 and sum("cap_mim_m3_1" in line for line in devices) == 2
    assert len(design.transistors) == 12

    cell = {}
    stress.read_netlist(netlist, cell, set())
    nets = cell["spot_cp_stage"].nets
    assert {"x1", "x2", "vn", "vp"} < nets
    listed = {net for mos in design.transistors for net in mos.nets.values()}
    listed |= {net for junction in design.junctions for net in (junction.anode, junction.cathode)}
    assert all(net.removeprefix("xs1.") in nets for net in listed)
    assert {net for net in listed if net.startswith("xs1.")} == {
        "xs1.x1", "xs1.x2", "xs1.vn", "xs1.vp"}
    assert {mos.kind for mos in design.transistors} == {"n", "p"}


def test_wells_folder_of_the_extracted_stage(tmp_path):
    record = {"cell": "spot_cp_stage", "wells": [
        {"kind": "p-well", "anode": "vn", "cathode": "w", "name": "p-well vn to deep n-well w"},
        {"kind": "substrate", "anode": "VSS", "cathode": "w",
         "name": "deep n-well w to substrate"}]}
    (tmp_path / "spot_cp_stage.json").write_text(json.dumps(record))
    design = stress.flatten(CASES / "stage.sp", [FIXTURES / "spot_cp_stage.spice"], tmp_path)
    pairs = {(junction.anode, junction.cathode) for junction in design.junctions}
    assert {("xs1.vn", "w"), ("vss", "w")} <= pairs
