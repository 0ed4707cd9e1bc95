"""Choice of the flying capacitor, and the device sizes with their reasons."""

from dataclasses import dataclass

from spotbiaslib.sizing.relations import (F_CLOCK, SizingError, figures, spec_limit, typical)
from spotbiaslib.sizing.stage import SIZES

# the oscillator may run this much slow at ss_cold, which is the case the choice must hold
SLOW = 0.40
# every binding row must hold with this share of its limit to spare
MARGIN = 0.10
# flying capacitor per x node in whole CFLY_SIDE units; 8 per pump, so 4 units is 32 pF
MAX_UNITS = 4

# binding rows of the specification that the relations predict: row, bound, figure, scale
ROWS = [("vout_unloaded_pos", "min", "vout_unloaded", 1.0),
        ("vout_loaded", "min", "vout_loaded", 1.0),
        ("ripple_loaded", "max", "ripple", 1e3)]

REASONS = {
    "doubler_n": "moves the stage charge from vn to the low x node; lvt and two 4 um fingers, so "
                 "that at the small swings of a cold start it is stronger than the doubler PMOS, "
                 "the x nodes follow vn as the rails rise and the stage's drop lands on the p "
                 "side, under the well",
    "doubler_p": "moves the charge on the high side; lvt because in negative mode its well sits "
                 "up to 2V above its source. The sweep of design review R4 gives 0.75 um as the "
                 "shortest length that holds its drive at ss_cold and its leakage at ff_hot; "
                 "1.0 um keeps it weaker than the doubler nfets at cold-start swings and wins "
                 "back part of their leakage at ff_hot with VDRV at 0.81 V",
    "switch_n": "passes only the output current (100 nA), so narrow; lvt since Mn23 has V of "
                "drive against V of body bias in negative mode",
    "switch_p": "the p side of the cross-switch with the same duty, shortest lvt length, twice "
                "the width for the lower hole mobility",
    "well": "Mw2 charges only the well capacitance of w, so narrow; it sits at Vgs = 0 in "
            "positive mode and its leakage at ff_hot loads the stage, so 2 um long, which still "
            "pulls w1 down within nanoseconds (design review R2)",
    "well_drive": "Mw1 takes vp with its gate two stage swings below vp in positive mode, so it "
                  "follows vp at the small swings of a cold start; 1.5 um long because it sits "
                  "at Vgs = 0 across up to 2V in negative mode",
    "well_vin": "Mw3 is a diode that holds vin within one plain threshold of w and never pulls w "
                "down; plain threshold so that its leakage at Vgs = 0 stays negligible, and 0.55 um wide, "
                "the narrowest plain pfet with a bin in the kit's cards",
    "bypass": "carries the output current through stages 3 and 4 in negative mode with 1.6 V of "
              "drive, so the smallest lvt device",
    "hold": "Mx1 and Mx2 hold the x nodes of a bypassed stage on vn and carry only junction and "
            "leakage current; the bypass devices' size, since the kit's lvt nfet has no bin "
            "for 0.42 um at 0.15 um",
}


@dataclass(frozen=True)
class Check:
    row: str
    bound: str
    limit: float
    needed: float
    value: float

    @property
    def holds(self):
        return self.value >= self.needed if self.bound == "min" else self.value <= self.needed


@dataclass(frozen=True)
class Choice:
    units: int
    cfly: float
    beta: float
    frequency: float
    checks: tuple


def row_checks(result, limits):
    found = []
    for row, bound, attribute, scale in ROWS:
        limit = limits[row]
        needed = limit * (1 + MARGIN) if bound == "min" else limit * (1 - MARGIN)
        found.append(Check(row, bound, limit, needed, getattr(result, attribute) * scale))
    return tuple(found)


def spec_limits():
    return {row: spec_limit(row, bound) for row, bound, _, _ in ROWS}


def choose_cfly(parasitic, unit, vdrv=None, frequency=F_CLOCK, limits=None, **conditions):
    """Fewest units of `unit` F per x node that meet every row with margin at the slow clock.

    parasitic is the x-node capacitance besides Cfly, in F. It is held as extracted when more
    units are tried, which favours the larger choices a little; the extraction of the chosen
    cell is what counts."""
    vdrv = typical().vdrv if vdrv is None else vdrv
    limits = spec_limits() if limits is None else limits
    if parasitic < 0 or unit <= 0:
        raise SizingError(f"parasitic {parasitic} F and unit {unit} F must not be negative")
    slow = frequency * (1 - SLOW)
    tried = []
    for units in range(1, MAX_UNITS + 1):
        cfly = units * unit
        beta = parasitic / cfly
        checks = row_checks(figures("positive", vdrv, slow, cfly, beta, **conditions), limits)
        if all(check.holds for check in checks):
            return Choice(units, cfly, beta, slow, checks)
        tried.append(f"{units}: " + ", ".join(f"{c.row} {c.value:.4g} against {c.needed:.4g}"
                                              for c in checks if not c.holds))
    raise SizingError(f"no flying capacitor of 1 to {MAX_UNITS} units meets every row with "
                      f"{MARGIN:.0%} margin at {slow / 1e6:g} MHz ({'; '.join(tried)})")


def size_rows(sizes=None, reasons=None):
    """(role, model, w, l, fingers, reason) of every role, of the stage unless given."""
    sizes = SIZES if sizes is None else sizes
    reasons = REASONS if reasons is None else reasons
    missing = sorted(set(sizes) ^ set(reasons))
    if missing:
        raise SizingError(f"roles without a size or a reason: {', '.join(missing)}")
    return [(role, size.model, size.w, size.l, size.fingers, reasons[role])
            for role, size in sizes.items()]

