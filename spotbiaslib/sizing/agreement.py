"""The sizing relations against the chain testbench at tt, from a signoff run's values."""

import csv
from pathlib import Path

from spotbiaslib.sizing.relations import I_LOAD, SizingError

VALUES = Path("build/signoff/stages/spec/values.csv")

# rows of the chain testbenches that the relations predict
UNLOADED_POS = "char_chain_vout_unloaded_pos"
LOADED_POS = "char_chain_vout_loaded_pos"
UNLOADED_NEG = "char_chain_vout_unloaded_neg"


def chain_values(path=VALUES, corner="tt"):
    """Figures of the chain rows at one corner from a signoff run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no values of a signoff run (signoff run signoff/stages.toml)")
    found = {}
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            if row.get("row") not in (UNLOADED_POS, LOADED_POS, UNLOADED_NEG):
                continue
            if row.get("where") != corner:
                continue
            try:
                found[row["row"]] = float(row["value"])
            except (TypeError, ValueError):
                raise SizingError(f"{path}:{number}: {row.get('value')!r} is not a number") from None
    missing = [name for name in (UNLOADED_POS, LOADED_POS, UNLOADED_NEG) if name not in found]
    if missing:
        raise SizingError(f"{path}: no value at {corner} for {', '.join(missing)}")
    return found


def simulated(values, iout=I_LOAD):
    """Unloaded outputs of both modes and the positive Rout that the chain testbench gives."""
    return {"positive": values[UNLOADED_POS], "negative": values[UNLOADED_NEG],
            "rout": (values[UNLOADED_POS] - values[LOADED_POS]) / iout}


def error(simulated_value, predicted_value):
    """Relative error of a prediction, against the simulated value."""
    if simulated_value == 0:
        raise SizingError("a simulated value of 0 has no relative error")
    return predicted_value / simulated_value - 1
