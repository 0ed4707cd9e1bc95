"""Sizing of the pump from the Dickson relations, with beta from extraction."""
