from spotbiaslib.primitives.drawing import ParameterError, Primitive
from spotbiaslib.primitives.mim import mim_array
from spotbiaslib.primitives.mos import nfet_iso, pfet_ring

__all__ = ["ParameterError", "Primitive", "mim_array", "nfet_iso", "pfet_ring"]
