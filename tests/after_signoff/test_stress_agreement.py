"""The stress command against the chain measurement on the chain_pos windows at tt, after
signoff run signoff/stages.toml."""

import itertools
import json
from pathlib import Path

import pytest

from spotbiaslib.checks import steady, stress

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "stages"
DECK = ROOT / "benches" / "chain_pos.sp"
CELLS = ("spot_cp_stage", "spot_cp_stage_bypass")


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """The command's netlist view and the chain measurement's device-table view of the deck."""
    # the same well junctions as the chain measurement, since no layout writes its records yet
    wells = tmp_path_factory.mktemp("wells")
    for cell in CELLS:
        record = {"cell": cell, "wells": [
            {"kind": "p-well", "anode": "vn", "cathode": "w", "name": "p-well vn to deep n-well w"},
            {"kind": "substrate", "anode": "VSS", "cathode": "w",
             "name": "deep n-well w to substrate"}]}
        (wells / f"{cell}.json").write_text(json.dumps(record))
    netlists = [RUN / "netlists" / f"{cell}.spice" for cell in CELLS]
    return stress.flatten(DECK, netlists, wells), steady.chain_stages(DECK)


def test_same_junctions_and_terminal_pairs(both):
    design, stages = both
    junctions = {(junction.anode, junction.cathode) for junction in design.junctions}
    assert junctions == {(junction.anode, junction.cathode) for stage in stages
                         for junction in steady.junctions(stage)}

    def pairs(nets):
        return {frozenset(pair) for terminals in nets
                for pair in itertools.combinations(terminals.values(), 2)}
    assert pairs(mos.nets for mos in design.transistors) == pairs(
        columns for stage in stages for _, columns in steady.transistors(stage))


@pytest.mark.parametrize("window", ["unloaded", "loaded"])
def test_same_figures(both, window):
    design, stages = both
    waves = stress.named_waveforms(RUN / "spec" / "chain_pos" / "tt" / f"steady_{window}.txt")
    pair = stress.worst_pair(waves, design.transistors)
    forward = stress.worst_forward(waves, design.junctions)
    assert pair.value == pytest.approx(steady.worst_pair(waves, stages).value, abs=1e-3)
    assert forward.value == pytest.approx(steady.worst_forward(waves, stages).value, abs=1e-3)
