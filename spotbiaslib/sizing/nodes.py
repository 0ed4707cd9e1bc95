"""Predicted steady node voltages of the four-stage chain, for .ic lines of the benches."""

from dataclasses import dataclass

from spotbiaslib.sizing.relations import SizingError, stage_swing

CHAIN_STAGES = 4
# stages 3 and 4 are bypassed in negative mode
BYPASSED = {"positive": (), "negative": (3, 4)}


@dataclass(frozen=True)
class StageNodes:
    """One stage; x1 and x2 are (low, high) over a clock period."""
    stage: int
    vin: float
    vout: float
    vp: float
    vn: float
    w: float
    x1: tuple
    x2: tuple
    vpol: float
    bgate: float = None

    def levels(self):
        """Level of each port and inner net, x1 and x2 at the phase where fp is low."""
        found = {"vin": self.vin, "vout": self.vout, "vp": self.vp, "vn": self.vn, "w": self.w,
                 "vpol": self.vpol, "x1": self.x1[0], "x2": self.x2[1]}
        if self.bgate is not None:
            found["bgate"] = self.bgate
        return found


def predicted_nodes(mode, vdrv, beta):
    """Every stage of the chain in steady state, stage 1 first.

    Positive mode: every stage adds V = VDRV/(1 + beta), vp is its vout, vn its vin, and w its vp.
    Negative mode: stages 1 and 2 subtract V with vp at vin and vn at vout, their w held at 0;
    stages 3 and 4 are unclocked and bypassed, so vin, vout, vp, vn and both x levels equal vin3.
    vpol is the vin of the previous stage (VSTART = -V or +V for stage 1), and bgate of stages 3
    and 4 is the w of the stage two places back."""
    if mode not in BYPASSED:
        raise SizingError(f"no mode {mode!r}, known: {', '.join(BYPASSED)}")
    swing = stage_swing(vdrv, beta)
    start = -swing if mode == "positive" else swing
    stages, level = [], 0.0
    for index in range(1, CHAIN_STAGES + 1):
        vin = level
        if mode == "positive":
            vout = vin + swing
            vp, vn, w = vout, vin, vout
        elif index in BYPASSED[mode]:
            vout = vin
            vp, vn, w = vin, vin, 0.0
        else:
            vout = vin - swing
            vp, vn, w = vin, vout, 0.0
        vpol = start if index == 1 else stages[-1].vin
        bgate = stages[index - 3].w if index >= 3 else None
        stages.append(StageNodes(index, vin, vout, vp, vn, w, (vn, vp), (vn, vp), vpol, bgate))
        level = vout
    return stages


def vstart(mode, vdrv, beta):
    """Level of the start-up output: -V in positive mode, +V in negative mode."""
    return predicted_nodes(mode, vdrv, beta)[0].vpol
