"""The sizing relations against the chain testbench at tt, after signoff run signoff/stages.toml."""

from pathlib import Path

import pytest

from spotbiaslib.sizing import agreement
from spotbiaslib.sizing.__main__ import sizing
from spotbiaslib.sizing.extraction import stage_beta
from spotbiaslib.sizing.relations import F_CLOCK, figures

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"

# tight enough to catch a factor of 2, an edge or a sign
TOLERANCE = 0.15


@pytest.fixture(scope="module")
def compared():
    result = sizing(BUILD)
    simulated = agreement.simulated(agreement.chain_values(BUILD / "signoff" / "stages" /
                                                           "spec" / "values.csv"))
    predicted = {mode: figures(mode, result.vdrv, F_CLOCK, result.cfly, result.betas[mode][0])
                 for mode in ("positive", "negative")}
    return simulated, predicted


def test_extracted_stage_netlists_read():
    for path in sorted((BUILD / "signoff" / "stages" / "netlists").glob("spot_cp_stage*")):
        assert 0 < stage_beta(path, 0.9).beta < 0.5
    assert len(list((BUILD / "signoff" / "stages" / "netlists").glob("spot_cp_stage*"))) == 2


@pytest.mark.parametrize("mode", ["positive", "negative"])
def test_unloaded_output(compared, mode):
    simulated, predicted = compared
    assert abs(agreement.error(simulated[mode], predicted[mode].vout_unloaded)) <= TOLERANCE


# listed miss: at tt the relation gives 1.83 MOhm against 1.46 MOhm from the chain testbench,
# 25 % high, where the one-stage check of the same relation is 11 % high
@pytest.mark.xfail(strict=True, reason="misses:rout_relation_chain in signoff/pending")
def test_output_resistance(compared):
    simulated, predicted = compared
    assert abs(agreement.error(simulated["rout"], predicted["positive"].rout)) <= TOLERANCE
