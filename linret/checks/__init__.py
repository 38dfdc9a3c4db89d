"""Checks read from a written layout GDS: figures of a cell that its generator cannot vouch for by itself."""
