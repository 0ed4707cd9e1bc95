"""Reader of the chain values that the sizing relations are held against."""

import pytest

from spotbiaslib.sizing import agreement
from spotbiaslib.sizing.relations import SizingError

HEADER = "row,where,value,unit,netlist\n"
ROWS = ("char_chain_vout_unloaded_pos,tt,3.4,V,layout\n"
        "char_chain_vout_unloaded_pos,ss_cold,3.5,V,layout\n"
        "char_chain_vout_loaded_pos,tt,3.25,V,layout\n"
        "char_chain_vout_unloaded_neg,tt,-1.7,V,layout\n"
        "char_stage_area,the bounding box of spot_cp_stage,1800,um2,layout\n")


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_at_tt_and_rout(tmp_path):
    values = agreement.chain_values(write(tmp_path, HEADER + ROWS))
    result = agreement.simulated(values)
    assert result["positive"] == 3.4 and result["negative"] == -1.7
    assert result["rout"] == pytest.approx(1.5e6)


def test_other_corner(tmp_path):
    with pytest.raises(SizingError, match="no value at ss_cold"):
        agreement.chain_values(write(tmp_path, HEADER + ROWS), corner="ss_cold")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no values"):
        agreement.chain_values(tmp_path / "values.csv")


def test_missing_row_fails(tmp_path):
    text = HEADER + "".join(line + "\n" for line in ROWS.splitlines() if "loaded_pos,tt" not in
                            line or "unloaded" in line)
    with pytest.raises(SizingError, match="char_chain_vout_loaded_pos"):
        agreement.chain_values(write(tmp_path, text))


def test_garbled_value_fails(tmp_path):
    text = HEADER + ROWS.replace("-1.7,V", "about -1.7,V")
    with pytest.raises(SizingError, match="not a number"):
        agreement.chain_values(write(tmp_path, text))


@pytest.mark.parametrize("predicted, wanted", [(1.15, 0.15), (0.85, -0.15), (-1.15, 0.15)])
def test_error_sign(predicted, wanted):
    simulated = -1.0 if predicted < 0 else 1.0
    assert agreement.error(simulated, predicted) == pytest.approx(wanted)


def test_error_of_zero_fails():
    with pytest.raises(SizingError):
        agreement.error(0.0, 1.0)
