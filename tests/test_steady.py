"""Steady-state measurement of the pump chain on small written waveforms."""

import numpy as np
import pytest

from spotbiaslib.checks import steady
from spotbiaslib.checks.steady import SteadyError

DECK = """two stages, positive mode
vss vss 0 0
xs1 vss v1 vstart fp fn vss w1 vss spot_cp_stage
xs2 v1 v2 vss fp fn
+ w1 w2 vss spot_cp_stage
* xs9 a b c d e f g h spot_cp_stage
.control
tran 10n 10u
.endc
.end
"""

V = 0.84
# positive steady state of two stages, x1 low and x2 high
LEVELS = {
    "vss": 0.0, "vstart": -V, "fp": 0.0, "fn": 0.9, "v1": V, "v2": 2 * V, "w1": V, "w2": 2 * V,
    "xs1.vp": V, "xs1.vn": 0.0, "xs1.x1": 0.0, "xs1.x2": V,
    "xs2.vp": 2 * V, "xs2.vn": V, "xs2.x1": V, "xs2.x2": 2 * V,
}
TIME = np.linspace(0, 10e-6, 101)


def write(folder, name="steady_unloaded.txt", levels=LEVELS, bumps=(), drop=()):
    """A wrdata file of constant levels, each bump (node, volts) added at t = 5 us."""
    columns = {node: np.full_like(TIME, level) for node, level in levels.items()
               if node not in drop}
    for node, volts in bumps:
        columns[node][50] += volts
    lines = [" ".join(["time"] + list(columns))]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in zip(TIME, *columns.values())]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "chain.sp"
    path.write_text(DECK)
    return path


def measured(deck, path):
    return steady.read_waveforms(path), steady.chain_stages(deck)


def test_stages_follow_the_deck(deck):
    stages = steady.chain_stages(deck)
    assert [stage.instance for stage in stages] == ["xs1", "xs2"]
    assert stages[1].column("vin") == "v1" and stages[1].column("wprev") == "w1"
    assert stages[1].column("vp") == "xs2.vp"


def test_steady_state_is_within_limits(deck, tmp_path):
    waves, stages = measured(deck, write(tmp_path))
    assert steady.worst_pair(waves, stages).value == pytest.approx(2 * V)
    worst = steady.worst_forward(waves, stages)
    assert worst.value == 0.0 and worst.line("f") == "f: every junction stays reversed"


def test_pair_just_past_the_limit(deck, tmp_path):
    # vout2 against vpol2 = 0 V
    waves, stages = measured(deck, write(tmp_path, bumps=[("v2", 1.801 - 2 * V)]))
    worst = steady.worst_pair(waves, stages)
    assert worst.value == pytest.approx(1.801) and worst.value > 1.8
    assert worst.stage == "stage 2 (xs2)" and worst.time == pytest.approx(5e-6)


def test_junction_just_past_the_limit(deck, tmp_path):
    # x2 of stage 1 over its n-well w1
    waves, stages = measured(deck, write(tmp_path, bumps=[("xs1.x2", 0.201)]))
    worst = steady.worst_forward(waves, stages)
    assert worst.value == pytest.approx(0.201) and worst.value > 0.2
    assert worst.what.startswith("p+ x2") and worst.stage == "stage 1 (xs1)"


def test_well_and_substrate_junctions(deck, tmp_path):
    stage = steady.chain_stages(deck)[1]
    keys = {(junction.anode, junction.cathode) for junction in steady.junctions(stage)}
    assert {("xs2.vn", "w2"), ("vss", "w2"), ("xs2.x1", "w2"), ("xs2.vn", "xs2.x1")} <= keys

    # a lone stage pulled below the substrate
    path = tmp_path / "lone.sp"
    path.write_text("lone stage\nxs1 a b c fp fn d e vss spot_cp_stage\n.end\n")
    nodes = ["a", "b", "c", "d", "e", "xs1.vp", "xs1.vn", "xs1.x1", "xs1.x2"]
    levels = {"vss": 0.0, "fp": 0.0, "fn": 0.9} | {node: -0.3 for node in nodes}
    waves, stages = measured(path, write(tmp_path, levels=levels))
    worst = steady.worst_forward(waves, stages)
    assert worst.what == "deep n-well w to substrate" and worst.value == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_worst_pair_in_either_order(deck, tmp_path, first, second):
    # the gates of Mp23 and Mn23 (vpol) pushed further from their stage
    bumps = [("vstart", -first), ("vss", -second)]
    waves, stages = measured(deck, write(tmp_path, bumps=bumps))
    worst = steady.worst_pair(waves, stages)
    assert worst.value == pytest.approx(2 * V + max(first, second))
    assert worst.stage == ("stage 1 (xs1)" if first > second else "stage 2 (xs2)")


@pytest.mark.parametrize("first, second", [(0.21, 0.3), (0.3, 0.21)])
def test_worst_junction_in_either_order(deck, tmp_path, first, second):
    bumps = [("xs1.x2", first), ("xs2.x2", second)]
    waves, stages = measured(deck, write(tmp_path, bumps=bumps))
    worst = steady.worst_forward(waves, stages)
    assert worst.value == pytest.approx(max(first, second))
    assert worst.stage == ("stage 1 (xs1)" if first > second else "stage 2 (xs2)")


def test_pwell_takes_only_its_stage(deck, tmp_path):
    # vn of stage 2 above the n+ on vin2 (v1); stage 1 p+ forward-biased further
    bumps = [("xs2.vn", 0.12), ("xs1.x2", 0.3)]
    waves, stages = measured(deck, write(tmp_path, bumps=bumps))
    worst = steady.worst_forward(waves, stages, pwell_of=2)
    assert worst.value == pytest.approx(0.12) and worst.what.startswith("n+")
    with pytest.raises(SteadyError):
        steady.worst_forward(waves, stages, pwell_of=3)


def test_missing_node_fails(deck, tmp_path):
    waves, stages = measured(deck, write(tmp_path, drop=["xs2.x1"]))
    with pytest.raises(SteadyError, match="xs2.x1"):
        steady.worst_pair(waves, stages)
    with pytest.raises(SteadyError, match="xs2.x1"):
        steady.worst_forward(waves, stages)


def test_empty_device_table_fails(deck, tmp_path, monkeypatch):
    waves, stages = measured(deck, write(tmp_path))
    monkeypatch.setattr(steady, "devices", lambda variant: [])
    with pytest.raises(SteadyError):
        steady.worst_pair(waves, stages)
    with pytest.raises(SteadyError):
        steady.worst_forward(waves, stages)


@pytest.mark.parametrize("text", [
    "",
    "vss v1\n0 0 0\n",
    "time v1 v1\n0 1 1\n1e-6 1 1\n",
    "time v1\n0 1\n1e-6 1 2\n",
    "time v1\n0 1\n1e-6 one\n",
    "time v1\n0 1\n",
    "time v1\n0 1\n0 1\n",
    "time v1\n0 1\n1e-6 nan\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "steady_unloaded.txt"
    path.write_text(text)
    with pytest.raises(SteadyError):
        steady.read_waveforms(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SteadyError, match="cannot read"):
        steady.read_waveforms(tmp_path / "steady_loaded.txt")


def test_deck_without_stages_or_with_short_instance_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(SteadyError, match="no instance"):
        steady.chain_stages(path)
    path.write_text("title\nxs1 a b c d e f g spot_cp_stage\n.end\n")
    with pytest.raises(SteadyError, match="7 nets"):
        steady.chain_stages(path)


def _approach(final, step, tau=18e-6, ripple=5e-3):
    time = np.linspace(0, 30e-6, 30001)
    sawtooth = ripple * ((time * 1e6) % 1.0 - 0.5)
    return time, final - step * np.exp(-time / tau) + sawtooth


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_settled_value_is_extrapolated(step):
    time, values = _approach(3.0, step)
    assert abs(values[-1] - 3.0) > 0.03
    value, last, flag = steady.settled(time, values, 1e-6)
    assert value == pytest.approx(3.0, abs=1e-3) and last == pytest.approx(values[-1], abs=0.01)
    assert flag


def test_settled_output_is_taken_as_is():
    time, values = _approach(2.5, 0.0)
    value, last, flag = steady.settled(time, values, 1e-6)
    assert value == last == pytest.approx(2.5, abs=1e-4) and flag


@pytest.mark.parametrize("tau", [-60e-6, 1e9])
def test_output_that_runs_away_is_flagged(tau):
    time, values = _approach(3.0, 0.3, tau=tau)
    if tau > 1:
        values = values + 0.01 * np.sin(2 * np.pi * time / 8e-6)
    value, last, flag = steady.settled(time, values, 1e-6)
    assert not flag and value == last


@pytest.mark.parametrize("tau, converged", [(36e-6, True), (40e-6, False)])
def test_slow_approach_is_not_extrapolated(tau, converged):
    # ratios of 0.895 and 0.905 over the 4 cycles between the means, either side of RATIO_MAX
    time, values = _approach(3.0, 0.02, tau=tau)
    value, last, flag = steady.settled(time, values, 1e-6)
    assert flag == converged
    assert (value != last) == converged


@pytest.mark.parametrize("step, converged", [(0.9, True), (1.1, False)])
def test_far_extrapolation_is_refused(step, converged):
    # a 10-cycle time constant leaves about 45 mV and 55 mV to go, either side of 50 mV
    time, values = _approach(3.0, step, tau=10e-6)
    value, last, flag = steady.settled(time, values, 1e-6)
    assert flag == converged
    if converged:
        assert value == pytest.approx(3.0, abs=2e-3)


def test_short_window_fails():
    time, values = _approach(3.0, 0.3)
    keep = time > 25e-6
    with pytest.raises(SteadyError, match="cycles"):
        steady.settled(time[keep], values[keep], 1e-6)


def test_main_prints_figures_and_fails_without_data(deck, tmp_path, capsys, monkeypatch):
    time, values = _approach(2 * V, 0.0)
    levels = {node: np.full_like(time, level) for node, level in LEVELS.items()}
    levels["v2"] = values
    lines = ["time " + " ".join(levels)]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in zip(time[::10], *(v[::10] for v in levels.values()))]
    (tmp_path / "steady_unloaded.txt").write_text("\n".join(lines) + "\n")
    assert steady.main([str(deck), "unloaded", "--folder", str(tmp_path), "--pwell", "2"]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in printed if " = " in line)
    assert float(figures["vout_unloaded"]) == pytest.approx(2 * V, abs=1e-4)
    assert float(figures["stage2_pwell_forward_v_unloaded"]) == 0.0
    assert figures["settled_unloaded"] == "1"
    assert set(figures) == {"vout_unloaded", "settled_unloaded", "max_pair_v_unloaded",
                            "max_forward_v_unloaded", "stage2_pwell_forward_v_unloaded"}

    assert steady.main([str(deck), "loaded", "--folder", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert steady.main([str(deck), "unloaded"]) == 2
