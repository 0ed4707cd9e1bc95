from spotbiaslib.primitives.drawing import ParameterError, Primitive
from spotbiaslib.primitives.mos import nfet_iso, pfet_ring

__all__ = ["ParameterError", "Primitive", "nfet_iso", "pfet_ring"]
