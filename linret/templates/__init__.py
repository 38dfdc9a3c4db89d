"""Device, via and tap templates."""
from .mos import mos, stack, check_mos
from .via import via
from .tap import tap

__all__ = ["mos", "stack", "check_mos", "via", "tap"]
