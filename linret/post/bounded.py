"""Times that may be lower bounds."""
from dataclasses import dataclass

from ..ngspice import BenchError


@dataclass(frozen=True)
class Bounded:
    """A time (us or ns) and whether it is only a lower bound; `which` names the value or edge that set it."""
    value: float
    bound: bool
    which: str

    def text(self, digits=0):
        return f"{'>= ' if self.bound else ''}{self.value:.{digits}f}"


def least(items):
    """The least time; where two are equal, a crossing found ranks before a bound."""
    items = list(items)
    if not items:
        raise BenchError("no figures to pick the least of")
    return min(items, key=lambda b: (b.value, b.bound))


def greatest(items):
    """The greatest time; where two are equal, a bound ranks before a crossing found."""
    items = list(items)
    if not items:
        raise BenchError("no figures to pick the greatest of")
    return max(items, key=lambda b: (b.value, b.bound))
