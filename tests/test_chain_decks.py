"""The chain testbenches against the chain wiring and predicted levels of the sizing module."""

import re
from pathlib import Path

import pytest

from spotbiaslib.checks import steady
from spotbiaslib.sizing import chain

BENCHES = Path(__file__).resolve().parents[1] / "benches"
DECKS = {"positive": BENCHES / "chain_pos.sp", "negative": BENCHES / "chain_neg.sp"}


def levels(lines):
    found = {}
    for line in lines:
        if line.startswith(".ic "):
            for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                assert node not in found, node
                found[node.lower()] = float(value)
    return found


@pytest.mark.parametrize("mode", DECKS)
def test_stages_wired_as_the_chain(mode):
    stages = steady.chain_stages(DECKS[mode])
    assert len(stages) == 4
    for stage in stages:
        wanted = {port: net.lower() for port, net in chain.connections(stage.number).items()}
        assert stage.variant == chain.variant(stage.number)
        assert stage.nets == wanted


@pytest.mark.parametrize("mode", DECKS)
def test_starting_levels_are_the_predicted_ones(mode):
    # each chain starts short of its level and must pump itself the rest of the way
    vdrv = 0.675 if mode == "positive" else 0.45
    wanted = levels(chain.ic_lines(mode, vdrv, 0.07, instance=None))
    # the stage 4 p-well starts where the stopped stage 4 left it
    if mode == "negative":
        wanted["xs4.vn"] = 0.0
    assert levels(DECKS[mode].read_text().splitlines()) == wanted
