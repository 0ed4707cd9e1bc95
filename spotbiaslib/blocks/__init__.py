"""Blocks of the charge pump, assembled from the primitives."""

from spotbiaslib.blocks.stage import stage
from spotbiaslib.blocks.startup import startup

__all__ = ["stage", "startup"]
