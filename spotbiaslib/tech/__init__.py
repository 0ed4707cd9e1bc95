from spotbiaslib.tech.layers import KIT, LayerMap, TechError, layer_map
from spotbiaslib.tech import rules

__all__ = ["KIT", "LayerMap", "TechError", "layer_map", "rules"]
