"""Checks run on the generated layouts."""
