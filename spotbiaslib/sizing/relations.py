"""Dickson relations of the pump, with C the capacitance one stage transfers per period."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from spotbiaslib.primitives.drawing import ParameterError

ROOT = Path(__file__).resolve().parents[2]
KIT_LIMITS = ROOT / "signoff" / "primitives.limits.toml"
PUMP_LIMITS = ROOT / "signoff" / "chargepump.limits.toml"

# conditions of the specification table
F_CLOCK = 1e6
C_LOAD = 10e-12
I_LOAD = 100e-9

# stages that pump in each mode
STAGES = {"positive": 4, "negative": 2}
SIGN = {"positive": 1, "negative": -1}

# design estimate of beta, used only where no extraction exists yet
BETA_ESTIMATE = 0.1


class SizingError(ParameterError):
    pass


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from error


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vdrv: float


def corners(path=KIT_LIMITS):
    """The corners of the locked kit-and-corner file, in its order."""
    found = []
    for entry in _read_toml(path).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["temp"]),
                                float(entry["vdd"]), float(entry["params"]["vdrv"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: corner {entry.get('name', '?')!r} lacks "
                              f"name, process, temp, vdd or params.vdrv ({error})") from error
    if not found:
        raise SizingError(f"{path} has no [[corner]]")
    return found


def typical(path=KIT_LIMITS):
    for corner in corners(path):
        if corner.name == "tt":
            return corner
    raise SizingError(f"{path} has no tt corner")


def spec_limit(row, bound, path=PUMP_LIMITS):
    """The min or max of a row of the specification."""
    for entry in _read_toml(path).get("spec", []):
        if entry.get("name") == row:
            if bound not in entry:
                raise SizingError(f"{path}: row {row} has no {bound}")
            return float(entry[bound])
    raise SizingError(f"{path} has no row {row}")


# relations

def stage_swing(vdrv, beta):
    return vdrv / (1 + beta)


def vout_unloaded(stages, vdrv, beta):
    return stages * stage_swing(vdrv, beta)


def rout(stages, frequency, cfly, beta):
    # the two flying capacitors of a doubler transfer on alternate half periods
    return stages / (frequency * 2 * cfly * (1 + beta))


def vout_loaded(stages, vdrv, frequency, cfly, beta, iout):
    return vout_unloaded(stages, vdrv, beta) - iout * rout(stages, frequency, cfly, beta)


def ripple(iout, frequency, cload):
    """Peak-to-peak output ripple in V."""
    return iout / (2 * frequency * cload)


def chain_cycles(stages, cload, cfly, beta):
    """Time constant of the chain in clock cycles."""
    return stages * cload / (2 * cfly * (1 + beta))


@dataclass(frozen=True)
class Figures:
    mode: str
    stages: int
    vdrv: float
    frequency: float
    cfly: float
    beta: float
    vout_unloaded: float
    rout: float
    vout_loaded: float
    ripple: float
    chain_cycles: float


def figures(mode, vdrv, frequency, cfly, beta, iout=I_LOAD, cload=C_LOAD):
    """Signed figures of one mode: the negative output is the mirror of the positive one."""
    if mode not in STAGES:
        raise SizingError(f"no mode {mode!r}, known: {', '.join(STAGES)}")
    if frequency <= 0 or cfly <= 0 or cload <= 0 or beta < 0:
        raise SizingError(f"frequency, Cfly and Cload must be positive and beta at least 0, "
                          f"not {frequency}, {cfly}, {cload}, {beta}")
    stages, sign = STAGES[mode], SIGN[mode]
    return Figures(mode, stages, vdrv, frequency, cfly, beta,
                   sign * vout_unloaded(stages, vdrv, beta),
                   rout(stages, frequency, cfly, beta),
                   sign * vout_loaded(stages, vdrv, frequency, cfly, beta, iout),
                   ripple(iout, frequency, cload),
                   chain_cycles(stages, cload, cfly, beta))
