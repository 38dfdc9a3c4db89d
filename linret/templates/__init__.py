"""linret's own device, via and tap templates: each call returns a cell, named
from its parameters and made once."""
from .mos import mos, stack, check_mos
from .via import via
from .tap import tap

__all__ = ["mos", "stack", "check_mos", "via", "tap"]
