"""Blocks of the charge pump, assembled from the primitives."""

from spotbiaslib.blocks.stage import stage

__all__ = ["stage"]
