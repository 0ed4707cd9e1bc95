"""The cold start testbenches against the chain testbenches and a hand settle time, after signoff
run signoff/stages.toml."""

import csv
import re
from pathlib import Path

import pytest

from spotbiaslib.sizing.__main__ import sizing
from spotbiaslib.sizing.relations import C_LOAD, chain_cycles
from spotbiaslib.study.cold import PLAN
from spotbiaslib.study.sequencer import PERIOD

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build" / "signoff" / "stages" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")

# the end of a cold start is the chain's settled level: a second simulation of the same figure
LEVEL_TOLERANCE = 0.05
# the hand settle time ignores the weak start of the ramp, but catches a factor of 2
SETTLE_TOLERANCE = 0.25


def row_values():
    found = {}
    with (SPEC / "values.csv").open(newline="") as handle:
        for row in csv.DictReader(handle):
            found[row["row"], row["where"]] = float(row["value"])
    return found


def printed(bench, corner, name):
    text = (SPEC / bench / corner / "post.log").read_text()
    values = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(values) == 1, f"{bench} at {corner} printed {name} {len(values)} times"
    return float(values[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mode, cold_row, chain_row", [
    ("positive", "char_cold_pos_vout_end", "char_chain_vout_unloaded_pos"),
    ("negative", "char_cold_neg_vout_end", "char_chain_vout_unloaded_neg")])
def test_cold_start_ends_at_the_chain_level(corner, mode, cold_row, chain_row):
    values = row_values()
    ended, settled = values[cold_row, corner], values[chain_row, corner]
    assert abs(ended / settled - 1) <= LEVEL_TOLERANCE


@pytest.mark.parametrize("bench, stages", [("cold_pos", 4), ("cold_neg", 2)])
def test_settle_time_against_the_ramp_and_the_chain_time_constant(bench, stages):
    # VOUT lags the swing ramp of stages 1 and 2 by the chain time constant, so it enters the
    # 10 % band when the lagged ramp passes 90 %
    result = sizing(ROOT / "build")
    mode = "positive" if bench == "cold_pos" else "negative"
    cycles = chain_cycles(stages, C_LOAD, result.cfly, result.betas[mode][0])
    hand = (PLAN.unit_ramp + PLAN.lead + 0.9 * PLAN.ramp + cycles) * PERIOD * 1e6
    simulated = printed(bench, "tt", "settle_us")
    assert abs(simulated / hand - 1) <= SETTLE_TOLERANCE
