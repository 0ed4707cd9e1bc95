from spotbiaslib.primitives.drawing import ParameterError, Primitive
from spotbiaslib.primitives.matched import ccpair, mirror
from spotbiaslib.primitives.mim import mim_array
from spotbiaslib.primitives.mos import nfet_iso, pfet_ring
from spotbiaslib.primitives.resistor import hand_resistance, xhpo_ladder

__all__ = ["ParameterError", "Primitive", "ccpair", "hand_resistance", "mim_array", "mirror",
           "nfet_iso", "pfet_ring", "xhpo_ladder"]
