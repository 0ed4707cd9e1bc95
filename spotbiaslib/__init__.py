"""Layout generators for 1.8 V analog primitives on sky130A."""

__version__ = "0.1.0"
