from spotbiaslib.primitives.drawing import ParameterError, Primitive
from spotbiaslib.primitives.mos import nfet_iso, pfet_ring
from spotbiaslib.primitives.resistor import hand_resistance, xhpo_ladder

__all__ = ["ParameterError", "Primitive", "hand_resistance", "nfet_iso", "pfet_ring", "xhpo_ladder"]
