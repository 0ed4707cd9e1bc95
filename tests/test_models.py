"""Reader of the kit's model files, and the model faults that every hand value must fail on."""

import pytest

from conftest import FET, MIM_LIBRARY, MIM_MODEL, MIM_TYPICAL
from spotbiaslib.checks.pelgrom import vth_sigma
from spotbiaslib.primitives.mim import hand_capacitance
from spotbiaslib.primitives.resistor import MODEL_FILES, segment_resistance
from spotbiaslib.tech import TechError
from spotbiaslib.tech.models import (Expression, ModelError, Scope, global_params, kit_folder,
                                     model_folder, section_files, spice_number, split_assignments,
                                     statements, subcircuit)


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def value(text, **names):
    return Scope(names).evaluate(Expression(text, "test"))


# numbers

@pytest.mark.parametrize("text, number", [("2.00e-15", 2e-15), ("0.19e-15", 0.19e-15),
                                          ("-0.025u", -0.025e-6), ("0.0", 0.0), ("1meg", 1e6),
                                          ("+.5k", 500.0), ("3M", 3e-3)])
def test_spice_numbers(text, number):
    assert spice_number(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["abc", "'2e-15*mim'", "2e-15x", "", "1..2", "e5"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ModelError, match="not a number"):
        spice_number(text)


# statements

def test_statements_join_continuations_and_drop_comments(tmp_path):
    path = write(tmp_path, "a.spice", "* title\n.param a = 1 ; farad\n+ b = {a$c}\n"
                                      "  * indented comment\n+ c = 2 $ trailing\n\n"
                                      "$ whole line\nr1 x y 1k\n")
    assert statements(path) == [".param a = 1  b = {a$c}  c = 2", "r1 x y 1k"]


def test_continuation_before_any_statement_fails(tmp_path):
    with pytest.raises(ModelError, match="continuation line before any statement"):
        statements(write(tmp_path, "a.spice", "* title\n+ a = 1\n"))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        statements(tmp_path / "nothere.spice")


# expressions

@pytest.mark.parametrize("text, number", [
    ("{2+3*4^2}", 50.0), ("'-2**2'", -4.0), ("{(1+1)/4}", 0.5), ("7.5", 7.5), ("-0.025u", -25e-9),
    ("{max(1,2)+min(3,4)+abs(-1)+sqrt(4)}", 8.0), ("{exp(log(3))}", 3.0), ("{tanh(0)}", 0.0),
    ("{pow(2,3)}", 8.0), ("{pwr(-2,2)}", -4.0), ("{pwr(2,2)}", 4.0),
    ("{(2 > 1) + (1 >= 2) + (1 < 2) + (2 <= 2) + (1 == 1) + (1 != 1)}", 4.0),
    ("{agauss(5, 1, 3)}", 5.0), ("{2*gauss(1, 0.1, 1)}", 2.0), ("{W*L}", 6.0)])
def test_expressions_evaluate(text, number):
    assert value(text, w=2.0, l=3.0) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("{2*(3+}", r"cannot be parsed"),
    ("{2*2u}", r"cannot be parsed"),
    ("{a ? 1 : 2}", r"cannot be parsed"),
    ("{v(a, b)}", r"'v\(a, b\)' .* is not arithmetic"),
    ("{foo(1)}", r"'foo\(1\)' .* is not arithmetic"),
    ("{agauss(0, 1)}", r"is not arithmetic"),
    ("{w.real}", r"is not arithmetic"),
    ("{1 if w else 2}", r"is not arithmetic"),
    ("{1 < w < 3}", r"is not arithmetic"),
    ('{"1"}', r"is not arithmetic"),
    ("{1j}", r"is not arithmetic"),
    ("{nothere*2}", r"parameter 'nothere' is not defined"),
    ("{1/(w-2)}", r"fails"),
    ("{sqrt(-w)}", r"fails"),
])
def test_unknown_names_and_constructs_fail(text, message):
    with pytest.raises(ModelError, match=message):
        value(text, w=2.0)


def test_scope_looks_outward_only():
    inner = {"a": Expression("{b*2}"), "c": 1.0}
    outer = {"b": Expression("{c+1}"), "c": 10.0}
    scope = Scope(inner, outer)
    # b lives in the outer layer, so it sees the outer c
    assert scope("a") == 22.0
    assert scope("c") == 1.0
    with pytest.raises(ModelError, match="'d' is not defined"):
        Scope({"a": 1.0}, {"b": Expression("{d}")}, {})("b")


def test_scope_evaluates_each_parameter_once():
    calls = []

    def gauss(function, mean, spread, sigmas):
        calls.append(function)
        return mean + spread * len(calls)

    scope = Scope({"x": Expression("{agauss(1, 1, 1)}"), "y": Expression("{x + x}")}, gauss=gauss)
    assert scope("y") == 4.0
    assert calls == ["agauss"]


def test_circular_parameter_fails():
    with pytest.raises(ModelError, match="'a' is circular"):
        Scope({"a": Expression("{b}"), "b": Expression("{a+1}")})("a")


def test_assignments_read_braced_quoted_and_bare_values():
    head, pairs = split_assignments("x0 r0 r1 sub model L = {l*2} w=0.35 M='1+1' e = 2 == 3")
    assert head == ["x0", "r0", "r1", "sub", "model"]
    assert {name: p.text for name, p in pairs.items()} == {
        "l": "{l*2}", "w": "0.35", "m": "'1+1'", "e": "2 == 3"}
    with pytest.raises(ModelError, match="b has no value"):
        split_assignments("a = 1 b =")


# files of a model set

def test_section_files_follow_nested_includes(tmp_path):
    library = write(tmp_path, "lib.spice", '.lib ff\n.include "ff.spice"\n.endl ff\n'
                                           '.lib tt\n.include "tt/a.spice"\n.include b.spice\n'
                                           '.endl tt\n')
    write(tmp_path, "tt/a.spice", '.include "../c.spice"\n.param a = 1\n')
    write(tmp_path, "b.spice", ".param b = 2\n")
    write(tmp_path, "c.spice", '.include "b.spice"\n')
    assert [p.name for p in section_files(library, "tt")] == ["a.spice", "b.spice", "c.spice"]


@pytest.mark.parametrize("library, message", [
    ('.lib tt\n.include "a.spice"\n.endl tt\n', r"no section 'ss'"),
    ('.lib ss\n.include "a.spice"\n', r"section 'ss' has no .endl"),
    ('.lib ss\n.include "gone.spice"\n.endl ss\n', r"includes .*gone.spice, which is missing"),
    ('.lib ss\n.include\n.endl ss\n', r"names no file"),
    ('.lib ss\n.lib "a.spice" tt\n.endl ss\n', r"is a library call, not followed"),
])
def test_unusable_section_fails(tmp_path, library, message):
    write(tmp_path, "a.spice", ".param a = 1\n")
    with pytest.raises(ModelError, match=message):
        section_files(write(tmp_path, "lib.spice", library), "ss")


def test_subcircuit_reads_ports_defaults_params_and_body(tmp_path):
    path = write(tmp_path, "m.spice", ".subckt other a b\n.ends\n"
                                      ".SUBCKT Res r0 r1 sub mult=1\n+ w=1 l=2\n.param k = {l*2}\n"
                                      "r1 r0 r1 r = {k}\n.ends Res\n")
    device = subcircuit(path, "res")
    assert device.ports == ["r0", "r1", "sub"]
    assert sorted(device.params) == ["k", "l", "mult", "w"]
    assert device.body == ["r1 r0 r1 r = {k}"]
    assert Scope(device.params)("k") == 4.0
    assert subcircuit([write(tmp_path, "n.spice", "* none\n"), path], "RES").source == str(path)


@pytest.mark.parametrize("text, message", [
    (".subckt res a b\nr1 a b 1\n", r"\.subckt res has no \.ends"),
    (".subckt res a b\nr1 a b 1\n.subckt next a\n.ends\n", r"\.subckt res has no \.ends"),
    (".subckt resistor a b\n.ends\n", r"no \.subckt res in"),
])
def test_incomplete_subcircuit_fails(tmp_path, text, message):
    with pytest.raises(ModelError, match=message):
        subcircuit(write(tmp_path, "m.spice", text), "res")


def test_global_params_skip_subcircuits_and_take_the_later_file(tmp_path):
    first = write(tmp_path, "a.spice", ".param a = 1 b = 2\n.subckt x p\n.param c = 3\n.ends\n")
    second = write(tmp_path, "b.spice", ".param a = 5\n")
    assert sorted(global_params([first, second])) == ["a", "b"]
    assert Scope(global_params([first, second]))("a") == 5.0
    assert Scope(global_params([second, first]))("a") == 1.0


def test_model_folders(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    assert model_folder("combined", str(tmp_path)).name == "combined"
    with pytest.raises(ModelError, match="libs.tech/ngspice not found"):
        model_folder("ngspice", str(tmp_path))
    with pytest.raises(ModelError, match="unknown model set 'spectre'"):
        model_folder("spectre", str(tmp_path))
    with pytest.raises(ModelError, match="kit folder .* not found"):
        kit_folder(str(tmp_path / "nothere"))
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        kit_folder()
    assert issubclass(ModelError, TechError)


# model faults, through each hand value

def mim_hand(root):
    return hand_capacitance(22.195, 22.195, pdk_root=root)


def xhpo_hand(root):
    return segment_resistance(0.35, 67.82, pdk_root=root)


def fet_hand(root):
    return vth_sigma("nfet_01v8", 1.0, 1.0, root)


RESISTOR = MODEL_FILES["combined"]["model"]
RES_NOM = MODEL_FILES["combined"]["globals"][0].format(corner="nom")


def test_trees_made_here_read(mim_models, fet_models, xhpo_models):
    assert hand_capacitance(22.195, 22.195, pdk_root=mim_models()) == \
        pytest.approx(hand_capacitance(22.195, 22.195))
    assert segment_resistance(0.35, 67.82, pdk_root=xhpo_models()) == \
        segment_resistance(0.35, 67.82)
    assert vth_sigma("nfet_01v8", 1.0, 4.0, fet_models()) == pytest.approx(4e-3 / 2 * 0.75,
                                                                           rel=1e-9)


@pytest.mark.parametrize("hand", [mim_hand, xhpo_hand, fet_hand],
                         ids=["mim", "ladder", "pelgrom"])
def test_unset_pdk_root_fails(monkeypatch, hand):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        hand(None)


@pytest.mark.parametrize("tree, change, message", [
    # a missing file
    ("mim", dict(library=None), r"sky130.lib.spice not found"),
    ("xhpo", dict(remove=[RESISTOR]), r"models_resistors.spice not found"),
    ("fet", dict(fet=False), r"models_fet.spice not found"),
    # a missing section and a broken include
    ("mim", dict(library=MIM_LIBRARY.replace("tt", "ss")), r"no section 'tt'"),
    ("mim", dict(mim=None), r"includes .*mim.model.spice, which is missing"),
    # an unparsed line
    ("mim", dict(typical=MIM_TYPICAL.replace("2.00e-15", "2.00e-15x")), r"cannot be parsed"),
    ("xhpo", dict(edits=[(RESISTOR, "+ rhead0 = {188.2/(weff", "+ rhead0 = {188.2/*(weff")]),
     r"cannot be parsed"),
    ("fet", dict(delvto="swx_vth*(0.5*2/l+"), r"cannot be parsed"),
    ("fet", dict(delvto="swx_vth*2u"), r"cannot be parsed"),
    ("fet", dict(delvto="swx_vth*v(d,s)"), r"is not arithmetic"),
    # an unknown name in an expression
    ("mim", dict(typical=MIM_TYPICAL.replace("cpmimc = 0.19e-15", "cpmimc = '0.19e-15*mim'")),
     r"'mim' is not defined"),
    ("xhpo", dict(edits=[(RES_NOM, ".param sw_sky130_fd_pr__res_xhigh_po_rs",
                          ".param sw_sky130_fd_pr__res_xhigh_po_rsx")]),
     r"'sw_sky130_fd_pr__res_xhigh_po_rs' is not defined"),
    ("fet", dict(shared="* nothing\n"), r"'sw_mm_vth0_n' is not defined"),
    # a missing .ends, and a missing subcircuit
    ("xhpo", dict(edits=[(RESISTOR, ".ends sky130_fd_pr__res_xhigh_po\n", "\n")]),
     r"sky130_fd_pr__res_xhigh_po has no \.ends"),
    ("fet", dict(text=FET.replace(".ends\n", "")), r"sky130_fd_pr__nfet_01v8 has no \.ends"),
    ("mim", dict(mim=MIM_MODEL.replace("cap_mim_m3_1", "cap_mim_m3_9")),
     r"no \.subckt sky130_fd_pr__cap_mim_m3_1"),
    ("fet", dict(text=FET.replace("nfet", "pfet")), r"no \.subckt sky130_fd_pr__nfet_01v8"),
])
def test_missing_or_garbled_model_fails(mim_models, fet_models, xhpo_models, tree, change,
                                        message):
    if tree == "mim":
        root, hand = mim_models(**change), mim_hand
    elif tree == "fet":
        root, hand = fet_models(**change), fet_hand
    else:
        root = xhpo_models(*change.get("edits", ()), remove=change.get("remove", ()))
        hand = xhpo_hand
    with pytest.raises(ModelError, match=message):
        hand(root)
