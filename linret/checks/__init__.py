"""Checks read from a GDS."""
