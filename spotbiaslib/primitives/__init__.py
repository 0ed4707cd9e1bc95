from spotbiaslib.primitives.drawing import ParameterError, Primitive
from spotbiaslib.primitives.matched import ccpair, mirror
from spotbiaslib.primitives.mim import mim_array
from spotbiaslib.primitives.mos import nfet_iso, pfet_ring

__all__ = ["ParameterError", "Primitive", "ccpair", "mim_array", "mirror", "nfet_iso", "pfet_ring"]
